import dataclasses
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from naklock import detector, model
from naklock.model import F_TARGET, UI, LaneModel, ModelError, Params

AMPLITUDE = 0.3
CURVE_DIR = Path(__file__).resolve().parent / "cases" / "dco_curve"


@pytest.fixture(scope="module")
def nominal():
    return Params.nominal()


def ideal(ratio=1.0, amplitude=AMPLITUDE, offsets=None, band_width=4):
    """One-tap pulse of exactly 1 UI and every code at ratio times half the bit rate."""
    return Params(pulse_v=[amplitude], pulse_step_s=UI, la_delay_s=0.0, instant_s=30e-12,
                  offsets_v=offsets or {name: 0.0 for name in model.SAMPLERS},
                  f_hz=np.full((1 << band_width, 64), F_TARGET * ratio),
                  prop_up_frac=0.002, prop_dn_frac=0.002, band_width=band_width)


def centred(params, **arguments):
    """A lane whose D0 samples fall in the middle of the bits."""
    return LaneModel(params, start_phase_ui=params.instant_s / UI - 0.5, **arguments)


def run(lane, words, band=0, fine=0):
    return [lane.word(band, fine) for _ in range(words)]


def net_count(params, words=300, name="four_state"):
    lane = LaneModel(params)
    returned = run(lane, words)
    states = [pair for word in returned[4:] for pair in lane.states_of(word)]
    return model.DETECTORS[name](states)


# BIT PATH

def test_one_tap_pulse_gives_sent_bits():
    lane = centred(ideal())
    run(lane, 100)
    received = lane.received_bits
    assert len(received) == 800
    assert received == lane.sent_bits[lane.history_bits:lane.history_bits + 800]


def test_word_order_and_demux_latency():
    lane = centred(ideal())
    first = lane.word(0, 0)
    second = lane.word(0, 0)
    assert first == model.Word(0, 0, 0, 0)
    assert model.unpack(second.data, 8) == lane.received_bits[:8]


@pytest.mark.parametrize("shift, before", [(0.1, True), (-0.1, False)])
def test_edge_sample_lies_just_before_its_data_bit(shift, before):
    # data 0.1 UI late leaves every edge sample in the bit before the edge, 0.1 UI early in the bit after
    params = ideal()
    lane = LaneModel(params, start_phase_ui=params.instant_s / UI - 0.5 + shift)
    words = run(lane, 40)[2:]
    data = [bit for word in words for bit in model.unpack(word.data, 8)]
    edges = [bit for word in words for bit in model.unpack(word.edge, 8)]
    assert edges[1:] == (data[:-1] if before else data[1:])
    early, late = detector.alexander(data, edges[1:])
    assert (early > 100 and late == 0) if before else (late > 100 and early == 0)


def test_offset_larger_than_the_signal_flips_a_bit():
    offsets = {name: 0.0 for name in model.SAMPLERS}
    offsets["d0"] = 2 * AMPLITUDE
    lane = centred(ideal(offsets=offsets))
    run(lane, 50)
    received = lane.received_bits
    assert not any(received[0::2])
    assert received[1::2] == lane.sent_bits[lane.history_bits + 1:lane.history_bits + 400:2]

    offsets["d0"] = -2 * AMPLITUDE
    lane = centred(ideal(offsets=offsets))
    run(lane, 50)
    assert all(lane.received_bits[0::2])


def test_idle_reads_the_offsets():
    offsets = {name: 0.0 for name in model.SAMPLERS}
    offsets.update(d0=-0.005, d180=0.005)
    lane = LaneModel(ideal(offsets=offsets), pattern="idle")
    run(lane, 10)
    assert lane.received_bits == [1, 0] * 40
    assert lane.sent_bits == []


def test_constant_patterns():
    lane = centred(ideal(), pattern="ones")
    run(lane, 10)
    assert set(lane.received_bits) == {1}
    lane = centred(ideal(), pattern="zeros")
    run(lane, 10)
    assert set(lane.received_bits) == {0}


def last_scan(lane, **codes):
    return [lane.word(0, 0, **codes) for _ in range(3)][-1].scan


def test_scan_sampler_threshold_and_sign():
    ones = centred(ideal(amplitude=0.1), pattern="ones")
    assert last_scan(ones, scan_offset=0) == 0b1111
    assert last_scan(ones, scan_offset=63, scan_offsign=0) == 0b0000
    assert last_scan(ones, scan_offset=63, scan_offsign=1) == 0b1111
    zeros = centred(ideal(amplitude=0.1), pattern="zeros")
    assert last_scan(zeros, scan_offset=0) == 0b0000
    assert last_scan(zeros, scan_offset=63, scan_offsign=1) == 0b1111
    assert last_scan(zeros, scan_offset=31, scan_offsign=1) == 0b0000


@pytest.mark.parametrize("select, slot_bit", [(0, 0), (4, 1)])
def test_scan_phase_follows_the_select(select, slot_bit):
    lane = centred(ideal())
    words = [lane.word(0, 0, scan_sel=select) for _ in range(30)][2:]
    for word in words:
        data = model.unpack(word.data, 8)
        assert model.unpack(word.scan, 4) == [data[2 * i + slot_bit] for i in range(4)]


def test_noise_is_seeded_and_toggles_half_the_samples():
    def d0_stream(seed):
        lane = LaneModel(ideal(), pattern="noise", seed=seed)
        run(lane, 200)
        return np.array(lane.received_bits[0::2])

    first = d0_stream(1)
    assert np.array_equal(first, d0_stream(1))
    assert not np.array_equal(first, d0_stream(2))
    assert 0.4 < np.mean(first[1:] != first[:-1]) < 0.6


def test_noise_gives_opposite_state_jumps():
    lane = LaneModel(ideal(), pattern="noise")
    returned = run(lane, 300)
    states = [pair for word in returned[2:] for pair in lane.states_of(word)]
    jumps = sum(1 for a, b in zip(states, states[1:]) if a[0] != b[0] and a[1] != b[1])
    # 2.3 us of noise gives about one opposite jump in six retimed states, PRBS at the rate none
    assert 250 < jumps < 800
    lane = LaneModel(ideal(), start_phase_ui=0.1)
    returned = run(lane, 300)
    states = [pair for word in returned[2:] for pair in lane.states_of(word)]
    assert sum(1 for a, b in zip(states, states[1:]) if a[0] != b[0] and a[1] != b[1]) == 0


def test_idle_has_no_crossings():
    lane = LaneModel(ideal(), pattern="idle")
    returned = run(lane, 50)
    assert len(lane.crossings) == 0
    assert {word.state for word in returned} == {0}


def test_prbs31_is_sent():
    lane = centred(ideal(), pattern="prbs31")
    run(lane, 20)
    assert lane.sent_bits[:200] == model.prbs.prbs31(200)


# DCO

def test_frequency_with_proportional_steps():
    params = Params.nominal()
    lane = LaneModel(params)
    f = params.f_hz[3, 32]
    assert lane.frequency_hz(3, 32) == pytest.approx(f)
    assert lane.frequency_hz(3, 32, 1, 0) == pytest.approx(f * 1.002)
    assert lane.frequency_hz(3, 32, 0, 1) == pytest.approx(f * 0.998)
    lane.word(3, 32)
    lane.word(3, 32, 1, 0)
    assert lane.time_s == pytest.approx(4 / f + 4 / (f * 1.002))
    with pytest.raises(ModelError):
        lane.frequency_hz(16, 0)
    with pytest.raises(ModelError):
        lane.frequency_hz(0, 64)


def test_nominal_curve():
    params = Params.nominal()
    assert params.band_width == 4 and params.f_hz.shape == (16, 64)
    assert params.f_hz[8, 0] == pytest.approx(596.38e6)
    assert params.f_hz[9, 0] / params.f_hz[8, 0] == pytest.approx(1.06)
    assert params.f_hz[0, 63] / params.f_hz[0, 0] == pytest.approx(1.10)
    assert set(params.provenance) >= {"pulse", "f_hz", "prop", "offsets", "instant", "la_delay"}

    eight = Params.nominal(band_width=3)
    assert eight.f_hz.shape == (8, 64)
    assert eight.f_hz[0, 0] == pytest.approx(480e6)
    assert eight.f_hz[1, 0] / eight.f_hz[0, 0] == pytest.approx(1.072)
    assert eight.f_hz[0, 63] / eight.f_hz[0, 0] == pytest.approx(1.126)


# CURVE FILES

def test_case_curve_known_answer():
    f_hz = model.read_curve(CURVE_DIR / "typical16.csv")
    assert f_hz.shape == (16, 64)
    assert f_hz[8, 0] == pytest.approx(596.38e6, abs=0.1)
    assert f_hz[1:, 0] / f_hz[:-1, 0] == pytest.approx(np.full(15, 1.06), rel=1e-9)
    assert f_hz[:, 63] / f_hz[:, 0] == pytest.approx(np.full(16, 1.10), rel=1e-9)

    # bowed above the straight line by 1.1 % of the range at fine 16, never below it
    straight = f_hz[:, :1] + (f_hz[:, 63:] - f_hz[:, :1]) * np.arange(64) / 63
    bow = (f_hz - straight) / (f_hz[:, 63:] - f_hz[:, :1])
    assert bow[:, 16] == pytest.approx(np.full(16, 0.011), rel=0.01)
    assert (bow >= -1e-9).all()
    assert (np.diff(f_hz, axis=1) > 0).all()
    assert model.nearest_code(Params.nominal(), F_TARGET)[0] == 8
    assert divmod(int(np.argmin(np.abs(f_hz - F_TARGET))), 64) == (8, 29)


def test_case_curve_matches_its_generator():
    spec = importlib.util.spec_from_file_location("make_typical16", CURVE_DIR / "make_typical16.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (CURVE_DIR / "typical16.csv").read_text() == generator.text()


def test_read_curve_eight_bands(tmp_path):
    path = tmp_path / "curve.csv"
    rows = np.outer(np.arange(1, 9), np.arange(1, 65)) * 1e6
    path.write_text("# eight bands\n\n" + "\n".join(",".join(str(value) for value in row) for row in rows))
    f_hz = model.read_curve(path)
    assert f_hz.shape == (8, 64)
    assert f_hz[7, 0] == 8e6 and f_hz[0, 63] == 64e6


@pytest.mark.parametrize("text, message", [
    ("1,2,x\n", "not a list"),
    ("\n".join([",".join(["6e8"] * 64)] * 15), "rows"),
    ("\n".join([",".join(["6e8"] * 63)] * 16), "rows"),
    ("\n".join([",".join(["6e8"] * 64)] * 15 + [",".join(["-6e8"] * 64)]), "positive"),
    ("\n".join([",".join(["6e8"] * 64)] * 15 + [",".join(["nan"] * 64)]), "positive"),
    ("# only a comment\n", "rows"),
])
def test_read_curve_garbled_fails(tmp_path, text, message):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_curve(path)


def test_read_curve_missing_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.read_curve(tmp_path / "absent.csv")


# ROTATION DETECTOR INPUT

def test_dco_at_rate_gives_no_state_change_and_no_pulses():
    lane = LaneModel(ideal(), start_phase_ui=0.1)
    returned = run(lane, 200)
    states = [pair for word in returned[4:] for pair in lane.states_of(word)]
    assert len(set(states)) == 1
    assert detector.four_state(states) == (0, 0, 0)


def test_slow_dco_counts_up_and_fast_counts_down():
    # 300 words at 1 % slip 24 UI, four pulses each
    up = net_count(ideal(0.99))
    down = net_count(ideal(1.01))
    assert 70 < up[2] < 120 and up[1] == 0
    assert -120 < down[2] < -70 and down[0] == 0


def test_slow_dco_counts_up_on_the_channel(nominal):
    curve = np.full_like(nominal.f_hz, F_TARGET * 0.99)
    slow = Params(**{**nominal.__dict__, "f_hz": curve})
    assert net_count(slow)[2] > 50
    fast = Params(**{**nominal.__dict__, "f_hz": curve * 1.02})
    assert net_count(fast)[2] < -50


def test_two_state_gives_fewer_pulses_than_four_state():
    params = ideal(0.99)
    four = net_count(params)
    two = net_count(params, name="two_state")
    assert 0 < two[0] + two[1] < (four[0] + four[1]) / 2
    assert two[2] > 0


def test_ppm_makes_the_data_faster():
    lane = LaneModel(ideal(), ppm=1000.0)
    assert lane.ui == pytest.approx(UI / 1.001)


# EYE

def test_nominal_ctle_peaking():
    gain = np.abs(model.ctle_response([1e3, 625e6]))
    assert 20 * np.log10(gain[1] / gain[0]) == pytest.approx(10.4, abs=0.1)



def test_eye_height_doubles_with_the_pulse(nominal):
    double = Params(**{**nominal.__dict__, "pulse_v": 2 * nominal.pulse_v})
    single = model.eye(nominal).height_mv
    assert model.eye(double).height_mv == pytest.approx(2 * single, rel=0.01)


def test_eye_of_one_tap_pulse_is_twice_the_amplitude():
    result = model.eye(ideal())
    assert result.height_mv == pytest.approx(2 * AMPLITUDE * 1e3, rel=0.01)


# SWEEP

def test_sweep_margin_picks_the_worst_point_in_either_order():
    points = [model.SweepPoint(0, 0, -0.2, 300), model.SweepPoint(0, 63, -0.01, 12),
              model.SweepPoint(1, 0, 0.05, -40), model.SweepPoint(1, 8, 0.001, 3)]
    for ordered in (points, list(reversed(points))):
        worst, right = model.sweep_margin(ordered)
        assert worst.offset == -0.01 and right


def test_sweep_margin_flags_a_wrong_sign():
    points = [model.SweepPoint(0, 0, -0.2, 300), model.SweepPoint(1, 0, 0.25, 7)]
    worst, right = model.sweep_margin(points)
    assert worst.offset == 0.25 and not right
    with pytest.raises(ModelError):
        model.sweep_margin([model.SweepPoint(1, 8, 0.001, 3)])


# ACQUISITION

def decay(tau_s=20e-6, start=0.03, windows=60, window_s=2.048e-6):
    times = np.arange(windows + 1) * window_s
    return times, start * np.exp(-times / tau_s)


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_of_a_known_exponential(sign):
    times, errors = decay()
    assert model.fit_time_constant(times, sign * errors) == pytest.approx(20e-6, rel=1e-6)


def test_fit_skips_the_start_above_eighty_percent():
    # five windows held at the start error, then a decay of 10 us
    times, errors = decay(tau_s=10e-6)
    errors = np.concatenate((np.full(5, errors[0]), errors))
    times = np.arange(len(errors)) * 2.048e-6
    assert model.fit_time_constant(times, errors) == pytest.approx(10e-6, rel=1e-6)


def test_fit_stops_at_the_first_point_below_five_percent():
    # a tail that stops falling at 1 % would bend a fit that ran past 5 %
    times, errors = decay(tau_s=10e-6, windows=40)
    errors = np.maximum(errors, 0.01 * errors[0])
    assert model.fit_time_constant(times, errors) == pytest.approx(10e-6, rel=1e-6)


@pytest.mark.parametrize("times, errors, message", [
    ([], [], "at least two"),
    ([0.0], [0.01], "at least two"),
    ([0.0, 1.0, 2.0], [0.01, 0.005], "at least two"),
    ([0.0, 1.0, 2.0], [0.01, float("nan"), 0.0001], "not finite"),
    ([0.0, 2.0, 1.0], [0.01, 0.005, 0.0001], "do not increase"),
    ([0.0, 1.0, 2.0], [0.0, 0.005, 0.0001], "no frequency error"),
    ([0.0, 1.0, 2.0, 3.0], [0.01, 0.009, 0.009, 0.009], "never falls"),
    ([0.0, 1.0, 2.0], [0.01, 0.005, 0.0001], "need 3"),
    ("garbled", [0.01, 0.005], "must hold numbers"),
    ([0.0, 1.0, 2.0], [0.01, "x", 0.0001], "must hold numbers"),
])
def test_fit_of_a_bad_trace_fails(times, errors, message):
    with pytest.raises(ModelError, match=message):
        model.fit_time_constant(times, errors)


def test_entry_time():
    times, errors = decay(tau_s=10e-6)
    # 3 % falls below 0.2 % after ln(15) time constants, 27.1 us, so the 14th window at 28.7 us
    assert model.entry_time(times, errors) == pytest.approx(14 * 2.048e-6)
    assert model.entry_time(times, -errors) == pytest.approx(14 * 2.048e-6)
    assert model.entry_time(times[:10], errors[:10]) is None


def test_acquisition_band_gain_and_starts(nominal):
    band = model.acquisition_band(nominal)
    assert band == 8 and nominal.f_hz[band, 0] < F_TARGET < nominal.f_hz[band, 63]
    step = model.fine_step(nominal, band)
    assert step == pytest.approx(1.1 ** (1 / 63) - 1)
    assert model.acquisition_gain(nominal, band) == pytest.approx(0.1 / (10240 * step))
    starts = model.acquisition_starts(nominal, band)
    assert starts["edge"] == 63
    for name, offset in model.START_OFFSETS.items():
        assert abs(nominal.f_hz[band, starts[name]] / F_TARGET - 1 - offset) < step
    slower = dataclasses.replace(nominal, f_hz=nominal.f_hz * 0.97)
    assert model.acquisition_starts(slower, band)["edge"] == 0


def test_four_state_pull_in_has_the_window_gain(nominal):
    # a window gain of 0.1 gives a time constant of 2.048 us / -ln(0.9) = 19.4 us
    band = model.acquisition_band(nominal)
    start = model.acquisition_starts(nominal, band)["plus3"]
    result = model.pull_in(nominal, "four_state", band, start, model.acquisition_gain(nominal, band))
    assert result.acquired
    assert result.time_constant_s == pytest.approx(2.048e-6 / -np.log(0.9), rel=0.05)
    assert 8 * 2.048e-6 < result.entry_s < 40 * 2.048e-6
    assert result.trace[0][1] == start and result.trace[-1][3] < 0


def test_pull_in_on_idle_never_acquires(nominal):
    from naklock import model_bench

    band = model.acquisition_band(nominal)
    idle = model.pull_in(nominal, "four_state", band, 63, 0.01, pattern="idle", max_windows=3)
    assert not idle.acquired and len(idle.trace) == 4 and np.isnan(idle.time_constant_s)
    good = model.PullIn(True, 20e-6, 50e-6, [])
    runs = {"plus1": {"four_state": good, "two_state": good._replace(time_constant_s=80e-6)},
            "edge": {"four_state": good, "two_state": idle}}
    assert model_bench.acquisition_speedup(runs) == (0.0, 0.0)


def test_speedup_takes_the_least_ratio_in_either_order():
    from naklock import model_bench

    def pair(four, two, four_entry, two_entry):
        return {"four_state": model.PullIn(True, four, four_entry, []),
                "two_state": model.PullIn(True, two, two_entry, [])}

    first = pair(20e-6, 84e-6, 50e-6, 210e-6)      # 4.2 and 4.2
    second = pair(10e-6, 39e-6, 30e-6, 132e-6)     # 3.9 and 4.4
    for runs in ({"a": first, "b": second}, {"b": second, "a": first}):
        speedup, entry = model_bench.acquisition_speedup(runs)
        assert speedup == pytest.approx(3.9) and entry == pytest.approx(4.2)


def test_speedup_needs_both_detectors_of_every_start():
    from naklock import model_bench

    run = model.PullIn(True, 20e-6, 50e-6, [])
    with pytest.raises(model_bench.BenchError):
        model_bench.acquisition_speedup({})
    with pytest.raises(model_bench.BenchError):
        model_bench.acquisition_speedup({"plus1": {"four_state": run}})
    with pytest.raises(model_bench.BenchError):
        model_bench.acquisition_speedup({"plus1": {"four_state": run, "two_state": run._replace(entry_s=0.0)}})


def test_band_search_from_the_low_start(nominal):
    # 562.5 MHz lies in band 7; the count turns down in band 9, whose count is the smaller
    band, fine = model.nearest_code(nominal, 562.5e6)
    search = model.band_search(nominal, band, fine)
    assert search.settled and search.band == 9
    assert [row[1] for row in search.trace] == [7, 8, 9]
    assert search.trace[0][2] > 0 and search.trace[-1][2] < 0
    assert search.time_s == pytest.approx(sum(320 * 4 / nominal.f_hz[b, fine] for b in (7, 8, 9)), rel=0.01)


def test_nearest_code(nominal):
    band, fine = model.nearest_code(nominal, nominal.f_hz[5, 17] * 1.0001)
    assert (band, fine) == (5, 17)


# BATHTUB

def test_jitter_density_is_normalised_and_centred():
    offsets, weight = model.jitter_density(0.02, 0.2)
    assert weight.sum() == pytest.approx(1.0)
    assert np.sum(offsets * weight) == pytest.approx(0.0, abs=1e-6)
    spread = np.sqrt(np.sum(offsets ** 2 * weight))
    # a sinusoid of 0.1 UI peak has 0.0707 UI rms
    assert spread == pytest.approx(np.hypot(0.02, 0.1 / np.sqrt(2)), rel=0.05)


def test_bathtub_of_one_tap_pulse():
    from scipy.stats import norm

    sigma = 0.02
    phase, ber = model.bathtub(ideal(), rj_ui_rms=sigma, sj_uipp=0.0)
    assert ber["d0"][np.argmin(np.abs(phase))] < 1e-15
    # Near the late edge an error needs the jitter to reach the next bit and the next bit to
    # differ. The jitter bins of 1/512 UI move the edge by up to half a bin, hence 25 %.
    late = np.argmin(np.abs(phase - 0.45))
    expected = norm.sf((0.5 - phase[late]) / sigma) * 64 / 127
    assert ber["d0"][late] == pytest.approx(expected, rel=0.25)
    early = np.argmin(np.abs(phase + 0.45))
    assert ber["d0"][early] == pytest.approx(norm.sf((0.5 + phase[early]) / sigma) * 64 / 127, rel=0.25)


def test_bathtub_offset_closes_one_sampler():
    offsets = {name: 0.0 for name in model.SAMPLERS}
    offsets["d180"] = 2 * AMPLITUDE
    phase, ber = model.bathtub(ideal(offsets=offsets), rj_ui_rms=0.02, sj_uipp=0.2)
    centre = np.argmin(np.abs(phase))
    assert ber["d0"][centre] < 1e-15
    assert ber["d180"][centre] == pytest.approx(64 / 127, rel=0.01)


# BAD INPUTS

def test_bad_parameters_fail(nominal):
    base = dict(nominal.__dict__)
    with pytest.raises(ModelError):
        Params(**{**base, "pulse_v": []})
    with pytest.raises(ModelError):
        Params(**{**base, "pulse_v": [0.1, np.nan, 0.2]})
    with pytest.raises(ModelError):
        Params(**{**base, "pulse_v": [0.0, 0.0]})
    with pytest.raises(ModelError):
        Params(**{**base, "f_hz": np.ones((8, 63)) * 6e8})
    with pytest.raises(ModelError):
        Params(**{**base, "f_hz": np.ones((8, 64)) * 6e8})
    with pytest.raises(ModelError):
        Params(**{**base, "f_hz": np.ones((16, 64)) * 6e8, "band_width": 5})
    with pytest.raises(ModelError):
        Params(**{**base, "offsets_v": {"d0": 0.0}})
    with pytest.raises(ModelError):
        Params(**{**base, "pulse_step_s": 0.0})
    with pytest.raises(ModelError):
        Params(**{**base, "prop_up_frac": 1.02})       # a step in fine LSBs, not a share of f
    with pytest.raises(ModelError):
        Params(**{**base, "offsets_v": {**nominal.offsets_v, "e90": "x"}})


def test_unknown_pattern_and_bad_jitter_fail(nominal):
    with pytest.raises(ModelError):
        LaneModel(nominal, pattern="prbs15")
    with pytest.raises(ModelError):
        LaneModel(nominal, rj_ui_rms=-0.01)
    with pytest.raises(ModelError):
        LaneModel(nominal, ppm=float("nan"))
    with pytest.raises(ModelError):
        model.pull_in(nominal, "three_state", 3, 32, 0.01)
    with pytest.raises(ModelError):
        LaneModel(nominal).word(3, 32, scan_sel=8)


# MODEL BENCH MEASUREMENTS

def test_phase_error_of_a_limit_cycle():
    from naklock import model_bench

    # Every code at the rate, proportional steps of 0.2 %: two words up then two down swing the
    # phase by 8 * 0.002 UI a word, a triangle of 0.016 UI peak about its mean. The up step is
    # a little shorter than the down step (1/1.002 against 1/0.998), so ten periods add a drift
    # of 0.0013 UI, half of which shows at the ends.
    params = ideal()
    up = [1, 1, 0, 0] * 10
    down = [0, 0, 1, 1] * 10
    peak = model_bench.phase_error_peak_ui(params, [0] * 40, [0] * 40, up, down)
    assert peak == pytest.approx(0.016 + 0.00064, rel=0.03)
    assert model_bench.phase_error_peak_ui(params, [0] * 40, [0] * 40, down, up) == pytest.approx(peak, rel=0.05)


def test_phase_error_grows_with_a_frequency_error():
    from naklock import model_bench

    # 0.1 % fast for 100 words slips 0.8 UI, 0.4 UI either side of the mean
    params = ideal(1.001)
    peak = model_bench.phase_error_peak_ui(params, [0] * 100, [0] * 100, [0] * 100, [0] * 100)
    assert peak == pytest.approx(0.4, rel=0.02)


def test_phase_error_rejects_bad_sequences():
    from naklock import model_bench

    with pytest.raises(model_bench.BenchError):
        model_bench.phase_error_peak_ui(ideal(), [0] * 5, [0] * 4, [0] * 5, [0] * 5)
    with pytest.raises(model_bench.BenchError):
        model_bench.phase_error_peak_ui(ideal(), [0], [0], [0], [0])
    with pytest.raises(ModelError):
        model_bench.phase_error_peak_ui(ideal(), [0, 16], [0, 0], [0, 0], [0, 0])


def test_phase_error_takes_the_worst_landing_in_either_order():
    from naklock import model_bench

    values = [0.031, 0.044, 0.029, 0.038, 0.035]
    for order in (values, values[::-1]):
        figures = model_bench.phase_error_figures(dict(zip(model_bench.LANDING_SHIFTS, order)))
        assert figures["phase_error_peak_ui"] == 0.044 and figures["phase_error_landings"] == 5
    assert figures["phase_error_shift_minus2000ppm_ui"] == 0.035
    assert figures["phase_error_shift_0ppm_ui"] == 0.029


def test_phase_error_without_five_landings_or_with_a_garbled_one_fails():
    from naklock import model_bench

    with pytest.raises(model_bench.BenchError):
        model_bench.phase_error_figures({0.0: 0.03, 0.001: 0.04})
    bad = dict(zip(model_bench.LANDING_SHIFTS, [0.03, float("nan"), 0.03, 0.03, 0.03]))
    with pytest.raises(model_bench.BenchError):
        model_bench.phase_error_figures(bad)


def test_landing_without_lock_gives_half_a_ui():
    from naklock import model_bench

    assert model_bench.landing_phase_error(ideal(), {"locked": False}) == 0.5
    assert model_bench.landing_phase_error(ideal(1.001), {
        "locked": True, "window_band": [0] * 100, "window_fine": [0] * 100,
        "window_prop_up": [0] * 100, "window_prop_dn": [0] * 100}) == pytest.approx(0.4, rel=0.02)


def test_landing_requests_shift_the_curve(nominal):
    from naklock import model_bench

    requests = model_bench.rtl_requests(nominal)
    landings = {request["name"]: request for request in requests if request["name"].startswith("landing_")}
    assert sorted(request["curve_shift"] for request in landings.values()) == [-0.002, -0.001, 0.001, 0.002]
    low = next(request for request in requests if request["name"] == "lock_low")
    for request in landings.values():
        assert (request["start_band"], request["start_fine"]) == (low["start_band"], low["start_fine"])
    moved = model_bench.shifted(nominal, 0.001)
    assert np.allclose(moved.f_hz, nominal.f_hz * 1.001) and model_bench.shifted(nominal, 0.0) is nominal


def test_lock_time_is_the_time_out_when_not_locked():
    from naklock import model_bench

    assert model_bench.lock_time_us({"locked": True, "lock_time_us": 21.5, "elapsed_us": 21.5}) == 21.5
    assert model_bench.lock_time_us({"locked": False, "lock_time_us": float("nan"), "elapsed_us": 123.0}) == 123.0


def test_start_codes_bracket_the_rate(nominal):
    from naklock import model_bench

    starts = model_bench.start_codes(nominal)
    low = nominal.f_hz[starts["low"]]
    high = nominal.f_hz[starts["high"]]
    assert low == pytest.approx(562.5e6, rel=0.002)
    assert high == pytest.approx(687.5e6, rel=0.002)


def test_missing_block_function_fails():
    import types

    from naklock import model_bench

    with pytest.raises(model_bench.BenchError):
        model_bench.block_function(types.ModuleType("naklock.nokit"), "curve")


def test_state_codes_follow_the_detector_helpers():
    # an edge in successive eighths of the DCO cycle gives s0 s1 = 10, 11, 01, 00, twice a cycle
    assert list(model.STATE_CODES) == [1, 3, 2, 0, 1, 3, 2, 0]


def test_anchor_puts_the_curve_through_the_measured_codes():
    from naklock import model_bench

    params = Params.nominal()
    measured = {(3, 28): params.f_hz[3, 28] * 1.001, (3, 29): params.f_hz[3, 29] * 1.003}
    anchored = model_bench.anchor_curve(params, measured)
    assert anchored.f_hz[3, 28] == measured[(3, 28)]
    assert anchored.f_hz[3, 29] == measured[(3, 29)]
    assert anchored.f_hz[3, 10] == pytest.approx(params.f_hz[3, 10] * 1.002, rel=1e-12)
    assert (anchored.f_hz[2] == params.f_hz[2]).all()
    assert "anchored" in anchored.provenance["f_hz"]


def test_anchor_refuses_a_curve_that_turns_back():
    from naklock import model_bench

    params = Params.nominal()
    measured = {(3, 28): params.f_hz[3, 29] * 1.01, (3, 29): params.f_hz[3, 29]}
    with pytest.raises(model_bench.BenchError, match="monotonic"):
        model_bench.anchor_curve(params, measured)


def test_anchoring_measures_landing_codes_in_the_upper_bands(monkeypatch):
    from naklock import dco, model_bench

    # Training lands in band 9, which needs band[3]; the deck runs 0.2 % above the curve
    params = Params.nominal()
    window = {"locked": True, "window_band": [9] * 4, "window_fine": [20, 21, 20, 21]}
    asked = []

    def measure_codes(env, codes, name):
        asked.append(list(codes))
        return [params.f_hz[band, fine] * 1.002 for band, fine, _, _ in codes]

    monkeypatch.setattr(model_bench, "train_once", lambda params, run_dir: window)
    monkeypatch.setattr(dco, "measure_codes", measure_codes)
    figures = {}
    anchored, result, measured = model_bench.anchored_params({}, params, "unused", figures)
    assert asked == [[(9, 20, 0, 0), (9, 21, 0, 0)]]
    assert sorted(measured) == [(9, 20), (9, 21)]
    assert anchored.f_hz[9, 20] == pytest.approx(params.f_hz[9, 20] * 1.002, rel=1e-12)
    assert anchored.f_hz[9, 40] == pytest.approx(params.f_hz[9, 40] * 1.002, rel=1e-12)
    assert (anchored.f_hz[8] == params.f_hz[8]).all()
    assert figures["curve_error_b9_f21_ppm"] == pytest.approx(-1996.0, abs=0.1)
    assert anchored.band_width == 4


def test_training_sweeps_the_narrow_reach(monkeypatch):
    from naklock import blocks, dco, model_bench

    nominal = Params.nominal()
    asked = []

    def curve(env, **options):
        asked.append(options)
        return {"f_hz": nominal.f_hz, "prop_up_frac": 0.002, "prop_dn_frac": 0.002, "cpu_s": 1.0,
                "estimated_bands": [0, 1, 15] if options else [0, 15]}

    monkeypatch.setattr(dco, "curve", curve)
    monkeypatch.setattr(blocks, "pulse_response", lambda env, figures: (nominal.pulse_v, nominal.pulse_step_s, 1e-10))
    monkeypatch.setattr(blocks, "sampler_offsets", lambda env, figures: {name: 0.0 for name in model.SAMPLERS})
    monkeypatch.setattr(blocks, "sampling_instant", lambda env, figures: 3e-11)
    env = {"corner": "typical"}
    full = model_bench.measured_params(env, {})
    figures = {}
    narrow = model_bench.measured_params(env, figures, reach=model_bench.TRAIN_REACH)
    assert asked == [{}, {"reach": model_bench.TRAIN_REACH, "whole": False}]
    assert figures["curve_estimated_bands"] == 3
    assert "bands [0, 15] estimated" in full.provenance["f_hz"]
    assert "bands [0, 1, 15] estimated" in narrow.provenance["f_hz"]

    # train(env) takes the narrow curve
    asked.clear()
    window = {"locked": True, "window_band": [8] * 4, "window_fine": [20, 21, 20, 21], "window_prop_up": [0] * 4,
              "window_prop_dn": [0] * 4, "window_fine_mean": 20.5, "window_frequency_hz": 625e6,
              "lock_time_us": 20.0, "elapsed_us": 20.0}
    monkeypatch.setattr(model_bench, "anchored_params", lambda env, params, run_dir, figures: (params, window, {}))
    result = model_bench.train({"corner": "typical", "dir": "unused"})
    assert asked == [{"reach": model_bench.TRAIN_REACH, "whole": False}]
    assert result["band"] == 8 and result["fine_mean"] == 20.5


def test_landing_codes_of_a_window():
    from naklock import model_bench

    result = {"window_band": [3, 3, 3], "window_fine": [29, 28, 29]}
    assert model_bench.landing_codes(result) == [(3, 28), (3, 29)]
    result = {"window_band": [3, 3], "window_fine": [40, 40]}
    assert model_bench.landing_codes(result) == [(3, 40), (3, 41)]
    with pytest.raises(model_bench.BenchError, match="bands"):
        model_bench.landing_codes({"window_band": [3, 4], "window_fine": [63, 0]})


def test_window_frequency_weights_each_code_by_its_time():
    from naklock import model_bench

    params = Params.nominal()
    f28, f29 = params.f_hz[3, 28], params.f_hz[3, 29]
    assert model_bench.window_frequency(params, 3, [28, 29]) == pytest.approx(2 / (1 / f28 + 1 / f29))
    assert model_bench.window_frequency(params, 3, [28, 28]) == pytest.approx(f28)


def test_lock_figures_take_the_longer_start_in_either_order():
    from naklock import model_bench

    fast = {"locked": True, "lock_time_us": 20.0, "elapsed_us": 20.0}
    slow = {"locked": False, "lock_time_us": float("nan"), "elapsed_us": 120.0}
    for low, high in ((fast, slow), (slow, fast)):
        figures = model_bench.lock_figures(low, high)
        assert figures["lock_time_us"] == 120.0
    assert model_bench.lock_figures(fast, slow)["locked_high"] == 0


def ber_result(errors, bits):
    return {"locked": True, "ber": {"lane_errors": errors, "model_errors": 0, "bits": bits, "rtl_errors": 0,
                                    "unlocked_cycles": 0}}


def test_ber_figures_add_errors_and_keep_the_shorter_run():
    from naklock import model_bench

    for runs in ({300.0: ber_result(2, 1_000_000), -300.0: ber_result(1, 999_992)},
                 {-300.0: ber_result(1, 999_992), 300.0: ber_result(2, 1_000_000)}):
        figures = model_bench.ber_figures(runs)
        assert figures["ber_errors"] == 3 and figures["ber_bits"] == 999_992
        assert figures["ber_errors_plus300"] == 2 and figures["ber_errors_minus300"] == 1


def test_ber_run_without_lock_counts_every_bit():
    from naklock import model_bench

    figures = model_bench.ber_figures({300.0: ber_result(0, 1_000_000), -300.0: {"locked": False}})
    assert figures["ber_errors"] == model_bench.BER_BITS
    with pytest.raises(model_bench.BenchError):
        model_bench.ber_figures({})


# ERROR COUNT

def test_bit_errors_without_alignment():
    lane = centred(ideal(), pattern="prbs31")
    run(lane, 100)
    assert lane.bit_errors(0, 800) == 0
    assert lane.bit_errors(400, 400) == 0


def test_bit_errors_count_a_stuck_sampler():
    offsets = {name: 0.0 for name in model.SAMPLERS}
    offsets["d0"] = 2 * AMPLITUDE
    lane = centred(ideal(offsets=offsets), pattern="prbs31")
    run(lane, 100)
    sent = lane.sent_bits[lane.history_bits:lane.history_bits + 800]
    assert lane.bit_errors(0, 800) == sum(sent[0::2])


def test_bit_errors_follow_a_slow_clock():
    # 0.5 % slow for 100 words: the 800 samples span 804 bits, so four bits are never sampled,
    # and each received bit is held against the bit that was on the line at its instant
    params = ideal(0.995)
    lane = LaneModel(params, start_phase_ui=params.instant_s / UI - 0.5 + 0.01, pattern="prbs31")
    run(lane, 100)
    assert len(set(lane.sampled)) == 800
    assert lane.sampled[-1] - lane.sampled[0] == 803
    assert lane.bit_errors(0, 800) == 0


def test_bit_errors_reject_bad_ranges():
    lane = centred(ideal())
    run(lane, 10)
    with pytest.raises(ModelError):
        lane.bit_errors(60, 40)
    with pytest.raises(ModelError):
        lane.bit_errors(0, 0)
    idle = LaneModel(ideal(), pattern="idle")
    run(idle, 10)
    with pytest.raises(ModelError):
        idle.bit_errors(0, 80)


# FAST PATHS

def sample_times(lane, code, scan_sel=0):
    period = 1 / lane.frequency_hz(*code)
    positions = model.SAMPLE_POSITIONS + model.SCAN_SLOTS * model.SCAN_POSITIONS[scan_sel]
    return lane.time_s + lane.params.instant_s + positions * period


def test_word_samples_match_evaluate(nominal):
    # the word reads the slicer input through its own path; evaluate() is the reference
    lane = LaneModel(nominal, ppm=300.0, sj_uipp=0.2, rj_ui_rms=0.02, seed=2)
    band, fine = model.nearest_code(nominal, F_TARGET)
    rng = np.random.default_rng(4)
    for count in range(1500):
        code = (band, fine + int(rng.integers(-2, 3)), int(rng.integers(0, 2)), 0)
        scan_sel = int(rng.integers(0, 8))
        times = sample_times(lane, code, scan_sel)
        lane.word(*code, scan_sel=scan_sel)
        word = lane.word(*code, scan_sel=scan_sel)
        if count % 50 == 0:
            tail_position = (times - lane.t_first) / lane.tail_spacing - lane.tail_dropped
            assert np.allclose(lane._samples(times, tail_position), lane.evaluate(times), rtol=0, atol=1e-12)
        decided = (lane.evaluate(times) > lane.thresholds).astype(int)
        assert model.unpack(word.data, 8) == decided[model.DATA_INDEX].tolist()
        assert model.unpack(word.scan, 4) == decided[16:].tolist()


def test_long_run_drops_old_bits(nominal):
    # every code at the rate and the D0 instants in the middle of the bits, so no bit is lost
    params = dataclasses.replace(nominal, f_hz=np.full(nominal.f_hz.shape, F_TARGET))
    crossing_s = LaneModel(params).step.crossing_s
    lane = LaneModel(params, pattern="prbs31", rj_ui_rms=0.02,
                     start_phase_ui=(params.instant_s - crossing_s) / UI - 0.5)
    band, fine = 3, 32
    first = lane.time_s + UI
    lane.evaluate([first])
    sizes = []
    for _ in range(12):
        for _ in range(1000):
            lane.word(band, fine)
        sizes.append((len(lane.tail), len(lane.transition_times)))
    # 12,000 words hold 96,000 bits, far more than the lane keeps
    assert max(size for size, _ in sizes) < 20 * model.TRIM_EVERY_UI * model.TAIL_POINTS_PER_UI // 8
    assert max(count for _, count in sizes) < 2 * model.TRIM_EVERY_UI
    assert len(lane.sent) >= 96000 and len(lane.received) == 96000
    with pytest.raises(ModelError, match="dropped"):
        lane.evaluate([first])
    assert lane.bit_errors(90000, 6000) == 0


def test_evaluate_keeps_its_values_across_a_trim(nominal):
    band, fine = model.nearest_code(nominal, F_TARGET)
    kept = LaneModel(nominal, rj_ui_rms=0.02, seed=5)
    trimmed = LaneModel(nominal, rj_ui_rms=0.02, seed=5)
    later = 40000 * UI + np.arange(50) * UI / 7
    reference = kept.evaluate(later)
    for _ in range(4000):
        trimmed.word(band, fine)
    assert trimmed.kept_from_s > 0
    assert np.allclose(trimmed.evaluate(later), reference, rtol=0, atol=1e-12)


def test_reordered_edges_fail(nominal):
    lane = LaneModel(nominal, rj_ui_rms=0.6)
    with pytest.raises(ModelError, match="edge"):
        lane.word(3, 32)


def test_growing_array_append_and_drop():
    array = model.GrowingArray()
    for start in range(0, 6000, 1000):
        view = array.append(np.arange(start, start + 1000, dtype=float))
    assert view.tolist() == list(range(6000))
    view = array.drop(1, 2499)
    assert view.tolist() == [0] + list(range(2500, 6000))


def test_grid_values_and_crossings_match_evaluate(nominal):
    lane = LaneModel(nominal, ppm=-300.0, sj_uipp=0.2, rj_ui_rms=0.02, seed=3)
    grid = 500 * UI + np.arange(4000) * model.GRID_S
    reference = lane.evaluate(grid)
    assert np.allclose(lane._grid_values(grid), reference, rtol=0, atol=1e-12)

    lane._extend(grid[-1])
    found = lane.crossings - nominal.la_delay_s
    found = found[(found > grid[0]) & (found < grid[-1])]
    changes = np.flatnonzero((reference[:-1] > 0) != (reference[1:] > 0))
    assert len(found) == len(changes) > 200
    resolution = model.GRID_S / 2 ** model.CROSSING_BISECTIONS
    before, after = lane.evaluate(found - resolution), lane.evaluate(found + resolution)
    assert ((before > 0) != (after > 0)).all()
