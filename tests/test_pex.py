import pytest

from pathlib import Path

from naklock import pex

CASES = Path(__file__).parent / "cases" / "pex"
SCHEMATIC = ".subckt top vdd vss in\n+ out a\nX1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"


def merged():
    text, summary = pex.build((CASES / "fingers.spice").read_text(), SCHEMATIC, "top")
    return text, summary, {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XC"}


def params(fields):
    return {k: float(v) for k, _, v in (f.partition("=") for f in fields if "=" in f)}


def test_three_fingers_become_one_device_with_their_total_junctions():
    _, summary, lines = merged()
    x0 = lines["X0"]
    assert x0[1:5] == ["a", "g", "b", "vdd"]
    p = params(x0)
    assert p["m"] == 3
    # drain a: 0.5 + 0.3 (X1's source is a) + 0.1; source b: 2.0 + 0 + 0
    assert p["ad"] * 3 == pytest.approx(0.9)
    assert p["as"] * 3 == pytest.approx(2.0)
    # perimeters beyond the gate edge (w = 1): drain (3 - 1) + (2 - 1) + 0, source (10 - 1) + 0 + 0
    assert (p["pd"] - 1) * 3 == pytest.approx(3.0)
    assert (p["ps"] - 1) * 3 == pytest.approx(9.0)
    assert "X1" not in lines and "X2" not in lines


def test_other_gate_and_other_width_stay_apart():
    _, _, lines = merged()
    assert params(lines["X3"])["m"] == 1
    assert params(lines["X4"])["w"] == 2 and params(lines["X4"])["m"] == 1


def test_varactor_fingers_keep_their_total_area():
    _, _, lines = merged()
    p = params(lines["X5"])
    assert p["m"] == 2
    assert (p["ad"] + p["as"]) * 2 == pytest.approx(1.0)
    # beyond the gate edge: (2 - 1) + (4 - 1) on one side, (2 - 1) + 0 on the other
    assert (p["pd"] - 1) * 2 == pytest.approx(4.0)
    assert (p["ps"] - 1) * 2 == pytest.approx(1.0)


def test_perimeters_within_the_gate_edge_stay_zero():
    flat = (".subckt t a b\nX0 a g b b sky130_fd_pr__nfet_01v8 ad=1 pd=0.5 as=1 ps=0 w=1 l=1\n"
            "X1 a g b b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=0 w=1 l=1\n.ends\n")
    text, _ = pex.build(flat, ".subckt t a b\n.ends\n", "t")
    p = params(next(l.split() for l in text.splitlines() if l.startswith("X0")))
    assert p["pd"] == 0 and p["ps"] == 0 and p["m"] == 2


def test_summary_counts_fingers_devices_and_capacitance():
    _, summary, _ = merged()
    assert summary["fingers"] == 7
    assert summary["devices"] == 4
    assert summary["capacitors"] == 2
    assert summary["capacitance_ff"] == pytest.approx(251.5)


def test_ports_take_the_schematic_order_and_hash_nets_get_plain_names():
    text, _, lines = merged()
    assert ".subckt top vdd vss in out a" in text
    assert "#" not in text
    assert lines["X7"][1] == lines["C1"][1] == "n_a_1"
    assert lines["C1"][3] == "0.25p"


def test_a_multiplier_on_input_counts_as_fingers():
    flat = (".subckt t a b\nX0 a g b b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1 m=2\n"
            "X1 a g b b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1\n.ends\n")
    text, summary = pex.build(flat, ".subckt t a b\n.ends\n", "t")
    p = params(next(l.split() for l in text.splitlines() if l.startswith("X0")))
    assert summary["fingers"] == 3 and p["m"] == 3
    assert p["ad"] == pytest.approx(1.0)
    assert p["pd"] == pytest.approx(4.0)


@pytest.mark.parametrize("flat, message", [
    (".subckt t a b\nX0 a g b b sky130_fd_pr__nfet_01v8 ad=1 w=1 l=1\n", "no complete"),
    (".subckt t a b\nX0 a g b b sky130_fd_pr__nfet_01v8 ad=1 w=1\n.ends\n", "no w or l"),
    (".subckt t a b\nX0 a g b b sky130_fd_pr__nfet_01v8 ad=x w=1 l=1\n.ends\n", "not a number"),
    (".subckt t a b\nR0 a b 10\n.ends\n", "unread line"),
    (".subckt t a b\nC0 a b\n.ends\n", "unread line"),
    (".subckt t a\nC0 a b 1f\n.ends\n", "ports differ"),
    ("", "no complete"),
])
def test_garbled_or_mismatched_input_fails(flat, message):
    with pytest.raises(pex.PexError, match=message):
        pex.build(flat, ".subckt t a b\n.ends\n", "t")


def test_missing_schematic_cell_fails():
    with pytest.raises(pex.PexError, match="no .subckt top"):
        pex.build((CASES / "fingers.spice").read_text(), ".subckt other a\n.ends\n", "top")


def test_missing_file_fails(tmp_path, capsys):
    assert pex.main(["--flat", str(tmp_path / "none.spice"), "--out", str(tmp_path / "o.spice")]) == 1
    assert "pex:" in capsys.readouterr().err
