import numpy as np
import pytest

from naklock import blocks
from naklock.wave import MeasureError

UI = 800e-12
STEP = 20e-12


# SIGNALS

def known_pulse(length_ui=12, step=STEP):
    """Smooth main cursor near 5.5 UI with a negative undershoot and a small slow tail."""
    time = np.arange(int(round(length_ui * UI / step))) * step
    main = 0.25 * np.exp(-0.5 * ((time - 4.4e-9) / 220e-12) ** 2)
    under = -0.025 * np.exp(-0.5 * ((time - 5.6e-9) / 400e-12) ** 2)
    tail = 0.003 * (time > 5e-9) * np.exp(-(time - 5e-9) / 3e-9)
    return main + under + tail


def waveform(bits, pulse, t_first=0.5e-9, offset=0.0, step=STEP, fine=7, squash=None):
    """Bits through the pulse on a fine grid that is not aligned with the pulse step."""
    extra = 30
    held = list(bits) + [bits[-1]] * extra
    coarse = blocks.convolve_bits(held, pulse, step)
    t_coarse = t_first + np.arange(len(coarse)) * step
    t = np.concatenate(([0.0], np.arange(t_first, t_coarse[-1], step / fine * 1.013)))
    v = np.interp(t, t_coarse, coarse, left=0.0)
    if squash is not None:
        v = squash * np.tanh(v / squash)
    return t, v + offset


def prbs7(count):
    from naklock import prbs
    return prbs.prbs7(count)


def nrz_crossings(bits, t_first=1e-9, ramp=200e-12, swing=0.2, step=2e-12):
    """Differential NRZ with linear ramps; returns t, v and the zero-crossing times."""
    knots_t, knots_v, crossings = [0.0], [swing if bits[0] else -swing], []
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge = t_first + k * UI
            knots_t += [edge - ramp / 2, edge + ramp / 2]
            knots_v += [knots_v[-1], swing if bits[k] else -swing]
            crossings.append((edge, bool(bits[k])))
    t = np.arange(0.0, t_first + (len(bits) + 1) * UI, step)
    return t, np.interp(t, knots_t, knots_v), crossings


def delayed_output(t, crossings, rise_delay, fall_delay, vdd=1.8, edge=30e-12, inverting=False):
    first = crossings[0][1] != inverting
    knots_t, knots_v = [0.0], [0.0 if first else vdd]
    for time, rising in crossings:
        up = rising != inverting
        mid = time + (rise_delay if rising else fall_delay)
        knots_t += [mid - edge / 2, mid + edge / 2]
        knots_v += [0.0 if up else vdd, vdd if up else 0.0]
    return np.interp(t, knots_t, knots_v)


# PULSE FIT

def test_pulse_fit_recovers_known_pulse_and_offset():
    pulse = known_pulse()
    bits = prbs7(127)
    t, v = waveform(bits, pulse, offset=-1.5e-3)
    fit = blocks.fit_pulse(t, v, bits, 0.5e-9, length_ui=12)
    assert len(fit.pulse) == len(pulse)
    assert np.abs(fit.pulse - pulse).max() < 2e-3 * pulse.max()
    assert fit.peak == pytest.approx(pulse.max(), rel=2e-3)
    assert fit.peak_time == pytest.approx(4.4e-9, abs=STEP)
    assert fit.offset == pytest.approx(-1.5e-3, abs=0.05e-3)
    assert fit.residual_rms < 1e-3 * pulse.max()


def test_pulse_fit_sign_follows_the_bits():
    pulse = known_pulse()
    bits = prbs7(127)
    t, v = waveform(bits, pulse)
    fit = blocks.fit_pulse(t, -v, bits, 0.5e-9, length_ui=12)
    assert fit.peak == pytest.approx(-pulse.max(), rel=2e-3)


def test_pulse_fit_index_zero_is_the_bit_start():
    pulse = known_pulse()
    bits = prbs7(127)
    t, v = waveform(bits, pulse, t_first=0.9e-9)
    early = blocks.fit_pulse(t, v, bits, 0.9e-9 - 5 * STEP, length_ui=12)
    right = blocks.fit_pulse(t, v, bits, 0.9e-9, length_ui=12)
    assert right.peak_time == pytest.approx(4.4e-9, abs=STEP)
    assert early.peak_time == pytest.approx(4.4e-9 + 5 * STEP, abs=STEP)


def test_pulse_fit_reports_residual_of_a_compressed_waveform():
    pulse = known_pulse()
    bits = prbs7(127)
    t, v = waveform(bits, pulse, squash=0.2)
    fit = blocks.fit_pulse(t, v, bits, 0.5e-9, length_ui=12)
    rebuilt = blocks.convolve_bits(bits, fit.pulse, STEP) + fit.offset
    grid = 0.5e-9 + np.arange(len(rebuilt)) * STEP
    error = rebuilt - np.interp(grid, t, v)
    assert fit.residual_rms > 1e-3
    assert np.sqrt(np.mean(error ** 2)) == pytest.approx(fit.residual_rms, rel=0.05)


def test_pulse_fit_rejects_bad_input():
    pulse = known_pulse()
    bits = prbs7(127)
    t, v = waveform(bits, pulse)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        blocks.fit_pulse(t, bad, bits, 0.5e-9, length_ui=12)
    with pytest.raises(MeasureError):
        blocks.fit_pulse(t, v, bits[:20], 0.5e-9, length_ui=12)
    with pytest.raises(MeasureError):
        blocks.fit_pulse(t, v, [1] * 127, 0.5e-9, length_ui=12)
    with pytest.raises(MeasureError):
        blocks.fit_pulse(t, v, bits, 0.5e-9, step=33e-12, length_ui=12)
    with pytest.raises(MeasureError):
        blocks.fit_pulse(t[: len(t) // 2], v[: len(t) // 2], bits, 0.5e-9, length_ui=12)
    with pytest.raises(MeasureError):
        blocks.fit_pulse(t, v, bits[:126] + [2], 0.5e-9, length_ui=12)


# LIMITING AMPLIFIER DELAY

@pytest.mark.parametrize("rise_delay, fall_delay", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_crossing_delays_by_direction(rise_delay, fall_delay):
    bits = prbs7(60)
    t, slicer, crossings = nrz_crossings(bits)
    output = delayed_output(t, crossings, rise_delay, fall_delay)
    rising, falling = blocks.crossing_delays(t, slicer, output, 0.9, 0.0)
    assert len(rising) + len(falling) > len(crossings) - 8
    assert np.allclose(rising, rise_delay, atol=0.5e-12)
    assert np.allclose(falling, fall_delay, atol=0.5e-12)


def test_crossing_delays_inverting_output():
    bits = prbs7(60)
    t, slicer, crossings = nrz_crossings(bits)
    output = delayed_output(t, crossings, 120e-12, 90e-12, inverting=True)
    rising, falling = blocks.crossing_delays(t, slicer, output, 0.9, 0.0, inverting=True)
    assert np.allclose(rising, 120e-12, atol=0.5e-12)
    assert np.allclose(falling, 90e-12, atol=0.5e-12)
    with pytest.raises(MeasureError):
        blocks.crossing_delays(t, slicer, output, 0.9, 0.0)


def test_crossing_delays_longer_than_a_bit():
    bits = prbs7(60)
    t, slicer, crossings = nrz_crossings(bits)
    output = delayed_output(t, crossings, 1.3 * UI, 1.1 * UI)
    rising, falling = blocks.crossing_delays(t, slicer, output, 0.9, 5 * UI)
    assert np.allclose(rising, 1.3 * UI, atol=0.5e-12)
    assert np.allclose(falling, 1.1 * UI, atol=0.5e-12)


def test_crossing_delays_output_glitch_fails():
    bits = prbs7(60)
    t, slicer, crossings = nrz_crossings(bits)
    output = delayed_output(t, crossings, 100e-12, 100e-12)
    middle = np.searchsorted(t, crossings[20][0] + 400e-12)
    output[middle:middle + 20] = 1.8 - output[middle:middle + 20]
    with pytest.raises(MeasureError):
        blocks.crossing_delays(t, slicer, output, 0.9, 0.0)


def test_crossing_delays_missing_output_edge_fails():
    bits = prbs7(60)
    t, slicer, crossings = nrz_crossings(bits)
    output = delayed_output(t, crossings[:10] + crossings[12:], 100e-12, 100e-12)
    with pytest.raises(MeasureError):
        blocks.crossing_delays(t, slicer, output, 0.9, 0.0)


def test_crossing_delays_garbled_input_fails():
    bits = prbs7(60)
    t, slicer, crossings = nrz_crossings(bits)
    output = delayed_output(t, crossings, 100e-12, 100e-12)
    with pytest.raises(MeasureError):
        blocks.crossing_delays(t, slicer, output[:-5], 0.9, 0.0)
    output[50] = np.inf
    with pytest.raises(MeasureError):
        blocks.crossing_delays(t, slicer, output, 0.9, 0.0)
    with pytest.raises(MeasureError):
        blocks.crossing_delays(t, np.full_like(slicer, 0.2), output, 0.9, 0.0)


# OFFSET RAMP

def comparator_on_ramp(offset_mv, delay, ramp_mv=20.0, start=5e-9, span=128e-9, turn=5e-9,
                       step=50e-12, vdd=1.8):
    t = np.arange(0.0, start + 2 * span + turn + 1e-9, step)
    top = start + span
    knots_t = [0.0, start, top, top + turn, top + turn + span]
    knots_v = [-ramp_mv, -ramp_mv, ramp_mv, ramp_mv, -ramp_mv]
    seen = np.interp(t - delay, knots_t, knots_v)
    return t, np.where(seen > offset_mv, vdd, 0.0)


@pytest.mark.parametrize("offset_mv", [3.0, -11.5])
def test_ramp_offset_cancels_the_delay(offset_mv):
    delay = 3.2e-9
    t, q = comparator_on_ramp(offset_mv, delay)
    offset, hysteresis = blocks.ramp_offset(t, q, 0.9)
    slope = 40.0 / 128e-9
    assert offset == pytest.approx(offset_mv, abs=0.05)
    assert hysteresis == pytest.approx(2 * slope * delay, rel=0.02)


def test_ramp_offset_beyond_the_ramp_fails():
    t, q = comparator_on_ramp(25.0, 1e-9)
    with pytest.raises(MeasureError):
        blocks.ramp_offset(t, q, 0.9)


def test_ramp_offset_short_waveform_fails():
    t, q = comparator_on_ramp(1.0, 1e-9)
    with pytest.raises(MeasureError):
        blocks.ramp_offset(t[:1000], q[:1000], 0.9)


# BISECTION

def test_flip_points_finds_each_threshold():
    thresholds = [0.123, -0.05]
    runs = []

    def decide(positions):
        runs.append(positions)
        return [(x > limit, x + 0.01) for x, limit in zip(positions, thresholds)]

    found = blocks.flip_points(decide, [-0.25, -0.25], [0.25, 0.25], 1e-3)
    assert found[0][0] == pytest.approx(0.133, abs=1e-3)
    assert found[1][0] == pytest.approx(-0.04, abs=1e-3)
    assert all(width <= 1e-3 for _, width in found)
    assert len(runs) == 2 + 9


def test_flip_points_falling_decision():
    def decide(positions):
        return [(x < 0.02, x) for x in positions]

    ((value, _),) = blocks.flip_points(decide, [-0.1], [0.1], 1e-4)
    assert value == pytest.approx(0.02, abs=1e-4)


def test_flip_points_without_a_flip_fails():
    with pytest.raises(MeasureError):
        blocks.flip_points(lambda xs: [(True, x) for x in xs], [-1.0], [1.0], 0.01)
    with pytest.raises(MeasureError):
        blocks.flip_points(lambda xs: [(x > 0, x) for x in xs][:1], [-1.0, -1.0], [1.0, 1.0], 0.01)
    with pytest.raises(MeasureError):
        blocks.flip_points(lambda xs: [(x > 0, x) for x in xs], [1.0], [-1.0], 0.01)


# DECK HELPERS

HEADER = """* typical
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models_fet.spice
.option seed=7
.temp 27
"""


def test_mismatch_header_switches_mismatch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    path = blocks.mismatch_header({"header": header, "dir": tmp_path})
    text = path.read_text()
    assert ".param MC_MM_SWITCH=1" in text
    assert "MC_MM_SWITCH=0" not in text
    assert ".option seed=7" in text and ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("text", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                  HEADER.replace(".option seed=7\n", "")])
def test_mismatch_header_without_switch_or_seed_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header({"header": header, "dir": tmp_path})


def test_subckt_ports_across_continuation_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctle a b\n.ends\n"
                       ".subckt termination inp inn vcm\n+ trim0 trim1 trim2 vdd vss\n"
                       "R1 inp inn 100\n.ends\n")
    assert blocks._subckt_ports(netlist, "termination") == ["inp", "inn", "vcm", "trim0", "trim1", "trim2",
                                                           "vdd", "vss"]
    with pytest.raises(blocks.BlockError):
        blocks._subckt_ports(netlist, "sampler")


def test_instant_step_is_the_slicer_swing():
    for direction, start in (("rise", -1), ("fall", 1)):
        sides = []
        for sign in (1, -1):
            values = [float(v) for v in blocks._data_points(direction, sign).split()[1::2]]
            sides.append(values)
        differential = np.array(sides[0]) - np.array(sides[1])
        assert differential[0] == pytest.approx(start * blocks.INSTANT_SWING / 2)
        assert differential[-1] == pytest.approx(-start * blocks.INSTANT_SWING / 2)


@pytest.mark.parametrize("rise_delay, fall_delay", [(100e-12, 140e-12), (140e-12, 100e-12)])
def test_correlated_delay_finds_the_mean_delay(rise_delay, fall_delay):
    bits = prbs7(60)
    t, slicer, crossings = nrz_crossings(bits)
    output = delayed_output(t, crossings, rise_delay, fall_delay)
    delay, agreement = blocks.correlated_delay(t, slicer, output, 0.9, 0.0)
    assert delay == pytest.approx(0.5 * (rise_delay + fall_delay), abs=3e-12)
    assert agreement > 0.95


def test_correlated_delay_survives_missing_edges():
    bits = prbs7(60)
    t, slicer, crossings = nrz_crossings(bits)
    output = delayed_output(t, crossings[:10] + crossings[12:], 100e-12, 100e-12)
    delay, agreement = blocks.correlated_delay(t, slicer, output, 0.9, 0.0)
    assert delay == pytest.approx(100e-12, abs=3e-12)


def test_correlated_delay_fails_without_a_following_output():
    bits = prbs7(60)
    t, slicer, crossings = nrz_crossings(bits)
    output = delayed_output(t, crossings, 100e-12, 100e-12, inverting=True)
    with pytest.raises(MeasureError, match="agrees"):
        blocks.correlated_delay(t, slicer, output, 0.9, 0.0)
    with pytest.raises(MeasureError):
        blocks.correlated_delay(t, slicer, output[:-3], 0.9, 0.0)

