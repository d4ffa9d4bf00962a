from pathlib import Path

import pytest

from naklock import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def rows(monkeypatch):
    monkeypatch.setattr(datasheet, "CONFIGS", ("signoff/top.toml",))
    return datasheet.table(CASES, CASES / "runs", "a test run")


def test_every_row_with_its_figures_limit_and_view(monkeypatch):
    text = rows(monkeypatch)
    assert "a test run" in text
    gain = text.split("gain (top)")[1].split("* -")[0]
    assert "at least 10 dB" in gain
    assert "12.5 dB at typical; 11.25 dB at slow -40 C" in gain
    assert "extracted DCO, other blocks schematic" in gain
    delay = text.split("delay (top)")[1]
    assert "at most 300 ps (stretch)" in delay
    assert "not measured in this run" in delay


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,typical,lots,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\ngain,1\n")
    with pytest.raises(datasheet.DatasheetError, match="not a table"):
        datasheet.read_values(path)


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CONFIGS", ("signoff/top.toml",))
    with pytest.raises(OSError):
        datasheet.table(CASES, tmp_path, "none")
