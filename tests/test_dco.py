import os
import sys

import numpy as np
import pytest

from naklock import accuracy, dco


VDD = 1.8


def square(f, t_stop=30e-9, step=5e-12, delay=0.0, edge=40e-12):
    """Trapezoid clock from 0 to VDD with linear edges of the given 0-100 % length."""
    t = np.arange(0.0, t_stop, step)
    phase = ((t - delay) * f) % 1.0
    ramp = edge * f
    v = np.clip(np.minimum(phase / ramp, (0.5 + ramp - phase) / ramp), 0.0, 1.0) * VDD
    v[t < delay] = 0.0
    return t, v


def linear_ends(low=450e6, ratio=1.08, fine_range=0.12):
    return {b: (low * ratio ** b, low * ratio ** b * (1 + fine_range)) for b in range(dco.BANDS)}


# CODES

def test_code_levels():
    levels = dco.Code(5, 33, prop_up=1).levels(VDD)
    assert [levels[f"band{k}"] for k in range(4)] == [VDD, 0.0, VDD, 0.0]
    assert [levels[f"fine{k}"] for k in range(6)] == [VDD, 0, 0, 0, 0, VDD]
    assert levels["prop_up"] == VDD and levels["prop_dn"] == 0


def test_code_levels_top_band_bit():
    levels = dco.Code(12, 0).levels(VDD)
    assert [levels[f"band{k}"] for k in range(4)] == [0.0, 0.0, VDD, VDD]


@pytest.mark.parametrize("band, fine, up, down", [(16, 0, 0, 0), (0, 64, 0, 0), (-1, 0, 0, 0),
                                                  (0, 0, 2, 0), (0, 0, 0, -1)])
def test_code_out_of_range(band, fine, up, down):
    with pytest.raises(dco.DcoError):
        dco.Code(band, fine, up, down)


# FREQUENCY

@pytest.mark.parametrize("f", [625e6, 312.5e6, 1.25e9])
def test_frequency_known(f):
    t, v = square(f, t_stop=dco.ENABLE_AT + dco.SETTLE + 14 / f)
    assert dco.frequency(t, v, VDD) == pytest.approx(f, rel=1e-4)


def test_frequency_ignores_startup():
    # a slow first cycle before the settling time must not bias the mean
    t, v = square(625e6, t_stop=40e-9)
    early = t < dco.ENABLE_AT + dco.SETTLE - 0.5e-9
    v[early] = square(200e6, t_stop=40e-9)[1][early]
    assert dco.frequency(t, v, VDD) == pytest.approx(625e6, rel=1e-4)


def test_frequency_too_few_cycles():
    t, v = square(625e6, t_stop=dco.ENABLE_AT + dco.SETTLE + 8 / 625e6)
    with pytest.raises(dco.TooFewEdges):
        dco.frequency(t, v, VDD)


def test_frequency_flat_wave():
    t = np.linspace(0, 30e-9, 3000)
    with pytest.raises(dco.TooFewEdges):
        dco.frequency(t, np.zeros_like(t), VDD)


# BAND OVERLAP

def test_overlap_known():
    ends = linear_ends()
    # pairs 1..5 reach into the window, and pair 1 overlaps least: 450 * 1.08 * (1.12 - 1.08) MHz
    assert dco.overlap_min_pct(ends) == pytest.approx(450e6 * 1.08 * 0.04 / 625e6 * 100)
    ends[0] = (ends[0][0], ends[1][0] - 30e6)  # pair 0 stays below 560 MHz, so its gap is ignored
    assert dco.overlap_min_pct(ends) == pytest.approx(450e6 * 1.08 * 0.04 / 625e6 * 100)


@pytest.mark.parametrize("worst", [1, 3])
def test_overlap_takes_least_in_either_order(worst):
    ends = linear_ends()
    low, high = ends[worst + 1]
    ends[worst + 1] = (ends[worst][1] + 5e6, high)  # a gap of 5 MHz
    assert dco.overlap_min_pct(ends) == pytest.approx(-5e6 / 625e6 * 100)


def test_overlap_skips_pairs_outside_window():
    ends = linear_ends()
    ends[6] = (ends[6][0], ends[6][0] * 1.001)  # band 6 and 7 lie above 690 MHz
    ends[7] = (ends[6][1] + 50e6, ends[6][1] + 60e6)
    assert dco.overlap_min_pct(ends) == pytest.approx(dco.overlap_min_pct(linear_ends()))


def test_overlap_with_skipped_bands():
    ends = linear_ends(low=300e6)
    # bands 0..4 run under 560 MHz (top of band 4: 300 * 1.08^4 * 1.12 = 457 MHz)
    full = dco.overlap_min_pct(ends)
    partial = {b: pair for b, pair in ends.items() if b == 0 or b >= 4}
    assert dco.overlap_min_pct(partial, skipped=[1, 2, 3]) == pytest.approx(full)
    assert full == pytest.approx(300e6 * 1.08 ** 6 * 0.04 / 625e6 * 100)


@pytest.mark.parametrize("skipped, dropped", [
    ([1, 2, 3, 4, 5, 6, 7], [1, 2, 3, 4, 5, 6, 7]),  # band 8 reaches 560 MHz, so band 7 may too
    ([1, 2, 3], [1, 2]),  # band 3 neither measured nor listed
    ([1, 2, 3], [1, 2, 3, 5]),
])
def test_overlap_skipped_garbled(skipped, dropped):
    ends = {b: pair for b, pair in linear_ends(low=300e6).items() if b not in dropped}
    with pytest.raises(dco.DcoError):
        dco.overlap_min_pct(ends, skipped=skipped)


def test_range_ends_skips_slow_bands(monkeypatch):
    calls = []
    slow = 0.7  # the corner runs 30 % under the typical band bottoms
    monkeypatch.setattr(dco, "short_measure", lambda session, code, floor: slow * dco.BAND_BOTTOM[0])

    def fake_ends(session, bands=None, first=None, cycles=None):
        assert cycles == dco.RANGE_CYCLES
        calls.append((None if bands is None else list(bands), first))
        run = range(dco.BANDS) if bands is None else bands
        return {b: (slow * dco.BAND_BOTTOM[b], slow * dco.BAND_BOTTOM[b] * 1.12) for b in run}, []

    monkeypatch.setattr(dco, "band_ends", fake_ends)
    ends, stopped, skipped = dco.range_ends(None)
    lowest = min(b for b in range(1, 16) if slow * dco.BAND_BOTTOM[b] * dco.TOP_SPAN_MAX >= 560e6)
    assert lowest > 2 and skipped == list(range(1, lowest - 1))
    assert calls == [([0] + list(range(lowest - 1, 16)), slow * dco.BAND_BOTTOM[0])]
    assert dco.range_figures(ends, skipped)[0]["overlap_min_pct"] > 0


def test_range_ends_runs_every_band_when_the_guess_is_wrong(monkeypatch):
    calls = []
    monkeypatch.setattr(dco, "short_measure", lambda session, code, floor: 0.7 * dco.BAND_BOTTOM[0])

    def fake_ends(session, bands=None, first=None, cycles=None):
        calls.append(None if bands is None else list(bands))
        run = range(dco.BANDS) if bands is None else bands
        # every band runs 20 % faster than band 0 implies, so the guard band reaches 560 MHz
        return {b: (1.2 * 0.7 * dco.BAND_BOTTOM[b], 1.2 * 0.7 * dco.BAND_BOTTOM[b] * 1.12) for b in run}, []

    monkeypatch.setattr(dco, "band_ends", fake_ends)
    ends, stopped, skipped = dco.range_ends(None)
    assert calls[-1] is None and len(calls) == 2 and skipped == [] and sorted(ends) == list(range(16))


def test_overlap_no_pair_in_window():
    ends = linear_ends(low=800e6)
    with pytest.raises(dco.DcoError):
        dco.overlap_min_pct(ends)


@pytest.mark.parametrize("ends", [
    {b: (1e6, 2e6) for b in range(7)},
    {**linear_ends(), 4: (float("nan"), 5e8)},
    {**linear_ends(), 2: (5e8,)},
    {**linear_ends(), 0: (-1.0, 5e8)},
])
def test_overlap_garbled(ends):
    with pytest.raises(dco.DcoError):
        dco.overlap_min_pct(ends)


# CODE SEARCH

def test_choose_band_nearest_middle():
    ends = linear_ends()
    assert ends[3][0] <= 625e6 <= ends[3][1] and ends[4][0] <= 625e6 <= ends[4][1]
    centre3 = np.sqrt(ends[3][0] * ends[3][1])
    centre4 = np.sqrt(ends[4][0] * ends[4][1])
    best = 3 if abs(np.log(625e6 / centre3)) < abs(np.log(625e6 / centre4)) else 4
    assert dco.choose_band(ends, 625e6) == best
    assert dco.choose_band(ends, 100e6) == 0
    assert dco.choose_band(ends, 5e9) == 15


def fine_model(ends, bias=1.0):
    def model(band, fine, floor, rough):
        low, high = ends[band]
        f = low + (high - low) * fine / 63
        return f * bias if rough else f
    return model


@pytest.mark.parametrize("target", [625e6, 560e6, 690e6, 700e6])
@pytest.mark.parametrize("bias", [1.0, 0.9985, 1.0015])
def test_search_code_known(target, bias):
    ends = linear_ends(fine_range=0.126)
    calls = []
    model = fine_model(ends, bias)

    def measure_fine(band, fine, floor, rough):
        calls.append((band, fine, rough))
        return model(band, fine, floor, rough)

    # these ends put 625 MHz in band 3 or 4, so the search starts there, as it does on the DCO
    band, fine, seen = dco.search_code(target, measure_fine, start_band=3)
    # the band is chosen on the rough ends, as a full sweep of them would choose it
    rough = {b: (low * bias, high * bias) for b, (low, high) in ends.items()}
    assert band == dco.choose_band(rough, target)
    low, high = ends[band]
    assert fine == round((target - low) / (high - low) * 63)
    assert sorted(seen) == [fine - 1, fine, fine + 1]
    assert all(seen[code] == model(band, code, 0, False) for code in seen)
    # each end and each accurate code is run once, and few runs are made
    assert len(calls) == len(set(calls))
    assert sum(not rough for _, _, rough in calls) <= 4
    assert sum(rough for _, _, rough in calls) <= 6


@pytest.mark.parametrize("target, fine", [(400e6, 0), (2e9, 63)])
def test_search_code_outside_range(target, fine):
    ends = linear_ends(fine_range=0.126)
    band, found, seen = dco.search_code(target, fine_model(ends))
    assert (band, found) == ((0, 0) if fine == 0 else (15, 63))
    assert sorted(seen) == ([0, 1] if fine == 0 else [62, 63])


def test_search_code_falling_curve():
    with pytest.raises(dco.DcoError, match="not rising"):
        dco.search_code(600e6, lambda band, fine, floor, rough: 600e6 - fine * 1e6)


def test_search_code_floors_are_lower_bounds():
    ends = linear_ends(fine_range=0.126)
    model = fine_model(ends)

    def measure_fine(band, fine, floor, rough):
        f = model(band, fine, floor, rough)
        assert floor <= f
        return f

    for target in (500e6, 625e6, 760e6):
        dco.search_code(target, measure_fine)


@pytest.mark.parametrize("ends, target, expected", [
    ({3: (580e6, 660e6)}, 625e6, None),
    ({3: (580e6, 660e6)}, 655e6, 4),
    ({3: (580e6, 660e6)}, 583e6, 2),
    ({3: (655e6, 755e6)}, 625e6, 1),
    ({3: (580e6, 660e6)}, 900e6, 9),
    ({1: (570e6, 658e6), 3: (655e6, 755e6)}, 662e6, 2),
    ({2: (611e6, 640e6), 3: (650e6, 755e6)}, 645e6, None),
])
def test_next_band(ends, target, expected):
    assert dco.next_band(ends, target) == expected


# CLOCK PHASES

def test_spacing_error_known():
    period = 1.6e-9
    base = np.arange(10) * period + 3e-9
    rises = [base + k * period / 8 for k in range(8)]
    assert dco.spacing_error(rises) == pytest.approx(0.0, abs=1e-15)
    rises[5] = rises[5] + 12e-12
    rises[2] = rises[2] - 7e-12
    assert dco.spacing_error(rises) == pytest.approx(12e-12, rel=1e-6)
    rises[2] = rises[2] - 13e-12  # now 20 ps early, the worst
    assert dco.spacing_error(rises) == pytest.approx(20e-12, rel=1e-6)


def test_spacing_error_swapped_phases():
    period = 1.6e-9
    base = np.arange(10) * period + 3e-9
    rises = [base + k * period / 8 for k in range(8)]
    rises[1], rises[3] = rises[3], rises[1]
    assert dco.spacing_error(rises) == pytest.approx(period / 4, rel=1e-6)


def test_spacing_error_garbled():
    with pytest.raises(dco.DcoError):
        dco.spacing_error([np.arange(5) * 1e-9] * 7)
    with pytest.raises(dco.DcoError):
        dco.spacing_error([np.array([1e-9])] * 8)


def test_phase_figures_known():
    f = 625e6
    edge = 60e-12  # 0-100 %, so 36 ps from 20 to 80 %
    t = None
    waves = {}
    for k in range(8):
        t, waves[f"v(ck{k})"] = square(f, t_stop=12e-9, step=1e-12, delay=k / (8 * f), edge=edge)
    worst_edge, spacing = dco.phase_figures(t, waves, VDD)
    assert worst_edge == pytest.approx(0.6 * edge, rel=0.02)
    assert spacing == pytest.approx(0.0, abs=2e-12)



# JITTER AND WINDOWS

def test_jitter_known():
    period = 1.6e-9
    wobble = np.array([0, 1, -1, 1, -1, 1, -1, 1, -1, 0]) * 1e-12  # edge offsets
    rises = np.arange(10) * period + wobble
    period_rms, cycle_rms = dco.jitter(rises)
    periods = np.diff(rises)
    assert period_rms == pytest.approx(np.std(periods))
    assert period_rms == pytest.approx(np.sqrt((2 * 1e-12 ** 2 + 7 * 4e-24) / 9
                                               - (np.mean(periods) - period) ** 2), rel=1e-6)
    # alternate periods of +2 and -2 ps step by 4 ps, so the cycle-to-cycle figure is 4/sqrt(2) ps
    assert cycle_rms == pytest.approx(np.sqrt(np.mean(np.diff(periods) ** 2) / 2))
    assert 2.5e-12 < cycle_rms < 2.9e-12


def test_jitter_clean_clock():
    assert dco.jitter(np.arange(12) * 1.6e-9) == pytest.approx((0.0, 0.0), abs=1e-18)


def test_jitter_scales_with_error():
    rng = np.random.default_rng(3)
    base = np.arange(200) * 1.6e-9
    small = dco.jitter(base + rng.normal(0, 1e-12, 200))
    large = dco.jitter(base + rng.normal(0, 2e-12, 200))
    assert large[0] / small[0] == pytest.approx(2, rel=0.25)


@pytest.mark.parametrize("rises", [[], [1e-9, 2e-9, 3e-9], [1e-9, 2e-9, 2e-9, 3e-9, 4e-9],
                                   [1e-9, float("nan"), 3e-9, 4e-9, 5e-9], [[1e-9, 2e-9]] * 3])
def test_jitter_garbled(rises):
    with pytest.raises(dco.DcoError):
        dco.jitter(rises)


def test_window_periods_known():
    # 1.6 ns for the first 20 ns, then 1.5 ns
    first = np.arange(0, 20e-9, 1.6e-9)
    rises = np.concatenate([first, first[-1] + np.arange(1, 20) * 1.5e-9])
    means = dco.window_periods(rises, 10e-9, 0.0)
    assert means[0] == pytest.approx(1.6e-9)
    assert means[-1] == pytest.approx(1.5e-9)
    assert len(means) == int((rises[-1] - 0.0) // 10e-9)


@pytest.mark.parametrize("rises, window", [([0, 1e-9, 2e-9], 10e-9), (np.arange(50) * 1e-9, 0.0),
                                           ([0, 2e-9, 1e-9, 3e-9], 1e-9), (np.arange(3) * 10e-9, 10e-9)])
def test_window_periods_garbled(rises, window):
    with pytest.raises(dco.DcoError):
        dco.window_periods(rises, window, 0.0)


# MODEL CURVE

def bowed(band, fine):
    """A fine curve that bows like the DAC's: f grows more slowly than the control current."""
    return 480e6 * 1.07 ** band * ((150 + fine) / 150) ** 0.6


def test_fill_curve_keeps_measured_and_bows():
    fines = (0, 31, 63)
    measured = {(b, f): bowed(b, f) for b in range(dco.BANDS) for f in fines}
    curve = dco.fill_curve(measured)
    assert curve.shape == (16, 64)
    for (b, f), value in measured.items():
        assert curve[b, f] == value
    assert (np.diff(curve, axis=1) > 0).all()
    # at a code between the measured ones the curve follows the bow, not the straight line
    truth = bowed(3, 16)
    straight = bowed(3, 0) + (bowed(3, 31) - bowed(3, 0)) * 16 / 31
    assert abs(curve[3, 16] / truth - 1) < 1e-6
    assert abs(straight / truth - 1) > 1e-3


def test_fill_curve_other_bow():
    # a bow that is no power law: the fill still lands far closer than the straight line
    def other(fine):
        return 600e6 * (1 + 0.14 * fine / 63 - 0.02 * (fine / 63) ** 2)

    measured = {(b, f): other(f) * 1.07 ** b for b in range(dco.BANDS) for f in (0, 31, 63)}
    curve = dco.fill_curve(measured)
    for fine in (10, 16, 45, 55):
        truth = other(fine) * 1.07 ** 2
        error = abs(curve[2, fine] / truth - 1)
        low, high = (0, 31) if fine < 31 else (31, 63)
        straight = other(low) + (other(high) - other(low)) * (fine - low) / (high - low)
        assert error < 3e-4 and error < abs(straight * 1.07 ** 2 / truth - 1)


def test_power_fit_known():
    fines = np.array([0.0, 31.0, 63.0])
    b, c = dco.power_fit(fines, np.log(7e8 * (220 + fines) ** 0.7))
    assert (b, c) == (pytest.approx(220, rel=1e-6), pytest.approx(0.7, rel=1e-6))
    # a straight or upward-bent log curve has no such fit
    assert dco.power_fit(fines, 1e-3 * fines) is None
    assert dco.power_fit(fines, 1e-5 * fines ** 2) is None


def test_fill_curve_borrows_bow():
    measured = {(b, f): bowed(b, f) for b in range(dco.BANDS) for f in (0, 63)}
    measured.update({(b, 32): bowed(b, 32) for b in (2, 3, 4)})
    curve = dco.fill_curve(measured)
    # bowed() has one shape in every band, so a borrowed bow lands on it
    assert curve[15, 16] == pytest.approx(bowed(15, 16), rel=1e-6)
    assert curve[0, 45] == pytest.approx(bowed(0, 45), rel=1e-6)
    assert (np.diff(curve, axis=1) > 0).all()


def test_fill_curve_ends_only_is_monotonic():
    measured = {(b, f): bowed(b, f) for b in range(dco.BANDS) for f in (0, 63)}
    curve = dco.fill_curve(measured)
    assert (np.diff(curve, axis=1) > 0).all()
    assert curve[5, 0] == bowed(5, 0) and curve[5, 63] == bowed(5, 63)


@pytest.mark.parametrize("change", ["missing_end", "missing_band", "falling", "nan", "negative"])
def test_fill_curve_garbled(change):
    measured = {(b, f): bowed(b, f) for b in range(dco.BANDS) for f in (0, 31, 63)}
    if change == "missing_end":
        del measured[(2, 63)]
    elif change == "missing_band":
        for f in (0, 31, 63):
            del measured[(6, f)]
    elif change == "falling":
        measured[(4, 31)] = measured[(4, 63)] * 1.001
    elif change == "nan":
        measured[(1, 31)] = float("nan")
    else:
        measured[(0, 0)] = -1.0
    with pytest.raises(dco.DcoError):
        dco.fill_curve(measured)


class CurveSession:
    """Stands in for an ngspice session."""

    def __init__(self, process=None):
        self.runs, self.vdd = [], VDD
        if process is not None:
            self.process = process

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


class OwnProcess:
    pid = os.getpid()


def curve_fakes(monkeypatch, session, bias):
    """Sweeps and short runs that read bias fast on bowed(), full runs that read it exactly."""
    monkeypatch.setattr(dco, "open_session", lambda *args, **kwargs: session)

    def fake_sweep(session, bands, fine, floors, cycles=dco.SWEEP_CYCLES, spare=1.5):
        session.runs.append(("sweep", fine, tuple(bands), tuple(floors), cycles, spare))
        return {b: bowed(b, fine) * bias for b in bands}

    def fake_measure(session, code, floor, cycles=dco.CYCLES, settle=dco.SETTLE):
        session.runs.append(("full" if settle == dco.SETTLE else "short", code.key(), floor))
        truth = bowed(code.band, code.fine) * (1 + 0.002 * code.prop_up - 0.002 * code.prop_dn)
        return truth * (bias if settle == dco.SHORT_SETTLE else 1.0)

    monkeypatch.setattr(dco, "sweep", fake_sweep)
    monkeypatch.setattr(dco, "measure_code", fake_measure)


def test_curve_scales_and_checks(monkeypatch, tmp_path):
    bias = 1.0004
    session = CurveSession()
    curve_fakes(monkeypatch, session, bias)
    env = {"vdd": VDD, "dir": tmp_path, "header": "h", "netlist": "n"}
    result = dco.curve(env, check=dco.CURVE_CHECK)
    assert result["settle_scale"] == pytest.approx(1 / bias, rel=1e-12)
    band, fine = dco.CENTRE
    assert result["f_hz"][band, fine] == pytest.approx(bowed(band, fine), rel=1e-9)
    assert result["f_hz"][6, 0] == pytest.approx(bowed(6, 0), rel=1e-9)
    assert result["f_hz"][4, 63] == pytest.approx(bowed(4, 63), rel=1e-9)
    assert abs(result["check"]["error_ppm"]) < 20
    lsb = (bowed(band, fine + 1) - bowed(band, fine - 1)) / 2
    assert result["prop_up_frac"] == pytest.approx(0.002, rel=1e-3)
    assert result["prop_dn_frac"] == pytest.approx(0.002, rel=1e-3)
    assert result["prop_up_lsb"] == pytest.approx(0.002 * bowed(band, fine) / lsb, rel=1e-3)
    assert result["prop_dn_lsb"] == pytest.approx(0.002 * bowed(band, fine) / lsb, rel=1e-3)
    assert ("full", (*dco.CURVE_CHECK, 0, 0), pytest.approx(dco.ESTIMATE_MARGIN * bowed(10, 16))) in session.runs
    assert result["cpu_s"] is None
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "curve_bands", "curve_check", "curve_full", "curve_prop"]
    full = [run for run in session.runs if run[0] == "full" and run[1] == (band, fine, 0, 0)]
    assert len(full) == 1 and full[0][2] == pytest.approx(dco.CURVE_FLOOR * dco.CURVE_BOW * dco.CURVE_BOTTOM[band])
    shorts = [run for run in session.runs if run[0] == "short"]
    assert [run[1] for run in shorts] == [(band, fine, 0, 0), (band, fine, 1, 0), (band, fine, 0, 1)]
    assert [run[2] for run in shorts] == [pytest.approx(dco.ESTIMATE_MARGIN * bowed(band, fine))] * 3
    session.runs.clear()
    assert "check" not in dco.curve(env)
    assert all(run[1][:2] != dco.CURVE_CHECK for run in session.runs if run[0] == "full")


def test_curve_sweeps_the_reached_bands(monkeypatch, tmp_path):
    # bowed() runs 480 MHz x 1.07 per band at fine 0, so band 8 starts above 812.5 MHz and
    # only the centre band keeps 8 to 10 in the run
    session = CurveSession()
    curve_fakes(monkeypatch, session, 1.0)
    env = {"vdd": VDD, "dir": tmp_path, "header": "h", "netlist": "n"}
    result = dco.curve(env)
    sweeps = {run[1]: run for run in session.runs if run[0] == "sweep"}
    assert sorted(sweeps) == [0, 63]
    predicted = dco.predicted_bottoms(bowed(*dco.CENTRE))
    assert dco.predicted_bottoms(dco.CURVE_BOW * dco.CURVE_BOTTOM[10])[4] == pytest.approx(dco.CURVE_BOTTOM[4])
    assert sweeps[0][2] == tuple(range(3, 11))
    assert sweeps[0][3] == pytest.approx([dco.CURVE_MARGIN * predicted[b] for b in range(3, 11)])
    assert sweeps[63][2] == tuple(range(3, 11))
    assert sweeps[63][3] == pytest.approx([dco.CURVE_HIGH * bowed(b, 0) for b in range(3, 11)])
    assert {run[4:] for run in sweeps.values()} == {(dco.CURVE_CYCLES, dco.CURVE_SPARE)}
    assert result["estimated_bands"] == [0, 1, 2, 11, 12, 13, 14, 15]
    assert sorted({b for b, _ in result["measured"]}) == list(range(3, 11))
    f_hz = result["f_hz"]
    ratio = dco.CURVE_BOTTOM
    assert f_hz[12] == pytest.approx(f_hz[10] * ratio[12] / ratio[10], rel=1e-12)
    assert f_hz[0] == pytest.approx(f_hz[3] * ratio[0] / ratio[3], rel=1e-12)
    assert (np.diff(f_hz, axis=1) > 0).all() and (np.diff(f_hz, axis=0) > 0).all()
    # the measured bands keep the bow that the centre band shows
    assert f_hz[5, 40] == pytest.approx(bowed(5, 40), rel=2e-4)


def test_curve_cpu_from_the_sessions(monkeypatch, tmp_path):
    session = CurveSession(OwnProcess())
    curve_fakes(monkeypatch, session, 1.0)
    env = {"vdd": VDD, "dir": tmp_path, "header": "h", "netlist": "n"}
    used = dco.session_cpu(session)
    result = dco.curve(env)
    # three sessions, each reading this process's own CPU time
    assert 3 * used <= result["cpu_s"] <= 3 * dco.session_cpu(session)


def test_curve_incomplete(monkeypatch, tmp_path):
    curve_fakes(monkeypatch, CurveSession(), 1.0)
    monkeypatch.setattr(dco, "sweep", lambda session, bands, fine, floors, cycles=3, spare=1.5:
                        {b: None if b == 5 else bowed(b, fine) for b in bands})

    def measure(session, code, floor, cycles=dco.CYCLES, settle=dco.SETTLE):
        if code.band == 5:
            raise dco.TooFewEdges("no edges")
        return bowed(code.band, code.fine)

    monkeypatch.setattr(dco, "measure_code", measure)
    env = {"vdd": VDD, "dir": tmp_path, "header": "h", "netlist": "n"}
    with pytest.raises(dco.DcoError, match="band 5 did not oscillate"):
        dco.curve(env)

    def silent(*args, **kwargs):
        raise dco.TooFewEdges("no edges")

    monkeypatch.setattr(dco, "measure_code", silent)
    with pytest.raises(dco.DcoError, match="centre code did not oscillate"):
        dco.curve(env)


@pytest.mark.parametrize("bottoms, guard, expected", [
    ([300e6 + 50e6 * b for b in range(16)], 1.0, list(range(3, 11))),
    ([300e6 + 50e6 * b for b in range(16)], 1.05, list(range(3, 12))),
    ([200e6 + 30e6 * b for b in range(16)], 1.0, list(range(5, 14))),
    ([650e6 + 50e6 * (b - 3) for b in range(16)], 1.0, list(range(3, 11))),
    ([900e6 + 50e6 * b for b in range(16)], 1.0, [10]),
])
def test_curve_bands_known(bottoms, guard, expected):
    assert dco.curve_bands(bottoms, guard=guard) == expected


def test_curve_bands_limits():
    bottoms = [200e6 + 30e6 * b for b in range(16)]
    assert dco.curve_bands(bottoms, limits=(6, 9)) == [6, 7, 8, 9, 10]
    assert dco.curve_bands(bottoms, band=4, limits=(6, 9)) == [4, 5, 6, 7, 8, 9]


def test_fill_curve_estimates_missing_bands():
    measured = {(b, f): bowed(b, f) for b in range(4, 9) for f in (0, 63)}
    measured[(6, 32)] = bowed(6, 32)
    bottoms = [400e6 * 1.05 ** b for b in range(16)]
    curve = dco.fill_curve(measured, bottoms=bottoms)
    assert curve[2] == pytest.approx(curve[4] * 1.05 ** -2, rel=1e-12)
    assert curve[15] == pytest.approx(curve[8] * 1.05 ** 7, rel=1e-12)
    assert curve[5, 63] == bowed(5, 63)
    assert (np.diff(curve, axis=0) > 0).all() and (np.diff(curve, axis=1) > 0).all()
    with pytest.raises(dco.DcoError, match="band 7"):
        dco.fill_curve({key: f for key, f in measured.items() if key != (7, 63)}, bottoms=bottoms)


@pytest.mark.parametrize("bottoms", [[400e6] * 16, [400e6 * 1.05 ** b for b in range(15)],
                                     [400e6 * 1.05 ** (15 - b) for b in range(16)]])
def test_fill_curve_garbled_bottoms(bottoms):
    measured = {(b, f): bowed(b, f) for b in range(4, 9) for f in (0, 63)}
    with pytest.raises(dco.DcoError, match="bottoms"):
        dco.fill_curve(measured, bottoms=bottoms)


def test_measure_codes_order(monkeypatch, tmp_path):
    session = CurveSession()
    monkeypatch.setattr(dco, "open_session", lambda *args, **kwargs: session)
    monkeypatch.setattr(dco, "measure_code", lambda session, code, floor, **kw: bowed(code.band, code.fine))
    env = {"vdd": VDD, "dir": tmp_path, "header": "h", "netlist": "n"}
    assert dco.measure_codes(env, [(3, 40, 0, 0), (2, 5, 0, 0)]) == [bowed(3, 40), bowed(2, 5)]
    with pytest.raises(dco.DcoError):
        dco.measure_codes(env, [(3, 64, 0, 0)])


# RANGE FIGURES

def test_range_figures_full():
    ends = linear_ends()
    figures, notes = dco.range_figures(ends)
    assert figures["fmin_mhz"] == pytest.approx(450)
    assert figures["fmax_margin_mhz"] == pytest.approx(ends[15][1] / 1e6 - 690)
    assert figures["overlap_min_pct"] == pytest.approx(dco.overlap_min_pct(ends))
    assert not notes


def test_range_figures_miss_is_a_figure():
    # every band above the window, as at ff hot: the range figures still print
    ends = linear_ends(low=723e6)
    figures, notes = dco.range_figures(ends)
    assert figures["fmin_mhz"] == pytest.approx(723)
    assert figures["fmin_margin_mhz"] == pytest.approx(560 - 723)
    assert "overlap_min_pct" not in figures and "overlap_min_pct" in notes[0]


def test_range_figures_missing_band():
    ends = linear_ends()
    del ends[15]
    figures, notes = dco.range_figures(ends)
    assert "fmax_mhz" not in figures and "overlap_min_pct" not in figures and notes
    assert figures["fmin_mhz"] == pytest.approx(450)


def test_band_limits_known():
    # bottoms 300 MHz * 1.07^b and tops 13 % higher: band 9 starts at 552 MHz and band 10 at
    # 590 MHz, and the top of band 15 is 935 MHz
    ends = {b: (300e6 * 1.07 ** b, 300e6 * 1.07 ** b * 1.13) for b in range(16)}
    figures, notes = dco.band_limits(ends)
    assert figures == {"band_low_reach": 9, "band_ceiling": 15} and not notes
    # from 600 MHz the top of band 9 is 1,247 MHz and that of band 10 is 1,334 MHz
    fast = {b: (600e6 * 1.07 ** b, 600e6 * 1.07 ** b * 1.13) for b in range(16)}
    figures, notes = dco.band_limits(fast)
    assert figures == {"band_ceiling": 9} and "band_low_reach" in notes[0]


def test_band_limits_at_the_limits():
    # a top exactly at the ceiling is out, a bottom exactly at 560 MHz is in
    ends = {b: (450e6 * 1.07 ** b, 450e6 * 1.07 ** b * 1.13) for b in range(16)}
    ends[3] = (560e6, ends[3][1])
    ends[4] = (560.01e6, ends[4][1])
    ends[13] = (ends[13][0], 1.2499e9)
    ends[14] = (ends[14][0], 1.25e9)
    figures, _ = dco.band_limits(ends)
    assert figures == {"band_low_reach": 3, "band_ceiling": 13}


def test_band_limits_skipped_bands():
    ends = {b: (300e6 * 1.07 ** b, 300e6 * 1.07 ** b * 1.13) for b in range(16)}
    for b in (1, 2, 3, 4):  # skipped slow bands change nothing
        del ends[b]
    figures, notes = dco.band_limits(ends)
    assert figures == {"band_low_reach": 9, "band_ceiling": 15}
    with pytest.raises(dco.DcoError):
        dco.band_limits({0: (5e8, float("nan"))})


# NETLIST AND DECK

def test_bias_cell_detection(tmp_path):
    with_bias = tmp_path / "with.spice"
    with_bias.write_text(".subckt dco a b\n.ends\n.SUBCKT bias ibn_ctle ibn_la ibn_dco ibn_scan vdd vss\n.ends\n")
    without = tmp_path / "without.spice"
    without.write_text(".subckt dco a b\n.ends\n* .subckt bias is not here\n.subckt bias_other x\n.ends\n")
    assert dco.has_bias_cell(with_bias)
    assert not dco.has_bias_cell(without)
    with pytest.raises(OSError):
        dco.has_bias_cell(tmp_path / "missing.spice")


def test_deck_lumped_loads():
    text = dco.dco_deck("/h.spice", "/n.spice", VDD, "t", True)
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert text.count(" clock_buffer") == 8 and "Xbias" in text and "tran" not in text
    assert dco.spice.OPTIONS in text and "bypass=1" not in text
    for k in range(8):
        assert f"Cw_ck{k} ck{k} 0 30f" in text
        assert f"Cload{k} ck{k} 0 {dco.PIN_LOAD[k] * 1e15:.4g}f" in text
    # the pins of ck0 and ck4 carry four demuxes each, the odd phases only the two muxes
    assert dco.PIN_LOAD[0] > 3 * dco.PIN_LOAD[5] and dco.PIN_LOAD[4] > 3 * dco.PIN_LOAD[7]


def test_deck_cell_loads():
    text = dco.dco_deck("/h.spice", "/n.spice", VDD, "t", True, loads="cells")
    for k in range(8):
        assert f"Vsense{k} ck{k} ckl{k} 0" in text
    fast = {"ckl0": 0, "ckl4": 0}
    for line in text.splitlines():
        if line.startswith("Xdm_"):
            fast[line.split()[2]] += 1
    assert fast == {"ckl0": 4, "ckl4": 4}
    assert text.count(" sampler") == 4 and text.count(" det_flop") == 4
    assert text.count(" phase_mux") == 2 and "Xdiv ckl2 " in text
    with pytest.raises(dco.DcoError):
        dco.dco_deck("/h.spice", "/n.spice", VDD, "t", True, loads="ideal")


def test_code_commands():
    lines = dco.code_commands(dco.Code(14, 1, prop_dn=1), VDD)
    assert "alter @vband1[pwl] = [ 0 1.8000 ]" in lines and "alter @vband0[pwl] = [ 0 0.0000 ]" in lines
    assert "alter @vband3[pwl] = [ 0 1.8000 ]" in lines
    assert "alter @vprop_dn[pwl] = [ 0 1.8000 ]" in lines and "alter @vfine0[pwl] = [ 0 1.8000 ]" in lines
    assert "alter @vfine1[pwl] = [ 0 0.0000 ]" in lines and len(lines) == 12


class FakeSession:
    def __init__(self, run_dir, files):
        self.run_dir, self.files, self.vdd, self.stops, self.sent = run_dir, list(files), VDD, [], []

    def send(self, commands):
        self.sent.append(commands)

    def transient(self, t_stop, probes, step=dco.STEP, **kwargs):
        self.stops.append(t_stop)
        path = self.run_dir / f"fake_{len(self.stops)}.txt"
        if self.files:
            path.write_text(self.files.pop(0))
        try:
            return dco.wave.read_wrdata(path, list(probes), t_stop=t_stop * (1 - 1e-6))
        except dco.wave.MeasureError as error:
            raise dco.spice.SpiceError(str(error)) from error


def wrdata_text(f, t_stop):
    t, v = square(f, t_stop=t_stop, step=10e-12)
    return "time v(ck0)\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, v)) + "\n"


def test_measure_code_reads_output(tmp_path):
    t_stop = dco.run_stop(550e6)
    session = FakeSession(tmp_path, [wrdata_text(600e6, t_stop + 1e-10)])
    assert dco.measure_code(session, dco.Code(3, 32), 550e6) == pytest.approx(600e6, rel=1e-3)
    assert session.stops == [pytest.approx(t_stop)]
    assert "alter @vfine5[pwl] = [ 0 1.8000 ]" in session.sent[0]


def test_measure_code_short_settle(tmp_path):
    t_stop = dco.run_stop(550e6, dco.SHORT_CYCLES, dco.SHORT_SETTLE)
    assert t_stop < dco.run_stop(550e6)
    session = FakeSession(tmp_path, [wrdata_text(600e6, t_stop + 1e-10)])
    assert dco.short_measure(session, dco.Code(3, 32), 550e6) == pytest.approx(600e6, rel=1e-3)
    assert session.stops == [pytest.approx(t_stop)]


def test_measure_code_runs_slow_code_again(tmp_path):
    t_stop = dco.run_stop(600e6)
    slow = dco.run_stop(dco.F_FLOOR)
    session = FakeSession(tmp_path, [wrdata_text(400e6, t_stop + 1e-10), wrdata_text(400e6, slow + 1e-10)])
    assert dco.measure_code(session, dco.Code(3, 32), 600e6) == pytest.approx(400e6, rel=1e-3)
    assert session.stops == [pytest.approx(t_stop), pytest.approx(slow)]


@pytest.mark.parametrize("content", ["", "time v(ck0)\n", "time v(ck1)\n0 0\n1e-9 1\n",
                                     "time v(ck0)\n0 0\n1e-9 abc\n"])
def test_measure_code_garbled_output(tmp_path, content):
    with pytest.raises(dco.DcoError):
        dco.measure_code(FakeSession(tmp_path, [content]), dco.Code(3, 32), 600e6)


def test_measure_code_missing_output(tmp_path):
    with pytest.raises(dco.DcoError):
        dco.measure_code(FakeSession(tmp_path, []), dco.Code(3, 32), 600e6)


def test_measure_code_stopped_ring(tmp_path):
    t = np.arange(0, 80e-9, 10e-12)
    flat = "time v(ck0)\n" + "\n".join(f"{a:.6e} 0" for a in t) + "\n"
    with pytest.raises(dco.TooFewEdges, match="rising edges"):
        dco.measure_code(FakeSession(tmp_path, [flat, flat]), dco.Code(3, 32), 600e6)


def test_band_ends_from_sweeps(monkeypatch):
    ends = linear_ends(fine_range=0.126)
    calls = []

    def fake_sweep(session, bands, fine, floors, cycles=dco.SWEEP_CYCLES):
        calls.append((fine, list(bands), list(floors)))
        # band 5 falls short at fine 0, band 1 at fine 63
        short = 5 if fine == 0 else 1
        return {b: None if b == short else ends[b][0] + (ends[b][1] - ends[b][0]) * fine / 63 for b in bands}

    def fake_short(session, code, floor):
        calls.append(("single", code.key()))
        if code.band == 1:
            raise dco.TooFewEdges("no edges")
        low, high = ends[code.band]
        return low + (high - low) * code.fine / 63

    monkeypatch.setattr(dco, "sweep", fake_sweep)
    monkeypatch.setattr(dco, "short_measure", fake_short)
    measured, stopped = dco.band_ends(None)
    assert sorted(measured) == [0] + list(range(2, 16)) and [b for b, _ in stopped] == [1]
    assert measured[5] == pytest.approx(ends[5]) and measured[4] == pytest.approx(ends[4])
    assert calls[0] == ("single", (0, 0, 0, 0))
    assert ("single", (5, 0, 0, 0)) in calls and ("single", (1, 63, 0, 0)) in calls
    # the bottom sweep is sized by band 0, the top sweep by the measured bottoms
    bottom = [call for call in calls if call[0] == 0][0]
    scale = dco.SWEEP_MARGIN * ends[0][0] / dco.BAND_BOTTOM[0]
    assert bottom[1] == list(range(1, 16))
    assert bottom[2] == [pytest.approx(scale * dco.BAND_BOTTOM[b]) for b in range(1, 16)]
    top = [call for call in calls if call[0] == 63][0]
    assert top[2] == [pytest.approx(dco.FINE_SPAN * ends[b][0]) for b in range(16)]


def test_band_ends_band0_stopped(monkeypatch):
    def fake_short(session, code, floor):
        raise dco.TooFewEdges("no edges")

    monkeypatch.setattr(dco, "short_measure", fake_short)
    monkeypatch.setattr(dco, "sweep", lambda session, bands, fine, floors, cycles: {b: 600e6 + fine * 1e6 for b in bands})
    measured, stopped = dco.band_ends(None)
    assert [b for b, _ in stopped] == [0] and sorted(measured) == list(range(1, 16))


# BAND SWEEPS

def test_sweep_schedule_lengths():
    floors = [500e6, 550e6, 600e6]
    times, stop = dco.sweep_schedule([0, 1, 2], floors)
    first = dco.ENABLE_AT + dco.SHORT_SETTLE + (dco.SWEEP_CYCLES + 1.5) / 500e6
    assert times[0] == 0.0 and times[1] == pytest.approx(first)
    assert times[2] - times[1] == pytest.approx((dco.SWEEP_SKIP + dco.SWEEP_CYCLES + 1.5) / 550e6)
    assert stop - times[2] == pytest.approx((dco.SWEEP_SKIP + dco.SWEEP_CYCLES + 1.5) / 600e6)
    with pytest.raises(dco.DcoError):
        dco.sweep_schedule([0, 1], [500e6])
    with pytest.raises(dco.DcoError):
        dco.sweep_schedule([0], [0.0])


def segment_edges(frequencies, times, stop, glitch=0.0):
    """Rising edges of a clock that runs each segment at its own frequency from the switch time."""
    rises = []
    bounds = list(times[1:]) + [stop]
    t = 0.3e-9
    for index, f in enumerate(frequencies):
        first = True
        while t < bounds[index]:
            rises.append(t)
            t += 1 / f + (glitch if first and index else 0.0)
            first = False
    return np.array(rises)


def test_segment_frequencies_known():
    frequencies = [500e6, 560e6, 610e6, 700e6]
    times, stop = dco.sweep_schedule([0, 1, 2, 3], [f * 0.95 for f in frequencies])
    rises = segment_edges(frequencies, times, stop)
    found = dco.segment_frequencies(rises, times, stop)
    assert found == [pytest.approx(f, rel=2e-3) for f in frequencies]


def test_segment_frequencies_skips_step():
    # the first period after each switch is 5 % long; the skipped edges keep it out
    frequencies = [600e6, 640e6, 680e6]
    times, stop = dco.sweep_schedule([0, 1, 2], [f * 0.95 for f in frequencies])
    rises = segment_edges(frequencies, times, stop, glitch=0.05 / 640e6)
    found = dco.segment_frequencies(rises, times, stop)
    assert found[1] == pytest.approx(640e6, rel=2e-3) and found[2] == pytest.approx(680e6, rel=2e-3)
    unskipped = dco.segment_frequencies(rises, times, stop, skip=0)
    assert abs(unskipped[1] / 640e6 - 1) > 5e-3


def test_segment_frequencies_short_segment():
    frequencies = [600e6, 400e6, 680e6]  # the second band runs far below its floor
    times, stop = dco.sweep_schedule([0, 1, 2], [570e6, 610e6, 650e6])
    rises = segment_edges(frequencies, times, stop)
    found = dco.segment_frequencies(rises, times, stop)
    assert found[1] is None and found[0] == pytest.approx(600e6, rel=2e-3)


def test_segment_frequencies_garbled():
    times, stop = dco.sweep_schedule([0, 1], [600e6, 650e6])
    with pytest.raises(dco.DcoError):
        dco.segment_frequencies([3e-9, 2e-9, 4e-9], times, stop)
    with pytest.raises(dco.DcoError):
        dco.segment_frequencies([1e-9, 2e-9], [0.0, 30e-9, 20e-9], stop)
    assert dco.segment_frequencies([], times, stop) == [None, None]


def test_band_points():
    schedule = [(0.0, 0), (20e-9, 1), (30e-9, 2), (40e-9, 3)]
    bit0 = dco.band_points(0, schedule, VDD).split()
    assert bit0[:2] == ["0.000000e+00", "0.0000"]
    assert bit0[2:6] == ["2.000000e-08", "0.0000", f"{20e-9 + dco.BAND_EDGE:.6e}", "1.8000"]
    assert bit0[6:8] == ["3.000000e-08", "1.8000"] and bit0[-1] == "1.8000" and len(bit0) == 14
    bit2 = dco.band_points(2, schedule, VDD).split()
    assert bit2 == ["0.000000e+00", "0.0000"]


# NGSPICE SESSION

def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice.py"
    script.write_text("import sys\n" + body)
    netlist = tmp_path / "n.spice"
    netlist.write_text("")
    return [sys.executable, str(script)], netlist


ECHO = """
for line in sys.stdin:
    line = line.strip()
    if line.startswith("echo "):
        print(line[5:], flush=True)
    elif line == "quit":
        break
"""


def test_session_runs_commands(tmp_path):
    command, netlist = fake_ngspice(tmp_path, ECHO)
    with dco.open_session(tmp_path, "h", netlist, VDD, "s", command=command) as session:
        session.send(["tran 1n 2n"])
    assert (tmp_path / "s.sp").is_file() and "naklock_mark_2" in (tmp_path / "s.log").read_text()


@pytest.mark.parametrize("reply", ["Error: no such vector v(ck9)", "tran: simulation(s) aborted",
                                   "doAnalyses: TRAN:  Timestep too small"])
def test_session_error_line(tmp_path, reply):
    body = ECHO.replace('    elif line == "quit":', f'    elif line.startswith("tran"):\n        print({reply!r}, flush=True)\n    elif line == "quit":')
    command, netlist = fake_ngspice(tmp_path, body)
    with dco.open_session(tmp_path, "h", netlist, VDD, "s", command=command) as session:
        with pytest.raises(dco.DcoError, match="ngspice reported"):
            dco.run_code(session, dco.Code(3, 32), 20e-9)


def test_session_crash(tmp_path):
    body = ECHO.replace('    elif line == "quit":', '    elif line.startswith("tran"):\n        sys.exit(3)\n    elif line == "quit":')
    command, netlist = fake_ngspice(tmp_path, body)
    with dco.open_session(tmp_path, "h", netlist, VDD, "s", command=command) as session:
        with pytest.raises(dco.DcoError, match="status 3"):
            dco.run_code(session, dco.Code(3, 32), 20e-9)


def test_session_missing_output(tmp_path):
    command, netlist = fake_ngspice(tmp_path, ECHO)
    with dco.open_session(tmp_path, "h", netlist, VDD, "s", command=command) as session:
        with pytest.raises(dco.DcoError, match="no such file"):
            dco.run_code(session, dco.Code(3, 32), 20e-9)


def test_session_missing_simulator(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text("")
    with pytest.raises(dco.DcoError, match="cannot start"):
        dco.open_session(tmp_path, "h", netlist, VDD, "s", command=[str(tmp_path / "no_ngspice")])


def test_find_code_known(tmp_path, monkeypatch):
    ends = linear_ends(fine_range=0.126)
    monkeypatch.setattr(dco, "open_session", lambda *args, **kwargs: CurveSession())
    model = fine_model(ends)
    monkeypatch.setattr(dco, "measure_code", lambda session, code, floor, cycles=dco.CYCLES, settle=dco.SETTLE:
                        model(code.band, code.fine, floor, settle != dco.SETTLE))
    code = dco.find_code(625e6, tmp_path, "h", "n", vdd=VDD)
    band = dco.choose_band(ends, 625e6)
    fine = round((625e6 - ends[band][0]) / (ends[band][1] - ends[band][0]) * 63)
    assert (code["band"], code["fine"]) == (band, fine)
    assert sorted(code["frequencies"]) == [fine - 1, fine, fine + 1]
    assert code["frequency"] == pytest.approx(model(band, fine, 0, False))
    assert abs(code["frequency"] - 625e6) <= (ends[band][1] - ends[band][0]) / 63 / 2


# ACCURACY RUNS

def test_charge_per_cycle_capacitor():
    # a 100 fF load charged to 1.8 V once a cycle takes 180 fC, whatever the edge shape
    f = 625e6
    t, v = square(f, t_stop=20e-9, step=1e-12, edge=60e-12)
    i = 100e-15 * np.gradient(v, t)
    rises = dco.measure.edges(t, v, VDD / 2)
    assert accuracy.charge_per_cycle(t, i, rises) == pytest.approx(180e-15, rel=0.01)
    assert accuracy.charge_per_cycle(t, 2 * i, rises) == pytest.approx(360e-15, rel=0.01)
    # current flowing back into the clock is not counted
    assert accuracy.charge_per_cycle(t, -np.abs(i), rises) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("change", ["short", "outside", "nan", "falling", "length"])
def test_charge_per_cycle_garbled(change):
    t = np.linspace(0, 10e-9, 1001)
    i = np.ones_like(t) * 1e-6
    rises = np.array([1e-9, 2.6e-9, 4.2e-9])
    if change == "short":
        rises = rises[:1]
    elif change == "outside":
        rises = np.array([1e-9, 12e-9])
    elif change == "nan":
        i[5] = np.nan
    elif change == "falling":
        rises = rises[::-1]
    else:
        i = i[:-1]
    with pytest.raises(accuracy.AccuracyError):
        accuracy.charge_per_cycle(t, i, rises)


@pytest.mark.parametrize("periods, expected", [([1.60e-9, 1.61e-9, 1.60e-9], 0.6237),
                                               ([1.61e-9, 1.60e-9, 1.60e-9], 0.6237),
                                               ([1.60e-9, 1.601e-9, 1.604e-9], 0.1873)])
def test_window_change_pct(periods, expected):
    assert accuracy.window_change_pct(periods) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("periods", [[1.6e-9], [1.6e-9, float("nan")], [1.6e-9, -1.6e-9]])
def test_window_change_pct_garbled(periods):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.window_change_pct(periods)


def test_lane_idle_deck_options(monkeypatch):
    env = {"vdd": VDD, "header": "/h.spice", "netlist": "/n.spice", "corner": "typical"}
    text = accuracy.lane_idle_deck(env, 3, 32, 4, "t")
    assert dco.spice.OPTIONS in text and "bypass=1" not in text and "trtol=20" not in text
    assert f"PWL(0 {accuracy.lane.DRIVER_VCM})" in text
    monkeypatch.setattr(accuracy.lane, "lane_deck", lambda *args: "naklock lane\n.options klu bypass=1\n.end\n")
    with pytest.raises(accuracy.AccuracyError):
        accuracy.lane_idle_deck(env, 3, 32, 4, "t")


def test_edge_capacitance_known():
    t, v = square(625e6, t_stop=12e-9, step=1e-12, edge=60e-12)
    i = 80e-15 * np.gradient(v, t)
    assert accuracy.edge_capacitance(t, v, i, VDD) == pytest.approx(80e-15, rel=0.01)
    # current after the edge, as a load's inner nodes settle, is not counted
    late = np.roll(i, 200)
    assert accuracy.edge_capacitance(t, v, late, VDD) < 1e-15
    assert accuracy.edge_capacitance(t, v, 2 * i, VDD) == pytest.approx(160e-15, rel=0.01)


@pytest.mark.parametrize("change", ["flat", "nan", "length"])
def test_edge_capacitance_garbled(change):
    t, v = square(625e6, t_stop=12e-9, step=1e-12)
    i = np.gradient(v, t) * 1e-14
    if change == "flat":
        v = np.zeros_like(v)
    elif change == "nan":
        i[100] = np.nan
    else:
        i = i[1:]
    with pytest.raises(accuracy.AccuracyError):
        accuracy.edge_capacitance(t, v, i, VDD)


# BENCH FIGURES

def fake_bench(monkeypatch, ends):
    band = dco.choose_band(ends, 625e6)
    f_centre = ends[band][0] + (ends[band][1] - ends[band][0]) * 32 / 63
    env = {"vdd": VDD, "dir": None, "header": "h", "netlist": "n"}
    monkeypatch.setattr(dco, "environment", lambda: env)
    monkeypatch.setattr(dco, "has_bias_cell", lambda netlist: True)
    monkeypatch.setattr(dco, "open_session", lambda *args, **kwargs: CurveSession())
    monkeypatch.setattr(dco, "range_ends", lambda session: (ends, [], []))

    def fake_run(session, code, t_stop, probes=("v(ck0)",)):
        waves = {}
        t = None
        for k in range(8):
            t, waves[f"v(ck{k})"] = square(f_centre, t_stop=t_stop, step=2e-12, delay=k / (8 * f_centre))
        return t, waves

    def fake_short(session, code, floor):
        return f_centre * 1.0006 * (1 + 0.002 * code.prop_up - 0.002 * code.prop_dn
                                    - 0.0015 * (code.fine != 32))

    monkeypatch.setattr(dco, "run_code", fake_run)
    monkeypatch.setattr(dco, "short_measure", fake_short)
    return f_centre


def printed(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_main_figures(monkeypatch, capsys):
    ends = linear_ends(fine_range=0.126)
    f_centre = fake_bench(monkeypatch, ends)
    dco.main([])
    figures = printed(capsys)
    assert figures["fmin_mhz"] == pytest.approx(450, abs=1e-3)
    assert figures["overlap_min_pct"] == pytest.approx(dco.overlap_min_pct(ends), abs=1e-3)
    assert figures["f_centre_mhz"] == pytest.approx(f_centre / 1e6, rel=1e-4)
    # steps come from the short runs alone, so their common 600 ppm bias drops out
    assert figures["prop_up_pct"] == pytest.approx(0.2, abs=1e-3)
    assert figures["prop_dn_step_pct"] == pytest.approx(0.2, abs=1e-3)
    assert figures["carry_step_pct"] == pytest.approx(0.15, abs=1e-3)
    assert figures["spacing_error_ps"] < 3 and figures["stopped_codes"] == 0


def test_main_range_miss_is_no_crash(monkeypatch, capsys):
    # every band above 690 MHz, as at ff hot: figures print, overlap is left out, no exception
    ends = linear_ends(low=723e6, fine_range=0.126)
    fake_bench(monkeypatch, ends)
    dco.main([])
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines()}
    assert figures["fmin_mhz"] == pytest.approx(723, abs=1e-3) and "overlap_min_pct" not in figures
    assert "overlap_min_pct not printed" in captured.err


@pytest.mark.parametrize("share", [dco.CURVE_MARGIN, 0.955])
def test_curve_segments_hold_their_cycles(share):
    # at every phase of the switch, a clock at its floor over share fills each segment
    frequencies = [500e6, 560e6, 610e6, 700e6]
    for delay in np.linspace(0.0, 0.95 / 700e6, 9):
        times, stop = dco.sweep_schedule([0, 1, 2, 3], [f * share for f in frequencies],
                                         cycles=dco.CURVE_CYCLES, spare=dco.CURVE_SPARE)
        rises = segment_edges(frequencies, times, stop) + delay
        found = dco.segment_frequencies(rises[rises < stop], times, stop, cycles=dco.CURVE_CYCLES)
        assert found == [pytest.approx(f, rel=2e-3) for f in frequencies]


def test_curve_segment_falls_short_below_its_floor():
    frequencies = [500e6, 450e6, 610e6]
    times, stop = dco.sweep_schedule([0, 1, 2], [500e6, 610e6, 610e6], cycles=dco.CURVE_CYCLES,
                                     spare=dco.CURVE_SPARE)
    rises = segment_edges(frequencies, times, stop)
    found = dco.segment_frequencies(rises, times, stop, cycles=dco.CURVE_CYCLES)
    assert found[1] is None and found[2] == pytest.approx(610e6, rel=2e-3)
