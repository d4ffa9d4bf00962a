import struct

import numpy as np
import pytest

from naklock import measure
from naklock.wave import MeasureError

UI = 800e-12


# SIGNALS

def clock(period, count, t0=1e-9, edge=100e-12, high=1.8, step=10e-12):
    """Trapezoid clock, rising ramp starting at t0 + k*period."""
    knots_t, knots_v = [0.0], [0.0]
    for k in range(count):
        start = t0 + k * period
        knots_t += [start, start + edge, start + period / 2, start + period / 2 + edge]
        knots_v += [0.0, high, high, 0.0]
    t = np.arange(0.0, t0 + count * period, step)
    return t, np.interp(t, knots_t, knots_v)


def nrz(bits, delay, t0=2e-9, swing=0.2, ramp=0.2, step=UI / 40):
    """Differential NRZ of +-swing, bit k centred at t0 + delay + (k + 0.5) UI, ramps of ramp UI."""
    knots_t, knots_v = [], []
    for k, bit in enumerate(bits):
        level = swing if bit else -swing
        start = t0 + delay + k * UI
        knots_t += [start + ramp / 2 * UI, start + (1 - ramp / 2) * UI]
        knots_v += [level, level]
    t = np.arange(0.0, t0 + delay + (len(bits) + 2) * UI, step)
    return t, np.interp(t, knots_t, knots_v)


def prbs7(count, seed=0x7F):
    state, out = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def random_bits(count, seed=3):
    return np.random.default_rng(seed).integers(0, 2, count).tolist()


# EDGES AND PERIOD

def test_edges_rising_and_falling():
    t, v = clock(1.6e-9, 10)
    rise = measure.edges(t, v, 0.9)
    fall = measure.edges(t, v, 0.9, rising=False)
    assert len(rise) == 10 and len(fall) == 10
    assert np.allclose(rise, 1e-9 + 50e-12 + np.arange(10) * 1.6e-9, atol=0.1e-12)
    assert np.allclose(fall, 1e-9 + 850e-12 + np.arange(10) * 1.6e-9, atol=0.1e-12)


def test_edges_between_samples():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.0, 0.0, 0.5])
    assert measure.edges(t, v, 0.25) == pytest.approx([0.25e-9, 2.5e-9])
    assert measure.edges(t, v, 0.25, rising=False) == pytest.approx([1.75e-9])


def test_period_from_t_from():
    t1, v1 = clock(2.0e-9, 4)
    t2, v2 = clock(1.6e-9, 12, t0=t1[-1] + 10e-12)
    later = t2 > t1[-1]
    t, v = np.concatenate((t1, t2[later])), np.concatenate((v1, v2[later]))
    assert measure.period(t, v, 0.9, t_from=t1[-1]) == pytest.approx(1.6e-9, rel=1e-6)
    assert measure.period(t, v, 0.9, t_from=0.0) > 1.65e-9


def test_period_needs_eight_edges():
    t, v = clock(1.6e-9, 7)
    with pytest.raises(MeasureError, match="7 rising edges"):
        measure.period(t, v, 0.9, t_from=0.0)


def test_period_fit_inside_window():
    t, v = clock(1.6e-9, 20)
    assert measure.period_fit(t, v, 0.9, 5e-9, 25e-9) == pytest.approx(1.6e-9, rel=1e-6)
    t2, v2 = clock(0.8e-9, 40)
    assert measure.period_fit(t2, v2, 0.9, 5e-9, 25e-9) == pytest.approx(0.8e-9, rel=1e-6)


def test_period_fit_averages_jitter():
    # alternate edges 2 ps early and late: the end points alone would be off by 4 ps over 15 periods
    t, v = clock(1.6e-9, 20, step=1e-12)
    rise = measure.edges(t, v, 0.9)
    shifted = np.interp(t, t + np.interp(t, rise, 2e-12 * (-1.0) ** np.arange(len(rise))), v)
    period = measure.period_fit(t, shifted, 0.9, 2e-9, 27e-9)
    assert period == pytest.approx(1.6e-9, rel=2e-4)


def test_period_fit_needs_four_edges():
    t, v = clock(1.6e-9, 20)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.period_fit(t, v, 0.9, 5e-9, 8e-9)


@pytest.mark.parametrize("t, v, message", [
    ([], [], "fewer than two"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "has 2"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "does not increase"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "NaN"),
])
def test_edges_reject_bad_series(t, v, message):
    with pytest.raises(MeasureError, match=message):
        measure.edges(t, v, 0.5)


def test_frequency_error_sign():
    fast = measure.frequency_error_ppm(2 * UI * (1 - 100e-6), UI)
    slow = measure.frequency_error_ppm(2 * UI * (1 + 250e-6), UI)
    assert fast == pytest.approx(100.01, abs=0.01)
    assert slow == pytest.approx(-249.94, abs=0.01)
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm(0.0, UI)
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm(float("nan"), UI)


def test_predicted_drift():
    assert measure.predicted_drift_ui(300, 127) == pytest.approx(0.0381)
    assert measure.predicted_drift_ui(-300, 127) == pytest.approx(0.0381)
    with pytest.raises(MeasureError):
        measure.predicted_drift_ui(300, 0)


# LEVELS AND SUPPLY

def test_mean_differential():
    t = np.linspace(0.0, 20e-9, 2001)
    v = 3e-3 + 0.1 * np.sin(2 * np.pi * 500e6 * t)
    assert measure.mean_differential(t, v, 2e-9, 18e-9) == pytest.approx(3e-3, abs=2e-5)

    # window edges fall between samples of a step from 0 to 10 mV at 5 ns
    t = np.array([0.0, 5e-9, 5.001e-9, 10e-9])
    v = np.array([0.0, 0.0, 10e-3, 10e-3])
    assert measure.mean_differential(t, v, 2.5e-9, 10e-9) == pytest.approx(10e-3 * 5 / 7.5, rel=1e-3)


@pytest.mark.parametrize("t_from, t_to", [(5e-9, 2e-9), (-1e-9, 5e-9), (1e-9, 30e-9)])
def test_mean_differential_bad_window(t_from, t_to):
    t = np.linspace(0.0, 20e-9, 21)
    with pytest.raises(MeasureError, match="window"):
        measure.mean_differential(t, np.zeros_like(t), t_from, t_to)


def test_flag_offset():
    assert measure.flag_offset(6e-3) and measure.flag_offset(-6e-3)
    assert not measure.flag_offset(4e-3) and not measure.flag_offset(-4e-3)
    assert measure.flag_offset(4e-3, limit=3e-3)
    with pytest.raises(MeasureError):
        measure.flag_offset(float("nan"))


def test_energy_per_bit():
    t = np.linspace(0.0, 20e-9, 201)
    drawn = np.where(t < 10e-9, -1e-3, -3e-3)  # delivered current reads negative
    assert measure.energy_per_bit_pj(t, drawn, 1.8, 0.0, 8e-9, 10) == pytest.approx(1.44, rel=1e-6)
    assert measure.energy_per_bit_pj(t, drawn, 1.8, 12e-9, 20e-9, 10) == pytest.approx(4.32, rel=1e-6)
    assert measure.energy_per_bit_pj(t, -drawn, 1.8, 0.0, 8e-9, 10) == pytest.approx(-1.44, rel=1e-6)
    supply = np.full_like(t, 1.71)
    assert measure.energy_per_bit_pj(t, drawn, supply, 0.0, 8e-9, 5) == pytest.approx(2.736, rel=1e-6)


def test_energy_rejects_bad_input():
    t = np.linspace(0.0, 20e-9, 201)
    with pytest.raises(MeasureError):
        measure.energy_per_bit_pj(t, np.zeros(100), 1.8, 0.0, 8e-9, 10)
    with pytest.raises(MeasureError):
        measure.energy_per_bit_pj(t, np.zeros_like(t), 1.8, 0.0, 8e-9, 0)
    with pytest.raises(MeasureError):
        measure.energy_per_bit_pj(t, np.zeros_like(t), 1.8, 0.0, 30e-9, 10)


# BITS

def test_sample_streams():
    bits_a, bits_b = [1, 0, 0, 1, 1, 0], [0, 0, 1, 1, 0, 1]
    t_a, v_a = nrz(bits_a, 0.0, swing=0.9)
    t_b, v_b = nrz(bits_b, 0.0, swing=0.9)
    strobes = 2e-9 + (np.arange(6) + 0.5) * UI
    streams = measure.sample_streams(t_a, {"a": v_a + 0.9, "b": v_b + 0.9}, strobes, 0.9)
    assert streams["a"].tolist() == bits_a
    assert streams["b"].tolist() == bits_b


def test_sample_streams_bad_input():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError, match="outside"):
        measure.sample_streams(t, {"a": np.zeros_like(t)}, [5e-9, 11e-9], 0.9)
    with pytest.raises(MeasureError, match="no strobe"):
        measure.sample_streams(t, {"a": np.zeros_like(t)}, [], 0.9)
    with pytest.raises(MeasureError, match="no waveforms"):
        measure.sample_streams(t, {}, [5e-9], 0.9)
    with pytest.raises(MeasureError, match="a has 5"):
        measure.sample_streams(t, {"a": np.zeros(5)}, [5e-9], 0.9)


def test_prbs_compare_finds_offset_both_sides():
    sent = prbs7(24 + 127)
    late = [1, 0, 1] * 3 + sent  # receiver starts 9 bits before the first sent bit
    early = sent[7:]  # receiver starts at sent bit 7
    assert measure.prbs_compare(late, sent, 24, max_offset=9) == (0, 127, -9)
    assert measure.prbs_compare(early, sent, 24, max_offset=7) == (0, 127, 7)


def test_prbs_compare_counts_errors():
    sent = prbs7(24 + 127)
    received = list(sent[3:])
    for index in (0, 5, 30, 60, 140):  # 0 and 5 fall in the fill
        received[index] ^= 1
    errors, bits, offset = measure.prbs_compare(received, sent, 24)
    assert (errors, bits, offset) == (3, 127, 3)

    errors, bits, offset = measure.prbs_compare(received, sent, 24, bits=30)
    assert (errors, bits, offset) == (1, 30, 3)


def test_prbs_compare_inverted_is_all_errors():
    sent = prbs7(24 + 127)
    received = [1 - bit for bit in sent]
    errors, bits, offset = measure.prbs_compare(received, sent, 24, max_offset=0)
    assert (errors, bits, offset) == (127, 127, 0)


@pytest.mark.parametrize("received, sent, fill, message", [
    ([], [0, 1] * 20, 4, "received"),
    ([0, 1, 2] * 20, [0, 1] * 20, 4, "other than 0 and 1"),
    ([0, 1] * 20, [0, 1] * 20, 40, "leaves no sent bit"),
    ([0, 1] * 10, [0, 1] * 20, 4, "cannot cover"),
])
def test_prbs_compare_bad_input(received, sent, fill, message):
    with pytest.raises(MeasureError, match=message):
        measure.prbs_compare(received, sent, fill, max_offset=4)


# EYE

BITS = random_bits(200)
DELAY = 3.3 * UI
T_EYE, V_EYE = nrz(BITS, DELAY)
T_FIRST = 2e-9 + DELAY
WINDOW = (T_FIRST + 10 * UI, T_FIRST + 190 * UI)


def test_eye_of_trapezoid_nrz():
    # opening is min(400 mV, 4 V/UI from each crossing), so 120 mV is reached 0.03 UI in
    result = measure.eye(T_EYE, V_EYE, UI, T_FIRST, BITS, *WINDOW)
    assert result.height_mv == pytest.approx(400, abs=2)
    assert result.width_ui == pytest.approx(0.94, abs=0.02)
    assert result.centre_ui == pytest.approx(0.5, abs=0.03)
    assert result.centre_v == pytest.approx(0.0, abs=1e-3)

    narrow = measure.eye(T_EYE, V_EYE, UI, T_FIRST, BITS, *WINDOW, mask_mv=300)
    assert narrow.width_ui == pytest.approx(0.85, abs=0.02)
    closed = measure.eye(T_EYE, V_EYE, UI, T_FIRST, BITS, *WINDOW, mask_mv=500)
    assert closed.width_ui == 0.0


def test_eye_width_wraps_ui_boundary():
    # each bit shows its level for 0.3 UI at both ends and returns to zero between,
    # so the eye is open from 0.665 UI across the boundary to 0.335 UI
    knots_t, knots_v = [], []
    for k, bit in enumerate(BITS):
        level = 0.2 if bit else -0.2
        knots_t += [(k + p) * UI for p in (0.001, 0.3, 0.35, 0.65, 0.7, 0.999)]
        knots_v += [level, level, 0.0, 0.0, level, level]
    t, v = np.array(knots_t), np.array(knots_v)
    result = measure.eye(t, v, UI, 0.0, BITS, 10 * UI, 190 * UI)
    assert result.height_mv == pytest.approx(400, abs=2)
    assert result.width_ui == pytest.approx(0.67, abs=0.03)
    assert min(result.centre_ui, 1 - result.centre_ui) < 0.03


# a bit clock 0.3 UI late shows the open part of each bit in [0, 0.6] UI, one 0.3 UI early in [0.4, 1]
@pytest.mark.parametrize("shift, centre", [(0.3, 0.3), (-0.3, 0.7)])
def test_eye_centre_follows_shift(shift, centre):
    result = measure.eye(T_EYE, V_EYE, UI, T_FIRST + shift * UI, BITS, *WINDOW)
    assert result.centre_ui == pytest.approx(centre, abs=0.03)
    assert result.height_mv == pytest.approx(400, abs=2)


def test_eye_wrong_bit_clock_is_closed():
    result = measure.eye(T_EYE, V_EYE, UI, T_FIRST + UI, BITS, *WINDOW)
    assert result.height_mv < 0


def test_eye_bad_input():
    with pytest.raises(MeasureError, match="no 1-bit or no 0-bit"):
        measure.eye(T_EYE, V_EYE, UI, T_FIRST, [1] * 200, *WINDOW)
    with pytest.raises(MeasureError, match="window"):
        measure.eye(T_EYE, V_EYE, UI, T_FIRST, BITS, WINDOW[0], T_EYE[-1] + 1e-9)
    with pytest.raises(MeasureError, match="other than 0 and 1"):
        measure.eye(T_EYE, V_EYE, UI, T_FIRST, [2] * 200, *WINDOW)
    with pytest.raises(MeasureError):
        measure.eye(T_EYE[:1], V_EYE[:1], UI, T_FIRST, BITS, *WINDOW)


@pytest.mark.parametrize("delay_ui", [0.8, 3.3, 7.55])
def test_estimate_delay(delay_ui):
    t, v = nrz(BITS, delay_ui * UI)
    delay = measure.estimate_delay(t, v, UI, 2e-9, BITS, max_delay_ui=10)
    assert delay / UI == pytest.approx(delay_ui, abs=0.03)


def test_estimate_delay_bad_input():
    with pytest.raises(MeasureError, match="need 8 or more"):
        measure.estimate_delay(T_EYE, V_EYE, UI, 2e-9, [1] * 200, max_delay_ui=10)
    with pytest.raises(MeasureError, match="need 8 or more"):
        measure.estimate_delay(T_EYE, V_EYE, UI, 2e-9, BITS, max_delay_ui=400)


def test_eye_plot(tmp_path):
    path = tmp_path / "eye.png"
    result = measure.eye_plot(path, T_EYE, V_EYE, UI, T_FIRST, BITS, *WINDOW)
    assert result.height_mv == pytest.approx(400, abs=2)
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (600, 400)


# SUPPLY POWER

def test_supply_power_of_a_load():
    t = np.linspace(0.0, 10e-9, 1001)
    i = np.where(t < 5e-9, -1e-3, -3e-3)
    assert measure.supply_power(t, i, 1.8, 0.0, 10e-9) == pytest.approx(3.6e-3, rel=1e-3)
    assert measure.supply_power(t, i, 1.8, 6e-9, 10e-9) == pytest.approx(5.4e-3, rel=1e-6)
    # the same figure as the energy over the window
    energy = measure.energy_per_bit_pj(t, i, 1.8, 0.0, 10e-9, 10)
    assert energy == pytest.approx(measure.supply_power(t, i, 1.8, 0.0, 10e-9) * 1e-9 * 1e12)
    with pytest.raises(MeasureError):
        measure.supply_power(t, i, 1.8, 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        measure.supply_power(t, i[:-1], 1.8, 0.0, 10e-9)


# CROSSINGS

def test_crossings_both_directions_in_order():
    t = np.linspace(0.0, 4e-9, 4001)
    v = np.sin(2 * np.pi * 0.5e9 * (t - 0.3e-9))
    assert measure.crossings(t, v) == pytest.approx([0.3e-9, 1.3e-9, 2.3e-9, 3.3e-9], abs=1e-14)
    assert measure.crossings(t, v + 2.0).size == 0


def test_transitions_of_a_bit_stream():
    assert measure.transitions([0, 1, 1, 0, 0, 0, 1], 1e-9, UI) == pytest.approx(
        [1e-9 + UI, 1e-9 + 3 * UI, 1e-9 + 6 * UI])
    with pytest.raises(MeasureError):
        measure.transitions([0, 2, 1], 0.0, UI)


@pytest.mark.parametrize("delay_ui", [3.3, 5.05])
def test_crossing_delay_of_nrz(delay_ui):
    t, v = nrz(BITS, delay_ui * UI)
    sent = measure.transitions(BITS, 2e-9, UI)
    found = measure.crossings(t, v)
    # a rough delay 0.3 UI off still finds every crossing
    for rough in (delay_ui * UI, (delay_ui - 0.3) * UI, (delay_ui + 0.3) * UI):
        delay = measure.crossing_delay(found, sent[:-2], rough, UI)
        assert delay == pytest.approx(delay_ui * UI, abs=0.5e-12)


def test_matched_crossings_pairs_each_transition():
    sent = np.array([1e-9, 2.6e-9, 4.2e-9])
    found = np.array([0.1e-9, 1.5e-9, 3.05e-9, 4.7e-9, 4.8e-9])
    assert measure.matched_crossings(found, sent, 0.5e-9, UI) == pytest.approx([1.5e-9, 3.05e-9, 4.7e-9])


def test_crossing_delay_fails_without_its_crossings():
    t, v = nrz(BITS, 4 * UI)
    sent = measure.transitions(BITS, 2e-9, UI)
    found = measure.crossings(t, v)
    with pytest.raises(MeasureError, match="no crossing within half a UI"):
        measure.crossing_delay(found[::2], sent[:-2], 4 * UI, UI)
    with pytest.raises(MeasureError, match="need at least"):
        measure.crossing_delay(found, sent[:3], 4 * UI, UI)
    with pytest.raises(MeasureError):
        measure.crossing_delay([], sent, 4 * UI, UI)
    with pytest.raises(MeasureError):
        measure.crossing_delay(found[::-1], sent, 4 * UI, UI)


INSTANTS = 1e-9 + np.arange(40) * UI


@pytest.mark.parametrize("offset", [-50e-12, -25e-12, 30e-12, 0.3 * UI])
def test_crossing_offset_sign_and_size(offset):
    found = INSTANTS[5:30:2] + offset
    assert measure.crossing_offset(found, INSTANTS, 0.0, 40e-9) == pytest.approx(offset, abs=1e-15)


def test_crossing_offset_takes_the_nearest_instant():
    # 0.7 UI after an instant is 0.3 UI before the next one
    found = INSTANTS[5:30:2] + 0.7 * UI
    assert measure.crossing_offset(found, INSTANTS, 0.0, 40e-9) == pytest.approx(-0.3 * UI)


def test_crossing_offset_is_a_median_over_the_window():
    found = np.sort(np.concatenate((INSTANTS[4:10] + 20e-12, INSTANTS[10:13] - 60e-12,
                                    INSTANTS[20:24] + 90e-12)))
    assert measure.crossing_offset(found, INSTANTS, 0.0, 40e-9) == pytest.approx(20e-12)
    assert measure.crossing_offset(found, INSTANTS, INSTANTS[15], 40e-9) == pytest.approx(90e-12)


def test_crossing_offset_bad_input():
    found = INSTANTS[5:30:2] + 10e-12
    with pytest.raises(MeasureError, match="no crossing"):
        measure.crossing_offset(found, INSTANTS, 50e-9, 60e-9)
    with pytest.raises(MeasureError, match="bracket"):
        measure.crossing_offset(found, INSTANTS[8:], 0.0, 40e-9)
    with pytest.raises(MeasureError):
        measure.crossing_offset(found, [], 0.0, 40e-9)
    with pytest.raises(MeasureError):
        measure.crossing_offset(found, INSTANTS[::-1], 0.0, 40e-9)
    with pytest.raises(MeasureError):
        measure.crossing_offset(found, INSTANTS, 40e-9, 0.0)


@pytest.mark.parametrize("phases, early, late", [((0.3, 0.6), 0.3, 0.4), ((0.6, 0.3), 0.3, 0.4),
                                                 ((0.45, 0.55), 0.45, 0.45)])
def test_sampling_margins_take_the_least_on_each_side(phases, early, late):
    found = 1e-9 + np.arange(20) * UI
    instants = np.sort(np.concatenate((found[2:8] + phases[0] * UI, found[9:15] + phases[1] * UI)))
    margins = measure.sampling_margins(found, instants, found[1], found[16])
    assert margins == pytest.approx((early * UI, late * UI))


def test_sampling_margins_reach_back_over_a_run():
    # a crossing every third UI: the instant before a crossing is 2.6 UI from the one before it
    found = 1e-9 + np.arange(0, 30, 3) * UI
    instants = 1e-9 + (np.arange(1, 27) + 0.4) * UI
    assert measure.sampling_margins(found, instants, 0.0, 30e-9) == pytest.approx((0.4 * UI, 0.6 * UI))


def test_sampling_margins_bad_input():
    found = 1e-9 + np.arange(20) * UI
    with pytest.raises(MeasureError, match="no crossing before or after"):
        measure.sampling_margins(found, found + 0.5 * UI, 0.0, 40e-9)
    with pytest.raises(MeasureError, match="no instant"):
        measure.sampling_margins(found, found + 0.5 * UI, 40e-9, 50e-9)
    with pytest.raises(MeasureError):
        measure.sampling_margins([], found, 0.0, 40e-9)


# BIT RESPONSE

def response_of(taps, offset=0.0, phases=16):
    """A response whose taps rise and fall over the UI, so each phase differs."""
    shape = np.sin(np.pi * (np.arange(phases) + 0.5) / phases)
    return measure.BitResponse(UI, 3, np.full(phases, offset),
                               np.outer(0.5 + 0.5 * shape, taps))


def test_bit_response_fit_recovers_the_taps():
    known = response_of([0.02, 0.15, 0.05, -0.01], offset=3e-3)
    t, v = measure.bit_response_wave(known, BITS, 2e-9, 120)
    fitted = measure.fit_bit_response(t, v, BITS, 2e-9, UI, 3, 7, 12e-9, 90e-9, phases=16)
    assert fitted.first_tap == 3
    assert fitted.taps == pytest.approx(known.taps, abs=1e-9)
    assert fitted.offset == pytest.approx(known.offset, abs=1e-9)


def test_bit_response_wave_is_the_sum_of_the_taps():
    known = response_of([0.1, 0.02])
    bits = [1, 0, 0, 1, 1, 1]
    t, v = measure.bit_response_wave(known, bits, 1e-9, 8)
    assert t[16 * 5 + 4] == pytest.approx(1e-9 + (5 + 4 / 16) * UI)
    # UI 5 carries bit 2 on the first tap and bit 1 on the second, both -1
    assert v[16 * 5 + 4] == pytest.approx(-known.taps[4, 0] - known.taps[4, 1])
    # UI 3 carries bit 0 (+1) and nothing before the stream
    assert v[16 * 3] == pytest.approx(known.taps[0, 0])


def test_bit_response_fit_bad_input():
    known = response_of([0.02, 0.15])
    t, v = measure.bit_response_wave(known, BITS, 2e-9, 120)
    with pytest.raises(MeasureError, match="samples a phase"):
        measure.fit_bit_response(t, v, BITS, 2e-9, UI, 3, 5, 12e-9, 14e-9, phases=16)
    with pytest.raises(MeasureError, match="ends before"):
        measure.fit_bit_response(t, v, BITS[:60], 2e-9, UI, 3, 5, 12e-9, 90e-9, phases=16)
    with pytest.raises(MeasureError):
        measure.fit_bit_response(t, v, BITS, 2e-9, UI, 5, 3, 12e-9, 90e-9, phases=16)
    with pytest.raises(MeasureError):
        measure.fit_bit_response(t, v, [1] * len(BITS), 2e-9, UI, 3, 5, 12e-9, 90e-9, phases=16)
