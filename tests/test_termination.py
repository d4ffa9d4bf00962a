from pathlib import Path

import pytest

from naklock import termination
from naklock.termination import TrimError

CASES = Path(__file__).parent / "cases" / "termination"


def typical_lines():
    return (CASES / "typical.log").read_text().splitlines()


# PARSING

def test_typical_log_gives_every_code():
    table = termination.code_table(termination.parse_figures(typical_lines()))
    assert sorted(table) == list(range(8))
    assert table[0] == pytest.approx((128.939, 128.864, 0.647648))
    assert table[7][0] == pytest.approx(76.9294)
    assert all(table[k][0] > table[k + 1][0] for k in range(7))


def test_typical_log_chooses_code_3():
    table = termination.code_table(termination.parse_figures(typical_lines()))
    code, ohms = termination.choose({k: row[0] for k, row in table.items()})
    assert code == 3
    assert ohms == pytest.approx(100.067)


def test_prompt_prefix_is_read():
    figures = termination.parse_figures(["ngspice 12 -> rdiff_ohm_code4 = 1.0e+02"])
    assert figures == {"rdiff_ohm_code4": 100.0}


def test_missing_code_fails():
    lines = [line for line in typical_lines() if not line.startswith("rdiff_hf_ohm_code5")]
    with pytest.raises(TrimError, match="rdiff_hf_ohm_code5"):
        termination.code_table(termination.parse_figures(lines))


def test_empty_log_fails():
    with pytest.raises(TrimError):
        termination.code_table(termination.parse_figures([]))


def test_garbled_number_fails():
    lines = [line.replace("= 100.067", "= 1O0.067") for line in typical_lines()]
    with pytest.raises(TrimError, match="not a number"):
        termination.parse_figures(lines)


def test_nan_fails():
    lines = [line.replace("= 100.067", "= nan") for line in typical_lines()]
    with pytest.raises(TrimError):
        termination.parse_figures(lines)


def test_repeated_figure_fails():
    lines = typical_lines() + ["rdiff_ohm_code3 = 99.0"]
    with pytest.raises(TrimError, match="twice"):
        termination.parse_figures(lines)


def test_negative_resistance_fails():
    lines = [line.replace("= 100.067", "= -100.067") for line in typical_lines()]
    with pytest.raises(TrimError, match="not positive"):
        termination.code_table(termination.parse_figures(lines))


def test_code_outside_trim_fails():
    lines = typical_lines() + ["rdiff_ohm_code8 = 70.0"]
    with pytest.raises(TrimError, match="outside"):
        termination.code_table(termination.parse_figures(lines))


# CHOICE

def test_nearest_below_and_above_in_both_orders():
    assert termination.choose({0: 111.0, 1: 90.5}) == (1, 90.5)
    assert termination.choose({1: 90.5, 0: 111.0}) == (1, 90.5)
    assert termination.choose({4: 96.0, 5: 89.0}) == (4, 96.0)
    assert termination.choose({5: 89.0, 4: 96.0}) == (4, 96.0)


def test_not_the_extreme_code():
    resistances = {k: 160.0 - 10.0 * k for k in range(8)}
    assert termination.choose(resistances) == (6, 100.0)
    assert termination.choose(dict(reversed(list(resistances.items())))) == (6, 100.0)


def test_tie_takes_the_lower_code():
    assert termination.choose({3: 96.0, 2: 104.0}) == (2, 104.0)
    assert termination.choose({2: 104.0, 3: 96.0}) == (2, 104.0)


def test_choice_rejects_bad_input():
    with pytest.raises(TrimError):
        termination.choose({})
    with pytest.raises(TrimError):
        termination.choose({9: 100.0})
    with pytest.raises(TrimError):
        termination.choose({0: float("nan"), 1: 100.0})
    with pytest.raises(TrimError):
        termination.choose({0: 0.0})


# DECK AND ENTRY

def test_deck_drives_every_trim_bit():
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.71, "corner": "slow"}
    deck = termination.trim_deck(env)
    assert "Xterm inp inn vcm trim0 trim1 trim2 vdd vss termination" in deck
    for bit in range(3):
        assert f"alter Vtrim{bit} dc = $&level" in deck
        assert f"(floor(code / {1 << bit}) % 2) * 1.71" in deck


def test_main_without_environment_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert termination.main([]) == 1
    assert "missing environment" in capsys.readouterr().err
