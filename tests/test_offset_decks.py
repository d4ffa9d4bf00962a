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
Bga ga 0 V = -0.5*({gate})
Bgb gb 0 V = 0.5*({gate})
Bthr thr 0 V = {threshold}
Bd d 0 V = v(vdd)*(v(inp) - v(inn) > v(thr) ? 1 : 0)
S1 d q clk 0 follow
Cq q 0 1p
Rqb qb 0 1k
.ends
"""

DEMUX = """.subckt demux in ck_fast ck_div4 out0 out1 out2 out3 vdd vss
Rin in 0 1e6
R0 out0 0 1k
R1 out1 0 1k
R2 out2 0 1k
R3 out3 0 1k
.ends
"""

SAMPLER = """.subckt sampler inp inn clk q qb vdd vss
Bd d 0 V = v(vdd)*(v(inp) - v(inn) > {offset} + {hysteresis}/2 - {hysteresis}*(v(q) > 0.9) ? 1 : 0)
S1 d q clk 0 follow
Cq q 0 1p
Rqb qb 0 1k
.ends
"""

ZERO_MV = 2.1


def run_deck(tmp_path, deck, cells):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (ROOT / deck).read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    path = tmp_path / "run.sp"
    path.write_text(f"{title}\n{COMMON}{DEMUX}{cells}{body}")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


# SCAN DAC

def bit(k):
    return f"(v(off{k}) > 0.9)"


def scan_case(gate_mv, plus_gain, minus_gain, cubic=0.0):
    """Stub texts and the gate voltage of each signed code in volts. gate_mv holds each bit's share
    of the gate difference, and the threshold is ZERO_MV plus a gain on that difference (one for
    each sign) plus a cubic term in volts."""
    total = " + ".join(f"{mv * 1e-3}*{bit(k)}" for k, mv in enumerate(gate_mv))
    gate = f"(1 - 2*(v(offsign) > 0.9))*({total})"
    difference = "(v(gb) - v(ga))"
    threshold = (f"{ZERO_MV * 1e-3} + ({difference} > 0 ? {plus_gain} : {minus_gain})*{difference}"
                 f" + {cubic}*{difference}*{difference}*{difference}")
    gates = {}
    for code in range(-63, 64):
        volts = sum(mv for k, mv in enumerate(gate_mv) if abs(code) >> k & 1) * 1e-3
        gates[code] = -volts if code < 0 else volts
    return SCAN_SAMPLER.format(gate=gate, threshold=threshold), gates


def true_threshold(gate, plus_gain, minus_gain, cubic=0.0):
    return ZERO_MV * 1e-3 + (plus_gain if gate > 0 else minus_gain) * gate + cubic * gate ** 3


def interpolated(gates, truth):
    """Thresholds in mV that the deck gives every code: linear in the gate between its anchors."""
    anchors = (-63, -42, -21, 0, 21, 42, 63)
    result = {}
    for code in range(-63, 64):
        first = anchors[min((code + 63) // 21, 5)]
        last = first + 21
        share = (gates[code] - gates[first]) / (gates[last] - gates[first])
        result[code] = 1e3 * (truth(gates[first]) + share * (truth(gates[last]) - truth(gates[first])))
    return result


def label(code):
    if code == 0:
        return "scan_offset_0_mv"
    return f"scan_offset_{'m' if code < 0 else 'p'}{abs(code)}_mv"


def check_dac(figures, expected, truth, gates):
    # anchors end on bins of at most 0.25 mV, and the codes between them carry that error along
    for code, mv in expected.items():
        assert figures[label(code)] == pytest.approx(mv, abs=0.13), code
    steps = [expected[code] - expected[code - 1] for code in range(-62, 64)]
    lsb = (expected[63] - expected[-63]) / 126
    assert figures["scan_dac_lsb_mv"] == pytest.approx(lsb, abs=0.003)
    assert figures["scan_dac_dnl_lsb"] == pytest.approx(max(abs(step / lsb - 1) for step in steps), abs=0.1)
    assert figures["scan_dac_min_step_mv"] == pytest.approx(min(steps), abs=0.26)
    assert figures["scan_dac_max_step_mv"] == pytest.approx(max(steps), abs=0.26)
    assert figures["scan_dac_nonmonotonic_steps"] == sum(step <= 0 for step in steps)
    assert figures["scan_dac_plus_mv"] == pytest.approx(expected[63] - expected[0], abs=0.26)
    assert figures["scan_dac_minus_mv"] == pytest.approx(expected[-63] - expected[0], abs=0.26)
    assert figures["scan_dac_gate_plus_mv"] == pytest.approx(gates[63] * 1e3, rel=1e-6)
    assert figures["scan_dac_gate_minus_mv"] == pytest.approx(gates[-63] * 1e3, rel=1e-6)
    errors = [abs(1e3 * truth(gates[code]) - expected[code]) for code in (32, -32, 11)]
    assert figures["scan_dac_check_error_mv"] == pytest.approx(max(errors), abs=0.26)


def test_scan_dac_linear(tmp_path):
    # 7.5 mV of gate a unit; the negative side 10 % weaker, so a swapped sign shows
    gate_mv = [7.5 * (1 << k) for k in range(6)]
    cells, gates = scan_case(gate_mv, 0.4, 0.36)

    def truth(gate):
        return true_threshold(gate, 0.4, 0.36)

    figures = run_deck(tmp_path, "benches/scan_offset.sp", cells)
    expected = interpolated(gates, truth)
    check_dac(figures, expected, truth, gates)
    assert figures["scan_dac_plus_mv"] == pytest.approx(0.4 * 472.5, abs=0.26)
    assert figures["scan_dac_minus_mv"] == pytest.approx(-0.36 * 472.5, abs=0.26)
    assert figures["scan_dac_dnl_lsb"] < 0.15
    assert figures["scan_dac_check_error_mv"] < 0.26
    assert figures["scan_offset_decisions"] < 12 * 10


def test_scan_dac_wide_top_bit_and_bow(tmp_path):
    # bit 5 worth 48 units instead of 32, so the step into code 32 is 17 units wide, and a cubic
    # bow that the anchors cannot follow between them
    gate_mv = [7.5 * units for units in (1, 2, 4, 8, 16, 48)]
    cells, gates = scan_case(gate_mv, 0.4, 0.4, cubic=0.5)

    def truth(gate):
        return true_threshold(gate, 0.4, 0.4, 0.5)

    figures = run_deck(tmp_path, "benches/scan_offset.sp", cells)
    expected = interpolated(gates, truth)
    check_dac(figures, expected, truth, gates)
    assert figures["scan_dac_dnl_lsb"] > 5
    assert figures["scan_dac_check_error_mv"] > 2


def test_scan_dac_threshold_out_of_reach(tmp_path):
    # a gain of 3 puts code 63 at about 1.4 V, past the search's +-800 mV
    cells, _ = scan_case([7.5 * (1 << k) for k in range(6)], 3.0, 3.0)
    figures = run_deck(tmp_path, "benches/scan_offset.sp", cells)
    assert figures["scan_offset_search_failed"] == 1
    assert "scan_dac_dnl_lsb" not in figures
    assert "scan_offset_p63_mv" not in figures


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
