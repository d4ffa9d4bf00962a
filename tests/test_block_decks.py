import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# STUB CELLS
# The kit inverters invert linearly, so every edge keeps the 50 ps ramp of its source and a crossing
# is timed to within the interpolation between time points.
COMMON = """.param vdd=1.8
.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
B1 y 0 V = v(vpwr) - v(a)
.ends
.subckt sky130_fd_sc_hd__inv_4 a vgnd vnb vpb vpwr y
B1 y 0 V = v(vpwr) - v(a)
.ends
.subckt sky130_fd_pr__res_generic_po a b w=1 l=1
R1 a b 700
.ends
.subckt sampler inp inn clk q qb vdd vss
R1 clk 0 1e6
R2 inp inn 1e6
R3 q 0 1k
R4 qb 0 1k
.ends
"""


def run_deck(tmp_path, deck, cells):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (ROOT / deck).read_text()
    title, body = text.split("\n", 1)
    path = tmp_path / "run.sp"
    path.write_text(f"{title}\n{COMMON}{cells}{body}")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    assert figures, done.stdout[-2000:]
    return figures


# PHASE MUX

def phase_mux_stub(rise_ps, fall_ps):
    """Path k delays a rise by rise_ps[k] and a fall by fall_ps[k], which must be the longer."""
    lines = [".subckt phase_mux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 out vdd vss"]
    terms = []
    for k in range(8):
        lines += [f"T{k}a ph{k} 0 ra{k} 0 z0=50 td={rise_ps[k]}p", f"R{k}a ra{k} 0 50",
                  f"T{k}b ph{k} 0 rb{k} 0 z0=50 td={fall_ps[k]}p", f"R{k}b rb{k} 0 50"]
        bits = "*".join(f"(v(sel{b}) {'>' if k >> b & 1 else '<'} 0.9 ? 1 : 0)" for b in range(3))
        terms.append(f"{bits}*max(v(ra{k}), v(rb{k}))")
    lines.append("Bout out 0 V = " + " + ".join(terms))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("rise_ps, fall_ps", [
    ((101, 104, 99, 107, 102, 100, 105, 103), (151, 149, 160, 150, 153, 148, 152, 155)),
    ((120, 104, 99, 107, 102, 100, 105, 90), (151, 152, 150, 150, 153, 149, 152, 155)),
])
def test_phase_mux_times_every_path(tmp_path, rise_ps, fall_ps):
    figures = run_deck(tmp_path, "benches/phase_mux.sp", phase_mux_stub(rise_ps, fall_ps))
    for k in range(8):
        assert figures[f"delay{k}_ps"] == pytest.approx(rise_ps[k], abs=0.2), k
    assert figures["delay_fall_max_ps"] == pytest.approx(max(fall_ps), abs=0.2)
    spread_rise = max(rise_ps) - min(rise_ps)
    spread_fall = max(fall_ps) - min(fall_ps)
    assert figures["spread_rise_ps"] == pytest.approx(spread_rise, abs=0.3)
    assert figures["spread_fall_ps"] == pytest.approx(spread_fall, abs=0.3)
    assert figures["spread_ps"] == pytest.approx(max(spread_rise, spread_fall), abs=0.3)
    # 20 to 80 % of a 50 ps ramp
    assert figures["out_rise_ps"] == pytest.approx(30, abs=1)


@pytest.mark.parametrize("missing", [5, 7])
def test_phase_mux_spread_shows_a_missing_path(tmp_path, missing):
    # the output never follows the missing path, so its delay reads a later edge or a stale one
    rise_ps = (101, 104, 99, 107, 102, 100, 105, 103)
    stub = phase_mux_stub(rise_ps, [r + 50 for r in rise_ps])
    stub = stub.replace(f"*max(v(ra{missing}), v(rb{missing}))", "*0")
    figures = run_deck(tmp_path, "benches/phase_mux.sp", stub)
    assert figures["spread_ps"] > 1000


# STATE ENCODER
# XSPICE flops with set delays stand in for the retimers and the demux's first stage, and a delay
# line for the clock buffer, so clock-to-q, clock edges and the setup and hold boundaries are known.
ENCODER_COMMON = """.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
B1 d s I = 2e-3 * v(d,s) / (1 + exp(-40 * (v(g,s) - 0.9)))
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
B1 s d I = 2e-3 * v(s,d) / (1 + exp(-40 * (v(s,g) - 0.9)))
.ends
.subckt clock_buffer in out vdd vss
T1 in 0 far 0 z0=50 td=200p
R1 far 0 50
B1 out 0 V = v(far)
.ends
.subckt demux in ck_fast ck_div4 out0 out1 out2 out3 vdd vss
Ain [in ck_fast] [din dck] adc
Aff din dck NULL NULL dq NULL ff
Aout [dq] [s0] dac
R0 out0 0 1k
R1 out1 0 1k
R2 out2 0 1k
R3 out3 0 1k
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model ff d_dff(clk_delay=99p rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends
"""


def encoder_stub(rise_ps=100, fall_ps=100, gate="d_xor", drop=""):
    """Retimers on ck_i take rise_ps and on ck_ib fall_ps from the clock's mid crossing to the
    start of a 50 ps output ramp, less 1 ps in the input bridge; the encoder draws 100 uA."""
    lines = [".subckt state_encoder q0 q45 q90 q135 ck_i ck_ib s0r s1r s0f s1f vdd vss",
             "Ain [q0 q45 q90 q135 ck_i ck_ib] [d0 d45 d90 d135 dcki dckib] adc",
             "Ax0 [d0 d90] x0 pair",
             "Ax1 [d45 d135] x1 pair",
             "Ar0 x0 dcki NULL NULL r0 NULL ffr",
             "Ar1 x1 dcki NULL NULL r1 NULL ffr",
             "Af0 x0 dckib NULL NULL f0 NULL fff",
             "Af1 x1 dckib NULL NULL f1 NULL fff",
             "Aout [r0 r1 f0 f1] [s0r s1r s0f s1f] dac",
             "Rload vdd vss 18k",
             ".model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)",
             f".model pair {gate}(rise_delay=1p fall_delay=1p)",
             f".model ffr d_dff(clk_delay={rise_ps - 2}p rise_delay=1p fall_delay=1p)",
             f".model fff d_dff(clk_delay={fall_ps - 2}p rise_delay=1p fall_delay=1p)",
             ".model dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)",
             ".ends"]
    text = "\n".join(lines) + "\n"
    if drop:
        outputs = "[s0r s1r s0f s1f]"
        text = text.replace(outputs, outputs.replace(drop, f"{drop}_open"))
        text = text.replace("Rload", f"Rdrop {drop} vss 1k\nRload")
    return ENCODER_COMMON + text


@pytest.mark.parametrize("rise_ps, fall_ps", [(100, 150), (150, 100)])
def test_state_encoder_deck_times_the_stub(tmp_path, rise_ps, fall_ps):
    figures = run_deck(tmp_path, "benches/state_encoder.sp", encoder_stub(rise_ps, fall_ps))
    assert figures["errors"] == 0
    assert figures["checks"] == 196
    assert figures["quadrants"] == 4
    # The slower side's delay plus half the output ramp, whichever clock it sits on. The input
    # bridge fires at the first time point past its threshold, up to one 25 ps step of the main
    # run late.
    assert max(rise_ps, fall_ps) + 25 <= figures["tcq_ps"] <= max(rise_ps, fall_ps) + 25 + 27
    # 20 to 80 % of a 50 ps ramp, rising and falling, read between time points up to 25 ps apart
    assert figures["clock_edge_min_ps"] == pytest.approx(30, abs=2)
    assert figures["clock_edge_max_ps"] == pytest.approx(30, abs=2)
    assert figures["glitch_edges"] == 24
    assert -140 < figures["glitch_early_ps"] < -120
    assert 80 < figures["glitch_late_ps"] < 100
    assert figures["supply_ua"] == pytest.approx(100, abs=1)
    # the flops sample the input's mid crossing at the clock's, to within the bisection and a time step
    assert abs(figures["setup_ps"]) < 15
    assert abs(figures["hold_ps"]) < 15
    assert figures["bracket_ok"] == 1
    assert figures["unresolved_mv"] < 1


def test_state_encoder_deck_counts_a_wrong_state(tmp_path):
    figures = run_deck(tmp_path, "benches/state_encoder.sp", encoder_stub(gate="d_xnor"))
    # every check of the main run fails, at the retimer and in the demux, and the probes never pass
    assert figures["errors"] == figures["checks"] == 196
    assert figures["bracket_ok"] == 0


@pytest.mark.parametrize("drop", ["s0r", "s1f"])
def test_state_encoder_deck_counts_a_dead_output(tmp_path, drop):
    figures = run_deck(tmp_path, "benches/state_encoder.sp", encoder_stub(drop=drop))
    # the retimer and its demux miss every 1 that the dead output should carry
    assert figures["errors"] >= 20
    if drop == "s0r":
        assert figures["bracket_ok"] == 0
