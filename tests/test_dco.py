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


# RANGE WINDOW

def split(ends):
    return {b: pair[0] for b, pair in ends.items()}, {b: pair[1] for b, pair in ends.items()}


def window_only(ends):
    """The codes a window bench reads on linear_ends(): bottoms 0 and 2..6, tops 1..5 and 15."""
    lows, highs = split(ends)
    return ({b: lows[b] for b in [0, 2, 3, 4, 5, 6]}, {b: highs[b] for b in [1, 2, 3, 4, 5, 15]})


def test_overlap_known():
    lows, highs = split(linear_ends())
    # pairs 1..5 reach into the window, and pair 1 overlaps least: 450 * 1.08 * (1.12 - 1.08) MHz
    assert dco.window_overlap_pct(lows, highs) == pytest.approx(450e6 * 1.08 * 0.04 / 625e6 * 100)
    highs[0] = lows[1] - 30e6  # pair 0 stays below 560 MHz, so its gap is ignored
    assert dco.window_overlap_pct(lows, highs) == pytest.approx(450e6 * 1.08 * 0.04 / 625e6 * 100)


@pytest.mark.parametrize("worst", [1, 3])
def test_overlap_takes_least_in_either_order(worst):
    lows, highs = split(linear_ends())
    lows[worst + 1] = highs[worst] + 5e6  # a gap of 5 MHz
    highs[worst + 1] = max(highs[worst + 1], lows[worst + 1] * 1.01)
    assert dco.window_overlap_pct(lows, highs) == pytest.approx(-5e6 / 625e6 * 100)


def test_overlap_skips_pairs_outside_window():
    lows, highs = split(linear_ends())
    highs[6] = lows[6] * 1.001  # band 6 and 7 lie above 690 MHz
    lows[7], highs[7] = highs[6] + 50e6, highs[6] + 60e6
    assert dco.window_overlap_pct(lows, highs) == pytest.approx(dco.window_overlap_pct(*split(linear_ends())))


def test_overlap_from_the_window_alone():
    full = dco.window_overlap_pct(*split(linear_ends()))
    assert dco.window_overlap_pct(*window_only(linear_ends())) == pytest.approx(full)


@pytest.mark.parametrize("drop_low, drop_high", [
    ([], [1]),  # band 1 may reach 560 MHz at fine 63
    ([6], []),  # pair 5, 6 reaches the window without the bottom of band 6
    ([5], []),
    ([], [5]),
])
def test_overlap_undecided(drop_low, drop_high):
    lows, highs = window_only(linear_ends())
    for b in drop_low:
        del lows[b]
    for b in drop_high:
        del highs[b]
    with pytest.raises(dco.DcoError):
        dco.window_overlap_pct(lows, highs)


def test_overlap_no_pair_in_window():
    with pytest.raises(dco.DcoError):
        dco.window_overlap_pct(*split(linear_ends(low=800e6)))


@pytest.mark.parametrize("band, value", [(4, float("nan")), (0, -1.0), (16, 5e8), (3, "5e8"), (2, None)])
def test_overlap_garbled(band, value):
    lows, highs = split(linear_ends())
    lows[band] = value
    with pytest.raises(dco.DcoError):
        dco.window_overlap_pct(lows, highs)
    lows, highs = split(linear_ends())
    highs[band] = value
    with pytest.raises(dco.DcoError):
        dco.window_figures(lows, highs)


def test_window_figures_full():
    lows, highs = split(linear_ends())
    figures, notes = dco.window_figures(lows, highs)
    assert figures["fmin_mhz"] == pytest.approx(450)
    assert figures["fmax_margin_mhz"] == pytest.approx(450 * 1.08 ** 15 * 1.12 - 690)
    assert figures["overlap_min_pct"] == pytest.approx(450 * 1.08 * 0.04 / 625 * 100)
    # 450 * 1.08^2 = 525 MHz and 450 * 1.08^3 = 567 MHz; tops 1,175 MHz at 11 and 1,269 MHz at 12
    assert figures["band_low_reach"] == 2 and figures["band_ceiling"] == 11
    assert figures["band7_high_mhz"] == pytest.approx(450 * 1.08 ** 7 * 1.12) and not notes


def test_window_figures_from_the_window_alone():
    lows, highs = window_only(linear_ends())
    figures, notes = dco.window_figures(lows, highs)
    assert figures["fmin_mhz"] == pytest.approx(450) and figures["band_low_reach"] == 2
    assert figures["fmax_mhz"] == pytest.approx(450 * 1.08 ** 15 * 1.12)
    # band 15 passes 1.25 GHz and the tops of 6..14 were not run
    assert "band_ceiling" not in figures and "band_ceiling not printed" in notes[0] and len(notes) == 1
    assert "band1_low_mhz" not in figures and "band6_high_mhz" not in figures


def test_window_figures_at_the_limits():
    # a top exactly at the ceiling is out, a bottom exactly at 560 MHz is in
    lows, highs = split({b: (450e6 * 1.07 ** b, 450e6 * 1.07 ** b * 1.13) for b in range(16)})
    lows[3], lows[4] = 560e6, 560.01e6
    highs[13], highs[14] = 1.2499e9, 1.25e9
    figures, _ = dco.window_figures(lows, highs)
    assert figures["band_low_reach"] == 3 and figures["band_ceiling"] == 13


def test_window_figures_miss_is_a_figure():
    # every band above the window, as at ff hot: the range figures still print
    figures, notes = dco.window_figures(*split(linear_ends(low=723e6)))
    assert figures["fmin_margin_mhz"] == pytest.approx(560 - 723)
    assert "overlap_min_pct" not in figures and any("overlap_min_pct" in note for note in notes)
    assert any("band_low_reach" in note for note in notes)


def test_predicted_window_known():
    # typical: 1.10 * 502.1 = 552 MHz and 1.10 * 532.3 = 586 MHz, and 661.2 < 690 < 696.7 MHz
    assert dco.predicted_window(dco.CURVE_BOTTOM[0])[:2] == (4, 10)
    # 25 % slower: band 10 (523 MHz, 575 MHz at the top) is the first to reach, and no bottom passes 690 MHz
    assert dco.predicted_window(0.75 * dco.CURVE_BOTTOM[0])[:2] == (9, 15)
    # 35 % faster: band 1 reaches, and band 5 (719 MHz) is the first above
    assert dco.predicted_window(1.35 * dco.CURVE_BOTTOM[0])[:2] == (0, 5)
    with pytest.raises(dco.DcoError):
        dco.predicted_window(float("nan"))


class RangeDco:
    """A DCO whose bottoms sit err off the typical ratios and whose tops are span above them."""

    def __init__(self, first, err=1.0, span=1.22, stop=()):
        self.lows = {b: first * f / dco.CURVE_BOTTOM[0] * (1 + (err - 1) * b / 15)
                     for b, f in enumerate(dco.CURVE_BOTTOM)}
        self.highs = {b: f * span for b, f in self.lows.items()}
        self.stop, self.asked, self.short_floors = stop, [], []

    def value(self, band, fine):
        return (self.lows if fine == 0 else self.highs)[band]

    def install(self, monkeypatch):
        def fake_measure(session, code, floor, cycles=dco.CYCLES, settle=dco.SETTLE):
            assert code.key() == (0, 0, 0, 0) and floor < self.lows[0] and settle == dco.RANGE_SETTLE
            return self.lows[0]

        def fake_sweep(session, bands, fine, floors, cycles=dco.SWEEP_CYCLES, spare=1.5, settle=dco.SHORT_SETTLE):
            assert cycles == dco.RANGE_CYCLES and spare == dco.RANGE_SPARE and settle == dco.RANGE_SETTLE
            self.asked += [(b, fine) for b in bands]
            return {b: None if (b, fine) in self.stop or floor > self.value(b, fine) else self.value(b, fine)
                    for b, floor in zip(bands, floors)}

        def fake_short(session, code, floor):
            self.short_floors.append((code.band, code.fine))
            if (code.band, code.fine) in self.stop:
                raise dco.TooFewEdges("no edges")
            return self.value(code.band, code.fine)

        def fake_band_ends(session, cycles=None):
            self.asked.append("every band")
            return {b: (self.lows[b], self.highs[b]) for b in range(16)}, []

        monkeypatch.setattr(dco, "measure_code", fake_measure)
        monkeypatch.setattr(dco, "sweep", fake_sweep)
        monkeypatch.setattr(dco, "short_measure", fake_short)
        monkeypatch.setattr(dco, "band_ends", fake_band_ends)


@pytest.mark.parametrize("first, err, span", [
    (401e6, 1.0, 1.22),  # typical
    (404e6, 1.009, 1.263),  # typical at -40 C: band 3 reaches 560 MHz, so the window widens downwards
    (316e6, 0.965, 1.18),  # slow, bottoms below the typical ratios
    (536e6, 1.047, 1.26),  # fast
    (451e6, 1.039, 1.34),  # fast transistors, high passives: the window widens downwards
    (354e6, 0.957, 1.124),  # slow transistors, low passives
    (390e6, 0.977, 1.19),  # band 13 under 690 MHz: the window widens upwards
])
def test_window_ends_read_the_window(monkeypatch, first, err, span):
    model = RangeDco(first, err, span)
    model.install(monkeypatch)
    lows, highs, stopped = dco.window_ends(None)
    full = dco.window_figures(model.lows, model.highs)[0]
    figures = dco.window_figures(lows, highs)[0]
    for name in ("fmin_mhz", "fmax_mhz", "overlap_min_pct", "band_low_reach", "band_ceiling"):
        assert figures[name] == pytest.approx(full[name]), name
    assert not stopped and "every band" not in model.asked and not model.short_floors
    assert len(model.asked) < 28 and len(set(model.asked)) == len(model.asked)


def test_window_ends_asks_the_typical_window(monkeypatch):
    model = RangeDco(397.1e6, span=1.10)
    model.install(monkeypatch)
    dco.window_ends(None)
    # band 4's top (552 MHz) stays under 560 MHz, band 10's bottom (696.7 MHz) passes 690 MHz
    assert sorted(b for b, fine in model.asked if fine == 0) == list(range(5, 11))
    assert sorted(b for b, fine in model.asked if fine == 63) == list(range(4, 10)) + [15]


def test_window_ends_band_falls_short(monkeypatch):
    model = RangeDco(397.1e6, span=1.10)
    model.install(monkeypatch)
    model.highs[5] *= 0.93  # under its sweep floor, so it runs alone
    lows, highs, stopped = dco.window_ends(None)
    assert model.short_floors == [(5, 63)] and highs[5] == model.highs[5] and not stopped


def test_window_ends_stop_runs_every_band(monkeypatch):
    model = RangeDco(401e6, stop={(7, 0)})
    model.install(monkeypatch)
    lows, highs, stopped = dco.window_ends(None)
    assert model.asked[-1] == "every band" and [b for b, _ in stopped] == [7]
    assert sorted(lows) == list(range(16))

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
    ends = linear_ends(low=518e6, ratio=dco.BAND_STEP, fine_range=0.1)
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
    ({3: (580e6, 660e6)}, 900e6, 10),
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
    assert ("full", (*dco.CURVE_CHECK, 0, 0), pytest.approx(dco.ESTIMATE_MARGIN * bowed(*dco.CURVE_CHECK))) in session.runs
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
    # bands 0 to 7 are swept
    session = CurveSession()
    curve_fakes(monkeypatch, session, 1.0)
    env = {"vdd": VDD, "dir": tmp_path, "header": "h", "netlist": "n"}
    result = dco.curve(env)
    sweeps = {run[1]: run for run in session.runs if run[0] == "sweep"}
    assert sorted(sweeps) == [0, 63]
    predicted = dco.predicted_bottoms(bowed(*dco.CENTRE))
    centre = dco.CENTRE[0]
    assert dco.predicted_bottoms(dco.CURVE_BOW * dco.CURVE_BOTTOM[centre])[4] == pytest.approx(dco.CURVE_BOTTOM[4])
    assert sweeps[0][2] == tuple(range(0, 8))
    assert sweeps[0][3] == pytest.approx([dco.CURVE_MARGIN * predicted[b] for b in range(0, 8)])
    assert sweeps[63][2] == tuple(range(0, 8))
    assert sweeps[63][3] == pytest.approx([dco.CURVE_HIGH * bowed(b, 0) for b in range(0, 8)])
    assert {run[4:] for run in sweeps.values()} == {(dco.CURVE_CYCLES, dco.CURVE_SPARE)}
    assert result["estimated_bands"] == list(range(8, 16))
    assert sorted({b for b, _ in result["measured"]}) == list(range(0, 8))
    f_hz = result["f_hz"]
    ratio = dco.CURVE_BOTTOM
    assert f_hz[12] == pytest.approx(f_hz[7] * ratio[12] / ratio[7], rel=1e-12)
    assert f_hz[15] == pytest.approx(f_hz[7] * ratio[15] / ratio[7], rel=1e-12)
    assert (np.diff(f_hz, axis=1) > 0).all() and (np.diff(f_hz, axis=0) > 0).all()
    # the measured bands keep the bow that the centre band shows
    assert f_hz[5, 40] == pytest.approx(bowed(5, 40), rel=2e-4)


def test_curve_sweeps_a_narrow_reach_and_the_centre_band(monkeypatch, tmp_path):
    # the predicted bottoms put bands 1 to 5 in reach of 700 to 720 MHz, the measured ones only
    # bands 4 and 5, and band 7 is swept apart from them for the bow
    session = CurveSession()
    curve_fakes(monkeypatch, session, 1.0)
    env = {"vdd": VDD, "dir": tmp_path, "header": "h", "netlist": "n"}
    result = dco.curve(env, reach=(700e6, 720e6), whole=False)
    sweeps = {run[1]: run for run in session.runs if run[0] == "sweep"}
    assert sweeps[0][2] == (1, 2, 3, 4, 5, 7)
    assert sweeps[63][2] == (4, 5, 7)
    assert sweeps[63][3] == pytest.approx([dco.CURVE_HIGH * bowed(b, 0) for b in (4, 5, 7)])
    assert result["estimated_bands"] == [0, 1, 2, 3, 6, 8, 9, 10, 11, 12, 13, 14, 15]
    f_hz = result["f_hz"]
    ratio = dco.CURVE_BOTTOM
    assert f_hz[2] == pytest.approx(f_hz[4] * ratio[2] / ratio[4], rel=1e-12)
    assert f_hz[9] == pytest.approx(f_hz[7] * ratio[9] / ratio[7], rel=1e-12)
    assert f_hz[4, 40] == pytest.approx(bowed(4, 40), rel=2e-4)
    session.runs.clear()
    dco.curve(env, reach=(700e6, 720e6))
    assert [run[2] for run in session.runs if run[0] == "sweep"] == [tuple(range(1, 8)), tuple(range(4, 8))]


def test_curve_bands_apart():
    bottoms = [200e6 + 30e6 * b for b in range(16)]
    assert dco.curve_bands(bottoms, reach=(540e6, 560e6), whole=False) == [7, 9, 10, 11, 12]
    # band 6 tops out at 1.18 x 380 MHz, just reaching 448.4 MHz
    assert dco.curve_bands(bottoms, reach=(448.4e6, 460e6), whole=False) == [6, 7, 8]
    assert dco.curve_bands(bottoms, reach=(448.5e6, 460e6), whole=False) == [7, 8]
    assert dco.curve_bands(bottoms, reach=(540e6, 560e6)) == [7, 8, 9, 10, 11, 12]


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
    ([300e6 + 50e6 * b for b in range(16)], 1.0, list(range(2, 11))),
    ([300e6 + 50e6 * b for b in range(16)], 1.05, list(range(2, 12))),
    ([200e6 + 30e6 * b for b in range(16)], 1.0, list(range(6, 14))),
    ([500e6 + 50e6 * b for b in range(16)], 1.0, list(range(0, 8))),
    ([900e6 + 50e6 * b for b in range(16)], 1.0, [7]),
])
def test_curve_bands_known(bottoms, guard, expected):
    assert dco.curve_bands(bottoms, guard=guard) == expected


def test_curve_bands_limits():
    bottoms = [200e6 + 30e6 * b for b in range(16)]
    assert dco.curve_bands(bottoms, limits=(6, 9)) == [6, 7, 8, 9]
    assert dco.curve_bands(bottoms, limits=(8, 9)) == [7, 8, 9]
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
    f_centre = (ends[band][0] + (ends[band][1] - ends[band][0]) * 32 / 63) * 1.0006
    env = {"vdd": VDD, "dir": None, "header": "h", "netlist": "n"}
    monkeypatch.setattr(dco, "environment", lambda: env)
    monkeypatch.setattr(dco, "has_bias_cell", lambda netlist: True)
    monkeypatch.setattr(dco, "open_session", lambda *args, **kwargs: CurveSession())
    monkeypatch.setattr(dco, "window_ends", lambda session: (*split(ends), []))

    def fake_run(session, code, t_stop, probes=None):
        assert code.key() == (band, 32, 0, 0) and len(probes) == 8
        waves = {}
        t = None
        for k in range(8):
            t, waves[f"v(ck{k})"] = square(f_centre, t_stop=t_stop, step=2e-12, delay=k / (8 * f_centre))
        return t, waves

    def fake_short(session, code, floor):
        return f_centre * (1 + 0.002 * code.prop_up - 0.003 * code.prop_dn - 0.0015 * (code.fine != 32))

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
    assert figures["overlap_min_pct"] == pytest.approx(dco.window_overlap_pct(*split(ends)), abs=1e-3)
    assert figures["f_centre_mhz"] == pytest.approx(f_centre / 1e6, rel=1e-4)
    # the steps are taken against the centre run, which is as short as the others
    assert figures["prop_up_pct"] == pytest.approx(0.2, abs=1e-3)
    assert figures["prop_dn_step_pct"] == pytest.approx(0.3, abs=1e-3)
    assert figures["prop_dn_pct"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["carry_step_pct"] == pytest.approx(0.15, abs=1e-3)
    assert figures["spacing_error_ps"] < 3 and figures["stopped_codes"] == 0
    assert figures["range_codes"] == 32 and "ibn_ua" not in figures


def test_main_range_miss_is_no_crash(monkeypatch, capsys):
    # every band above 690 MHz, as at ff hot: figures print, overlap is left out, no exception
    ends = linear_ends(low=723e6, fine_range=0.126)
    fake_bench(monkeypatch, ends)
    dco.main([])
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines()}
    assert figures["fmin_mhz"] == pytest.approx(723, abs=1e-3) and "overlap_min_pct" not in figures
    assert "overlap_min_pct not printed" in captured.err


# DCO ALONE

def test_reference_current_known():
    assert dco.reference_current("typical", "27", 1.8) == (50.495e-6, 50.20e-6)
    assert dco.reference_current("slow", 125, 1.71)[1] == pytest.approx(40.0e-6)
    assert dco.reference_current("fast", "-40", 1.89)[0] == pytest.approx(63.04e-6)


@pytest.mark.parametrize("corner, temp, vdd", [
    ("typical", "125", 1.8),  # a temperature end the table does not hold
    ("slow_low_passives", "125", 1.71),
    ("slow", "125", 1.89),
    ("typical", None, 1.8),
    ("typical", "warm", 1.8),
])
def test_reference_current_missing(corner, temp, vdd):
    with pytest.raises(dco.DcoError):
        dco.reference_current(corner, temp, vdd)


def test_alone_deck():
    text = dco.alone_deck("/h.spice", "/n.spice", VDD, "t", 50.495e-6)
    assert ".include /n.spice" in text and "clock_buffer" not in text and "Xbias" not in text
    assert "Iref vdd nref 50.4950u" in text and dco.spice.OPTIONS in text
    # ibn's current runs from the DCO through the sense source into the bench mirror
    assert "Vibn ibn_dco ibn_sink 0" in text and f"XMsink ibn_sink nref 0 0 {dco.BENCH_MIRROR}" in text
    for k in range(8):
        assert f"XMp1_{k} b{k}_n1 ph{k} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84" in text
        assert f"XMn1_{k} b{k}_n1 ph{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42" in text
        assert f"XMn3_{k} b{k}_n3 b{k}_n2 0 0 " in text and f"Cw_b{k}_n3 b{k}_n3 0 2f" in text
    assert text.count(" sky130_fd_pr__pfet_01v8 ") == 24 and text.count(" sky130_fd_pr__nfet_01v8 ") == 26


def test_printed_value_known():
    text = "ngspice 3 -> print i(vibn)\ni(vibn) = 5.019761e-05\nnaklock_mark_2\ni(vibn) = 4.0e-05\n"
    assert dco.printed_value(text, "i(vibn)") == pytest.approx(4.0e-05)
    assert dco.printed_value("  v(a) = -1.5\n", "v(a)") == pytest.approx(-1.5)


@pytest.mark.parametrize("text", ["", "i(vibn) =\n", "i(vibn) = abc\n", "i(vibn) = nan\n", "i(vibnx) = 1e-5\n",
                                  "i(vibn) = 1e-5 2e-5\n"])
def test_printed_value_garbled(text):
    with pytest.raises(dco.DcoError):
        dco.printed_value(text, "i(vibn)")


class OpSession:
    def __init__(self, path, reply, delivered=50.20e-6):
        self.log_path, self.reply, self.delivered, self.sent = path, reply, delivered, []

    def send(self, commands):
        self.sent += commands
        self.log_path.write_text(f"ngspice 2 -> op\n{self.reply}\n")


@pytest.mark.parametrize("current, passes", [(50.19e-6, True), (50.20e-6 * 0.985, False),
                                              (50.20e-6 * 1.015, False), (-50.19e-6, False)])
def test_alone_current(tmp_path, current, passes):
    session = OpSession(tmp_path / "op.log", f"i(vibn) = {current:.6e}")
    if passes:
        assert dco.alone_current(session) == pytest.approx(current)
        assert session.sent == ["op", "print i(vibn)"]
    else:
        with pytest.raises(dco.DcoError):
            dco.alone_current(session)


def test_main_alone(monkeypatch, capsys):
    ends = linear_ends(fine_range=0.126)
    env = {"vdd": VDD, "dir": None, "header": "h", "netlist": "n", "corner": "typical", "temp": "27"}
    session = CurveSession()
    session.reference, session.delivered = 50.495e-6, 50.20e-6
    monkeypatch.setattr(dco, "environment", lambda: env)
    monkeypatch.setattr(dco, "open_alone_session", lambda env: session)
    monkeypatch.setattr(dco, "alone_current", lambda session: 50.21e-6)
    monkeypatch.setattr(dco, "window_ends", lambda session: (*split(ends), []))
    monkeypatch.setattr(dco, "run_code", lambda *args, **kwargs: pytest.fail("the alone bench runs no centre code"))
    resets = {(0, 0, 0, 1): 452.5e6, (13, 63, 1, 0): 1205.5e6}
    monkeypatch.setattr(dco, "short_measure", lambda session, code, floor: resets[code.key()])
    dco.main(["--alone"])
    figures = printed(capsys)
    assert figures["overlap_min_pct"] == pytest.approx(dco.window_overlap_pct(*split(ends)), abs=1e-3)
    assert figures["ibn_ua"] == pytest.approx(50.21) and figures["reference_ua"] == pytest.approx(50.495)
    assert figures["band_min_low_mhz"] == pytest.approx(452.5) and figures["band_max_high_mhz"] == pytest.approx(1205.5)
    assert "f_centre_mhz" not in figures and "prop_up_pct" not in figures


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


# RESET CODES

def test_reset_figures_known():
    values = {(3, 0, 0, 1): 551.0e6, (3, 0, 0, 0): 552.0e6, (3, 0, 1, 0): 553.0e6,
              (12, 63, 1, 0): 1201.0e6, (12, 63, 0, 0): 1199.0e6, (12, 63, 0, 1): 1198.0e6}
    asked = []

    def measure(code, floor):
        asked.append((code.key(), floor))
        assert floor < values[code.key()]
        return values[code.key()]

    figures = dco.reset_figures(measure, {3: 552.0e6}, {12: 1199.0e6}, limits=(3, 12))
    assert figures == {"band_min_low_mhz": pytest.approx(551.0), "band_max_high_mhz": pytest.approx(1201.0)}
    assert [key for key, _ in asked] == [(3, 0, 0, 1), (12, 63, 1, 0)]


def test_reset_figures_unmeasured_bands_and_bad_limits():
    seen = []
    figures = dco.reset_figures(lambda code, floor: seen.append(floor) or 1e9, {}, {}, limits=(2, 14))
    assert figures["band_max_high_mhz"] == pytest.approx(1000.0)
    assert seen == [pytest.approx(dco.RANGE_MARGIN * dco.FIRST_FLOOR * dco.BAND_BOTTOM[2]),
                    pytest.approx(dco.RANGE_MARGIN * dco.FINE_SPAN * dco.FIRST_FLOOR * dco.BAND_BOTTOM[14])]
    for limits in ((5, 4), (-1, 3), (2, 16)):
        with pytest.raises(dco.DcoError):
            dco.reset_figures(lambda code, floor: 1e9, {}, {}, limits=limits)
