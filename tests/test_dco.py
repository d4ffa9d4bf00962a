import sys

import numpy as np
import pytest

from naklock import dco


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
    return {b: (low * ratio ** b, low * ratio ** b * (1 + fine_range)) for b in range(8)}


# CODES

def test_code_levels():
    levels = dco.Code(5, 33, prop_up=1).levels(VDD)
    assert [levels[f"band{k}"] for k in range(3)] == [VDD, 0.0, VDD]
    assert [levels[f"fine{k}"] for k in range(6)] == [VDD, 0, 0, 0, 0, VDD]
    assert levels["prop_up"] == VDD and levels["prop_dn"] == 0


@pytest.mark.parametrize("band, fine, up, down", [(8, 0, 0, 0), (0, 64, 0, 0), (-1, 0, 0, 0),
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
    t, v = square(625e6, t_stop=30e-9)
    early = t < dco.ENABLE_AT + dco.SETTLE - 0.5e-9
    v[early] = square(200e6, t_stop=30e-9)[1][early]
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
    assert dco.choose_band(ends, 5e9) == 7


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

    band, fine, seen = dco.search_code(target, measure_fine)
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
    assert (band, found) == ((0, 0) if fine == 0 else (7, 63))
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
    ({3: (580e6, 660e6)}, 900e6, 7),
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


def test_deck_and_commands():
    text = dco.dco_deck("/h.spice", "/n.spice", VDD, "t", True)
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert text.count("clock_buffer") == 8 and "Xbias" in text and "tran" not in text
    lines = dco.transient_commands(dco.Code(6, 1, prop_dn=1), VDD, 20e-9, "t_0.txt", ["v(ck0)"])
    assert "alter vband1 dc = 1.8" in lines and "alter vband0 dc = 0.0" in lines
    assert "alter vprop_dn dc = 1.8" in lines and "alter vfine0 dc = 1.8" in lines
    assert "alter vfine1 dc = 0.0" in lines and "option trtol=7" in lines
    assert lines.index("tran 4.000e-11 2.00000e-08") < lines.index("wrdata t_0.txt v(ck0)")


class FakeSession:
    def __init__(self, run_dir, files):
        self.run_dir, self.files, self.vdd, self.stops = run_dir, list(files), VDD, []

    def transient(self, code, t_stop, probes=("v(ck0)",), step=dco.STEP, trtol=dco.TRTOL):
        self.stops.append(t_stop)
        path = self.run_dir / f"fake_{len(self.stops)}.txt"
        if self.files:
            path.write_text(self.files.pop(0))
        try:
            return dco.wave.read_wrdata(path, list(probes), t_stop=t_stop - 1.5 * step)
        except dco.wave.MeasureError as error:
            raise dco.DcoError(str(error)) from error


def wrdata_text(f, t_stop):
    t, v = square(f, t_stop=t_stop, step=10e-12)
    return "time v(ck0)\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, v)) + "\n"


def test_measure_code_reads_output(tmp_path):
    t_stop = dco.run_stop(550e6)
    session = FakeSession(tmp_path, [wrdata_text(600e6, t_stop + 1e-10)])
    assert dco.measure_code(session, dco.Code(3, 32), 550e6) == pytest.approx(600e6, rel=1e-3)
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
    t = np.arange(0, 60e-9, 10e-12)
    flat = "time v(ck0)\n" + "\n".join(f"{a:.6e} 0" for a in t) + "\n"
    with pytest.raises(dco.DcoError, match="rising edges"):
        dco.measure_code(FakeSession(tmp_path, [flat, flat]), dco.Code(3, 32), 600e6)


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
    with dco.Session(tmp_path, "h", netlist, VDD, "s", command=command) as session:
        session.send(["tran 1n 2n"])
    assert (tmp_path / "s.sp").is_file() and "naklock_mark_2" in (tmp_path / "s.log").read_text()


@pytest.mark.parametrize("reply", ["Error: no such vector v(ck9)", "tran: simulation(s) aborted",
                                   "bogus: no such command available in ngspice",
                                   "doAnalyses: TRAN:  Timestep too small"])
def test_session_error_line(tmp_path, reply):
    body = ECHO.replace('    elif line == "quit":', f'    elif line.startswith("tran"):\n        print({reply!r}, flush=True)\n    elif line == "quit":')
    command, netlist = fake_ngspice(tmp_path, body)
    with dco.Session(tmp_path, "h", netlist, VDD, "s", command=command) as session:
        with pytest.raises(dco.DcoError, match="ngspice reported"):
            session.send(["tran 1n 2n"])


def test_session_crash(tmp_path):
    body = ECHO.replace('    elif line == "quit":', '    elif line.startswith("tran"):\n        sys.exit(3)\n    elif line == "quit":')
    command, netlist = fake_ngspice(tmp_path, body)
    with dco.Session(tmp_path, "h", netlist, VDD, "s", command=command) as session:
        with pytest.raises(dco.DcoError, match="status 3"):
            session.send(["tran 1n 2n"])


def test_session_missing_output(tmp_path):
    command, netlist = fake_ngspice(tmp_path, ECHO)
    with dco.Session(tmp_path, "h", netlist, VDD, "s", command=command) as session:
        with pytest.raises(dco.DcoError, match="no such file"):
            session.transient(dco.Code(3, 32), 20e-9)


def test_find_code_known(tmp_path, monkeypatch):
    ends = linear_ends(fine_range=0.126)

    class Quiet:
        def __init__(self, *args, **kwargs):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            pass

    monkeypatch.setattr(dco, "Session", Quiet)
    model = fine_model(ends)
    monkeypatch.setattr(dco, "measure_code", lambda session, code, floor, cycles=dco.CYCLES, trtol=dco.TRTOL:
                        model(code.band, code.fine, floor, trtol != dco.TRTOL))
    code = dco.find_code(625e6, tmp_path, "h", "n", vdd=VDD)
    band = dco.choose_band(ends, 625e6)
    fine = round((625e6 - ends[band][0]) / (ends[band][1] - ends[band][0]) * 63)
    assert (code["band"], code["fine"]) == (band, fine)
    assert sorted(code["frequencies"]) == [fine - 1, fine, fine + 1]
    assert code["frequency"] == pytest.approx(model(band, fine, 0, False))
    assert abs(code["frequency"] - 625e6) <= (ends[band][1] - ends[band][0]) / 63 / 2
