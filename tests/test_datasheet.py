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
    delay = text.split("delay (top)")[1].split("* -")[0]
    assert "at most 300 ps (stretch)" in delay
    assert "no figure in this run (1 of 2 runs gave no value)" in delay
    noise = text.split("noise (top)")[1]
    assert "not measured in this run" in noise
    assert "no figure" not in noise


def test_about_taken_from_an_earlier_configuration(monkeypatch):
    monkeypatch.setattr(datasheet, "CONFIGS", ("signoff/top.toml", "signoff/again.toml"))
    text = datasheet.table(CASES, CASES / "runs", "a test run")
    assert "gain (again): small-signal gain" in text


def test_garbled_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CONFIGS", ("signoff/top.toml",))
    runs = tmp_path / "runs" / "top"
    (runs / "spec").mkdir(parents=True)
    (runs / "spec" / "values.csv").write_text((CASES / "runs" / "top" / "spec" / "values.csv").read_text())
    (runs / "report.json").write_text("{not json")
    with pytest.raises(datasheet.DatasheetError, match="no spec items"):
        datasheet.table(CASES, tmp_path / "runs", "none")


def test_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CONFIGS", ("signoff/top.toml",))
    runs = tmp_path / "runs" / "top"
    (runs / "spec").mkdir(parents=True)
    (runs / "spec" / "values.csv").write_text((CASES / "runs" / "top" / "spec" / "values.csv").read_text())
    with pytest.raises(OSError):
        datasheet.table(CASES, tmp_path / "runs", "none")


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
