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
