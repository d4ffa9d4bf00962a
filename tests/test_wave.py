from pathlib import Path

import numpy as np
import pytest

from naklock.wave import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases" / "measure"


def test_reads_ngspice_table():
    t, columns = read_wrdata(CASES / "rc_pulse.txt", required=["v(in)", "v(out)", "i(vin)"], t_stop=20e-9)
    assert t[0] == 0.0
    assert t[-1] == pytest.approx(20e-9)
    assert set(columns) == {"v(in)", "v(out)", "i(vin)"}
    assert all(len(column) == len(t) for column in columns.values())

    # 1k into 1p: about 5 time constants of charge by the end of the 1.8 V pulse
    assert np.interp(6.0e-9, t, columns["v(out)"]) == pytest.approx(1.8 * (1 - np.exp(-4.95)), rel=0.01)
    assert np.interp(16.0e-9, t, columns["v(out)"]) == pytest.approx(1.8 * (1 - np.exp(-4.95)) * (1 - np.exp(-4.95)), rel=0.02)

    # the source delivers while the output charges, which ngspice reports as negative
    current = -(columns["v(in)"] - columns["v(out)"]) / 1e3
    assert np.allclose(columns["i(vin)"], current, atol=2e-6)
    assert np.interp(3e-9, t, columns["i(vin)"]) < -1e-4


def test_names_match_without_case():
    t, columns = read_wrdata(CASES / "rc_pulse.txt", required=["V(OUT)"])
    assert np.array_equal(columns["V(OUT)"], columns["v(out)"])


def test_short_table_without_t_stop_is_read():
    t, _ = read_wrdata(CASES / "truncated.txt", required=["v(out)"])
    assert t[-1] < 11e-9


@pytest.mark.parametrize("name, required, t_stop, message", [
    ("absent.txt", [], None, "no such file"),
    ("empty.txt", [], None, "empty file"),
    ("header_only.txt", [], None, "fewer than two data rows"),
    ("rc_pulse.txt", ["v(out)", "v(nowhere)"], None, "missing column"),
    ("nonnumeric.txt", [], None, "non-numeric"),
    ("nan.txt", [], None, "NaN"),
    ("short_row.txt", [], None, "3 fields"),
    ("cut_line.txt", [], None, "2 fields"),
    ("time_back.txt", [], None, "time does not increase"),
    ("time_single.txt", [], None, "fewer than two distinct times"),
    ("truncated.txt", [], 20e-9, "before t_stop"),
    ("rc_pulse.txt", [], 25e-9, "before t_stop"),
    ("no_singlescale.txt", [], None, "repeated column"),
    ("rc_pulse.sp", [], None, "header must start with 'time'"),
])
def test_bad_tables_fail(name, required, t_stop, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, required=required, t_stop=t_stop)


def test_line_number_in_message():
    with pytest.raises(MeasureError, match=r"nonnumeric.txt:11:"):
        read_wrdata(CASES / "nonnumeric.txt")
    with pytest.raises(MeasureError, match=r"nan.txt:21:"):
        read_wrdata(CASES / "nan.txt")


def test_repeated_print_times_keep_the_last_row():
    t, columns = read_wrdata(CASES / "time_repeated.txt", required=["v(out)"])
    assert list(t) == [0.0, 1e-9, 2.497459e-9, 3e-9]
    assert list(columns["v(out)"]) == [0.0, 0.1, 0.4, 0.5]
