import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# STUB CELLS
# The searches of the offset decks run here on stub cells whose thresholds are known exactly. The
# samplers follow their input while the clock is high and hold it while the clock is low.
COMMON = """.param vdd=1.8
.subckt sky130_fd_pr__res_generic_po a b w=1 l=1
R1 a b 700
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
R1 d s 1e6
.ends
.subckt sky130_fd_sc_hd__inv_2 a vgnd vnb vpb vpwr y
B1 y 0 V = v(vpwr)*(v(a) < v(vpwr)/2 ? 1 : 0)
.ends
.subckt sky130_fd_sc_hd__inv_8 a vgnd vnb vpb vpwr y
B1 y 0 V = v(vpwr)*(v(a) < v(vpwr)/2 ? 1 : 0)
.ends
.subckt termination rxp rxn vcm a b c vdd vss
R1 rxp vcm 50
R2 rxn vcm 50
.ends
.subckt bias ibn_ctle ibn_la ibn_dco ibn_scan vdd vss
R1 ibn_ctle vdd 1e4
.ends
.subckt ctle rxp rxn eqp eqn a b c ibn vdd vss
Rp eqp vdd 1k
Rp2 eqp 0 2k
Rn eqn vdd 1k
Rn2 eqn 0 2k
.ends
.model follow sw vt=0.9 vh=0 ron=1 roff=1e12
"""

SCAN_SAMPLER = """.subckt scan_sampler inp inn clk off0 off1 off2 off3 off4 off5 offsign q qb ibn vdd vss
Bthr thr 0 V = {threshold}
Bd d 0 V = v(vdd)*(v(inp) - v(inn) > v(thr) ? 1 : 0)
S1 d q clk 0 follow
Cq q 0 1p
Rqb qb 0 1k
.ends
"""

SAMPLER = """.subckt sampler inp inn clk q qb vdd vss
Bd d 0 V = v(vdd)*(v(inp) - v(inn) > {offset} + {hysteresis}/2 - {hysteresis}*(v(q) > 0.9) ? 1 : 0)
S1 d q clk 0 follow
Cq q 0 1p
Rqb qb 0 1k
.ends
"""

WEIGHTS_MV = (5.7, 7.6, 15.1, 33.9, 74.0, 147.3)
ZERO_MV = 2.1


def run_deck(tmp_path, deck, cells):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (ROOT / deck).read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    path = tmp_path / "run.sp"
    path.write_text(f"{title}\n{COMMON}{cells}{body}")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


# SCAN DAC SWEEP

def bit(k):
    return f"(v(off{k}) > 0.9)"


def scan_threshold(minus_scale, extra):
    """B-source text and known thresholds in mV of a DAC with WEIGHTS_MV, extra maps (sign, code) to mV."""
    code = " + ".join(f"{1 << k}*{bit(k)}" for k in range(6))
    total = " + ".join(f"{w * 1e-3}*{bit(k)}" for k, w in enumerate(WEIGHTS_MV))
    sign = "(v(offsign) > 0.9)"
    text = f"{ZERO_MV * 1e-3} + (1 - (1 + {minus_scale})*{sign})*({total})"
    for (minus, value), mv in extra.items():
        match = f"(abs({code} - {value}) < 0.5)*({sign} == {minus})"
        text += f" + {mv * 1e-3}*{match}"
    known = {}
    for minus in (0, 1):
        for value in range(64):
            dac = sum(w for k, w in enumerate(WEIGHTS_MV) if value >> k & 1)
            mv = ZERO_MV + (-minus_scale * dac if minus else dac) + extra.get((minus, value), 0.0)
            known[(minus, value)] = mv
    return text, known


def label(minus, value):
    if value == 0 and not minus:
        return "scan_offset_0_mv"
    return f"scan_offset_{'m' if minus else 'p'}{value}_mv"


def check_scan(figures, known):
    # each search ends on a bin of at most 0.25 mV that holds the threshold
    for key, mv in known.items():
        assert figures[label(*key)] == pytest.approx(mv, abs=0.126), key
    steps = [(1 - 2 * minus) * (known[(minus, value)] - known[(minus, value - 1)])
             for minus in (0, 1) for value in range(1, 64)]
    assert figures["scan_dac_min_step_mv"] == pytest.approx(min(steps), abs=0.26)
    assert figures["scan_dac_max_step_mv"] == pytest.approx(max(steps), abs=0.26)
    assert figures["scan_dac_nonmonotonic_steps"] == sum(step <= 0 for step in steps)


def test_scan_search_finds_every_threshold(tmp_path):
    threshold, known = scan_threshold(1.0, {})
    figures = run_deck(tmp_path, "benches/scan_offset.sp", SCAN_SAMPLER.format(threshold=threshold))
    check_scan(figures, known)
    # two or three decisions a code once the steps are known, against five or more by bisection alone
    assert figures["scan_offset_decisions"] < 3.5 * 128


def test_scan_search_leaves_a_wrong_prediction(tmp_path):
    # a dip of 4 mV below the predicted threshold, a jump of 9 mV past it, and a negative sign 3 % weaker
    extra = {(0, 37): -4.0, (1, 21): -9.0, (1, 0): 0.4}
    threshold, known = scan_threshold(0.97, extra)
    figures = run_deck(tmp_path, "benches/scan_offset.sp", SCAN_SAMPLER.format(threshold=threshold))
    check_scan(figures, known)
    assert figures["scan_dac_nonmonotonic_steps"] == 1


# SAMPLER OFFSET RAMPS

@pytest.mark.parametrize("offset_mv, hysteresis_mv", [(3.0, 6.0), (-9.0, 6.0), (12.0, 20.0), (0.0, 0.0)])
def test_offset_ramps_find_offset_and_hysteresis(tmp_path, offset_mv, hysteresis_mv):
    cells = SAMPLER.format(offset=offset_mv * 1e-3, hysteresis=hysteresis_mv * 1e-3)
    figures = run_deck(tmp_path, "benches/offset.sp", cells)
    # the clock's low phase delays a rise or a fall by at most 0.25 mV of ramp
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.3)
    assert figures["hysteresis_mv"] == pytest.approx(hysteresis_mv, abs=0.6)
    assert figures["offset_transients"] == 2
    span = figures["offset_window_high_mv"] - figures["offset_window_low_mv"]
    assert hysteresis_mv + 2 < span < hysteresis_mv + 20


def test_offset_near_the_range_end_takes_the_full_ramp(tmp_path):
    # the falling threshold at -39.5 mV lies within 1 mV of the clamped window, so the full ramp runs
    cells = SAMPLER.format(offset=-37.5e-3, hysteresis=4e-3)
    figures = run_deck(tmp_path, "benches/offset.sp", cells)
    assert figures["offset_transients"] == 3
    assert figures["offset_window_low_mv"] == pytest.approx(-40)
    assert figures["offset_window_high_mv"] == pytest.approx(40)
    assert figures["offset_mv"] == pytest.approx(-37.5, abs=0.3)
