import numpy as np
import pytest

from naklock import startup

VDD = 1.8
PERIOD = startup.NOMINAL_PERIOD
WINDOW = startup.START_PERIODS * PERIOD


def ring(f, t_stop, start=0.0, step=5e-12, edge=60e-12, phase=0.0):
    """A trapezoid clock of frequency f that rests low until start, then runs."""
    t = np.arange(0.0, t_stop, step)
    cycle = ((t - start) * f + phase) % 1.0
    ramp = edge * f
    v = np.clip(np.minimum(cycle / ramp, (0.5 + ramp - cycle) / ramp), 0.0, 1.0) * VDD
    v[t < start] = 0.0
    return t, v


def pair(f, t_stop, start=0.0):
    """ph0 and its complement ph4, both resting at their stopped levels until start."""
    t, ph0 = ring(f, t_stop, start)
    ph4 = VDD - ph0
    return t, {"v(ph0)": ph0, "v(ph4)": ph4}


# FULL-SWING RISES

def test_rises_known_count_and_times():
    t, v = ring(625e6, 20e-9)
    rises = startup.full_swing_rises(t, v, VDD, 0.0, 10e-9)
    assert len(rises) == 7
    assert np.diff(rises) == pytest.approx(PERIOD, rel=1e-3)
    assert rises[0] == pytest.approx(0.8 * 60e-12, abs=6e-12)


def test_rises_need_low_first():
    # a node that starts high only counts once it has been low
    t, v = ring(625e6, 20e-9, phase=0.25)
    rises = startup.full_swing_rises(t, v, VDD, 0.0, 10e-9)
    assert rises[0] > PERIOD * 0.7


def test_small_swing_is_no_rise():
    t, v = ring(625e6, 20e-9)
    v = 0.5 * VDD + 0.5 * (v - 0.5 * VDD)
    assert startup.full_swing_rises(t, v, VDD, 0.0, 10e-9) == []


def test_partner_in_phase_is_no_rise():
    t, v = ring(625e6, 20e-9)
    assert startup.full_swing_rises(t, v, VDD, 0.0, 10e-9, partner=v) == []
    assert len(startup.full_swing_rises(t, v, VDD, 0.0, 10e-9, partner=VDD - v)) == 7


@pytest.mark.parametrize("t_from, t_to", [(5e-9, 5e-9), (6e-9, 5e-9), (-1e-9, 5e-9), (0.0, 30e-9)])
def test_rises_window_outside(t_from, t_to):
    t, v = ring(625e6, 20e-9)
    with pytest.raises(startup.StartupError):
        startup.full_swing_rises(t, v, VDD, t_from, t_to)


def test_rises_garbled_input():
    t, v = ring(625e6, 20e-9)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(startup.StartupError):
        startup.full_swing_rises(t, bad, VDD, 0.0, 10e-9)
    with pytest.raises(startup.StartupError):
        startup.full_swing_rises(t[::-1], v, VDD, 0.0, 10e-9)
    with pytest.raises(startup.StartupError):
        startup.full_swing_rises(t, v[:-1], VDD, 0.0, 10e-9)


# START JUDGEMENT

def test_ring_that_starts():
    t, waves = pair(625e6, 30e-9, start=2e-9)
    delay = startup.start_delay(t, waves, VDD, 2e-9)
    # ph4 rests high, so its second full-swing rise comes one and a half periods after the start
    assert delay == pytest.approx(1.5 * PERIOD + 0.8 * 60e-12, abs=10e-12)


def test_ring_that_stays_latched():
    t = np.arange(0.0, 30e-9, 5e-12)
    waves = {"v(ph0)": np.full(len(t), 0.97 * VDD), "v(ph4)": np.full(len(t), 0.96 * VDD)}
    assert startup.start_delay(t, waves, VDD, 0.0) is None


def test_ring_that_starts_late():
    # the same ring started after most of the window has gone fails, started early it passes
    late = WINDOW - 1.0 * PERIOD
    t, waves = pair(625e6, 40e-9, start=late)
    assert startup.start_delay(t, waves, VDD, 0.0) is None
    t, waves = pair(625e6, 40e-9, start=0.5 * PERIOD)
    assert startup.start_delay(t, waves, VDD, 0.0) is not None


def test_slow_ring_judged_by_its_later_phase():
    # ph4 alone stays latched: the start fails whichever probe is listed first
    t, waves = pair(625e6, 30e-9)
    waves["v(ph4)"] = np.full(len(t), 0.1 * VDD)
    assert startup.start_delay(t, waves, VDD, 0.0) is None
    waves = {"v(ph4)": waves["v(ph0)"], "v(ph0)": waves["v(ph4)"]}
    assert startup.start_delay(t, waves, VDD, 0.0) is None


def test_common_mode_flip_is_no_start():
    t, ph0 = ring(625e6, 30e-9)
    assert startup.start_delay(t, {"v(ph0)": ph0, "v(ph4)": ph0.copy()}, VDD, 0.0) is None


def test_missing_probe_fails():
    t, waves = pair(625e6, 30e-9)
    del waves["v(ph4)"]
    with pytest.raises(startup.StartupError):
        startup.start_delay(t, waves, VDD, 0.0)


# PORTS AND CODES

PORTS_3 = ("band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 prop_up prop_dn enable ibn "
           "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss")


def write_netlist(tmp_path, ports, split=False):
    words = ports.split()
    line = ".subckt dco " + " ".join(words)
    if split:
        line = ".subckt dco " + " ".join(words[:10]) + "\n+ " + " ".join(words[10:])
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\n.ends\n" + line + "\nXM1 a b c d nfet\n.ends dco\n")
    return path


@pytest.mark.parametrize("split", [False, True])
def test_ports_three_and_four_band_bits(tmp_path, split):
    ports = startup.dco_ports(write_netlist(tmp_path, PORTS_3, split))
    assert startup.check_ports(ports) == (3, 6)
    four = PORTS_3.replace("band2", "band2 band3")
    assert startup.check_ports(startup.dco_ports(write_netlist(tmp_path, four, split))) == (4, 6)


@pytest.mark.parametrize("ports", [PORTS_3.replace("band1 ", ""), PORTS_3.replace("enable ", ""),
                                   PORTS_3.replace("band0 ", ""), PORTS_3 + " vreg"])
def test_ports_garbled(tmp_path, ports):
    with pytest.raises(startup.StartupError):
        startup.check_ports(startup.dco_ports(write_netlist(tmp_path, ports)))


def test_no_dco_in_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias a b\n.ends\n")
    with pytest.raises(startup.StartupError):
        startup.dco_ports(path)
    with pytest.raises(startup.StartupError):
        startup.dco_ports(tmp_path / "missing.spice")


def test_band_end_codes():
    assert startup.band_end_codes(3, 6) == [(b, f) for b in range(8) for f in (0, 63)]
    assert len(startup.band_end_codes(4, 6)) == 32
    assert startup.extreme_codes(4, 6) == [(0, 0), (15, 63)]


def test_code_levels_bits():
    levels = startup.code_levels(5, 33, 4, 6, VDD)
    assert [levels[f"band{k}"] for k in range(4)] == [VDD, 0, VDD, 0]
    assert [levels[f"fine{k}"] for k in range(6)] == [VDD, 0, 0, 0, 0, VDD]
    with pytest.raises(startup.StartupError):
        startup.code_levels(8, 0, 3, 6, VDD)


def test_latched_levels_polarities():
    a, b = startup.latched_levels("A", VDD), startup.latched_levels("B", VDD)
    assert [a[f"ph{k}"] for k in range(8)] == [VDD, 0, VDD, 0, VDD, 0, VDD, 0]
    assert all(a[f"ph{k}"] == a[f"ph{k + 4}"] and b[f"ph{k}"] == VDD - a[f"ph{k}"] for k in range(4))
    with pytest.raises(startup.StartupError):
        startup.latched_levels("C", VDD)


# ENABLE SEQUENCE

def test_enable_schedule():
    codes = [(0, 0), (0, 63), (1, 0)]
    enable, points, starts, t_stop = startup.enable_schedule(codes, 3, 6, VDD)
    step = startup.HOLD + startup.EDGE + WINDOW
    assert starts == pytest.approx([startup.HOLD + startup.EDGE / 2 + k * step for k in range(3)])
    assert t_stop == pytest.approx(3 * step)
    times = [t for t, _ in enable]
    assert all(b >= a for a, b in zip(times, times[1:]))

    def level(pin_points, at):
        return np.interp(at, *zip(*pin_points))

    # every code is in place while enable is still low, and enable is high over each window
    for code, on in zip(codes, starts):
        levels = startup.code_levels(*code, 3, 6, VDD)
        for pin, pin_points in points.items():
            assert level(pin_points, on - startup.HOLD / 2) == pytest.approx(levels[pin])
        assert level(enable, on - startup.HOLD / 2) == 0
        assert level(enable, on + startup.EDGE) == pytest.approx(VDD)
        assert level(enable, on + WINDOW) == pytest.approx(VDD)
    with pytest.raises(startup.StartupError):
        startup.enable_schedule([], 3, 6, VDD)


def test_enable_schedule_short_windows():
    codes = [(0, 0), (0, 63)]
    _, _, starts, t_stop = startup.enable_schedule(codes, 3, 6, VDD, periods=startup.FIRST_PERIODS)
    step = startup.HOLD + startup.EDGE + startup.FIRST_PERIODS * PERIOD
    assert starts == pytest.approx([startup.HOLD + startup.EDGE / 2 + k * step for k in range(2)])
    assert t_stop == pytest.approx(2 * step)
    for periods in (0, startup.START_PERIODS + 1):
        with pytest.raises(startup.StartupError):
            startup.enable_schedule(codes, 3, 6, VDD, periods=periods)


# SHORT WINDOWS THEN FULL

class FakeRun:
    """Two runs of one start at a time each: ring_starts[periods] is when the ring begins, None for a latched ring."""

    def __init__(self, short_start, full_start):
        self.ring_starts = {startup.FIRST_PERIODS: short_start, startup.START_PERIODS: full_start}
        self.calls = []

    def __call__(self, periods):
        self.calls.append(periods)
        t_stop = periods * PERIOD + 20e-12
        start = self.ring_starts[periods]
        if start is None:
            t = np.arange(0.0, t_stop, 5e-12)
            return t, {"v(ph0)": np.full(len(t), VDD), "v(ph4)": np.full(len(t), VDD)}, [0.0]
        t, waves = pair(625e6, t_stop, start=start)
        return t, waves, [0.0]


def test_short_window_start_runs_once():
    run = FakeRun(0.5 * PERIOD, None)
    delays, again = startup.judged_starts(run, VDD)
    assert run.calls == [startup.FIRST_PERIODS] and not again
    assert delays[0] == pytest.approx(2.0 * PERIOD + 0.8 * 60e-12, abs=10e-12)


def test_slow_start_judged_on_the_full_run():
    # two cycles need 6.5 periods here: short of the first window, inside the full one
    run = FakeRun(5.0 * PERIOD, 5.0 * PERIOD)
    delays, again = startup.judged_starts(run, VDD)
    assert run.calls == [startup.FIRST_PERIODS, startup.START_PERIODS] and again
    assert delays[0] == pytest.approx(6.5 * PERIOD + 0.8 * 60e-12, abs=10e-12)


def test_latched_ring_fails_after_the_full_run():
    run = FakeRun(None, None)
    delays, again = startup.judged_starts(run, VDD)
    assert again and delays == [None]


def test_full_run_decides_over_the_short_one():
    # the full run alone is judged once it is made, whichever way the two differ
    delays, _ = startup.judged_starts(FakeRun(None, 0.5 * PERIOD), VDD)
    assert delays[0] == pytest.approx(2.0 * PERIOD + 0.8 * 60e-12, abs=10e-12)
    delays, _ = startup.judged_starts(FakeRun(7.0 * PERIOD, None), VDD)
    assert delays == [None]
