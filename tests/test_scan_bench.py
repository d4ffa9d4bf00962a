import numpy as np
import pytest

from naklock import prbs, scan_bench
from naklock.scan_bench import ScanError


def scan_from(data, phase, count, lag=None):
    """Scan bits as the lane's pipeline lines them up with the data stream."""
    lag = scan_bench.DATA_LAG[phase] if lag is None else lag
    return [data[2 * n + lag] if 0 <= 2 * n + lag < len(data) else 0 for n in range(count)]


DATA = prbs.prbs7(200)


# CODES

def test_scan_code_retimes_on_ck4_around_phase_0():
    assert [scan_bench.scan_code(k) for k in range(8)] == [8, 9, 2, 3, 4, 5, 14, 15]


@pytest.mark.parametrize("phase", [-1, 8, 2.0, True, "3"])
def test_scan_code_rejects_bad_phase(phase):
    with pytest.raises(ScanError):
        scan_bench.scan_code(phase)


# MISMATCHES

@pytest.mark.parametrize("phase", range(8))
def test_aligned_scan_has_no_mismatch(phase):
    scan = scan_from(DATA, phase, 90)
    assert scan_bench.step_mismatches(scan, DATA, phase, 8, 64) == 0


def test_mismatch_count_is_exact():
    scan = scan_from(DATA, 4, 90)
    for n in (10, 20, 21):
        scan[n] ^= 1
    assert scan_bench.step_mismatches(scan, DATA, 4, 8, 64) == 3
    assert scan_bench.step_mismatches(scan, DATA, 4, 22, 64) == 0


def test_lag_of_wrong_sign_is_caught():
    # phase 3 lines up with the odd bit after the scan slot, never the one before
    scan = scan_from(DATA, 3, 90, lag=-1)
    assert scan_bench.step_mismatches(scan, DATA, 3, 8, 64) > 10


def test_even_and_odd_bits_are_not_confused():
    # every scan bit on the odd bit when the phase samples the even one
    scan = scan_from(DATA, 0, 90, lag=1)
    assert scan_bench.step_mismatches(scan, DATA, 0, 8, 64) > 10


def test_late_phases_go_with_the_next_d0():
    # phases 6 and 7 are retimed a cycle late, which lines them up with D0 of the same word
    assert scan_bench.DATA_LAG[6] == scan_bench.DATA_LAG[7] == 0
    scan = scan_from(DATA, 7, 90, lag=-2)
    assert scan_bench.step_mismatches(scan, DATA, 7, 8, 64) > 10


def test_best_lag_finds_the_pipeline():
    for phase in range(8):
        scan = scan_from(DATA, phase, 90)
        assert scan_bench.best_lag(scan, DATA, phase, 8, 64) == (scan_bench.DATA_LAG[phase], 0)


@pytest.mark.parametrize("scan, data", [
    ([0, 1, 2, 1], [0, 1] * 10),
    ([], [0, 1] * 10),
    ("0101", [0, 1] * 10),
    ([0, 1, 1, 0], [0.5, 1] * 10),
    ([[0, 1], [1, 0]], [0, 1] * 10),
    ([True, False, True, False], [0, 1] * 10),
])
def test_garbled_bits_fail(scan, data):
    with pytest.raises(ScanError):
        scan_bench.step_mismatches(scan, data, 0, 0, 2)


def test_window_outside_the_streams_fails():
    scan = scan_from(DATA, 0, 90)
    with pytest.raises(ScanError):
        scan_bench.step_mismatches(scan, DATA, 0, 0, 4, lag=-1)     # data bit -1
    with pytest.raises(ScanError):
        scan_bench.step_mismatches(scan, DATA, 0, 80, 20)           # past the scan bits
    with pytest.raises(ScanError):
        scan_bench.step_mismatches(scan, DATA, 0, 8, 0)


# WIDTH

def test_width_of_a_centred_eye():
    # places 3, 0 and 1 open on both bits: six open steps make 0.75 UI, not 1.5
    counts = [0, 0, 5, 0, 0, 0, 6, 0]
    assert scan_bench.scanned_width_ui(counts) == pytest.approx(0.75)


def test_width_takes_the_worse_bit_in_both_orders():
    assert scan_bench.scanned_width_ui([0, 0, 5, 0, 0, 3, 6, 0]) == pytest.approx(0.5)
    assert scan_bench.scanned_width_ui([0, 3, 5, 0, 0, 0, 6, 0]) == pytest.approx(0.5)


def test_width_runs_across_the_ui_boundary():
    assert scan_bench.scanned_width_ui([0, 4, 4, 0, 0, 4, 4, 0]) == pytest.approx(0.5)
    assert scan_bench.scanned_width_ui([0, 4, 0, 4, 0, 4, 0, 4]) == pytest.approx(0.25)


def test_width_ends():
    assert scan_bench.scanned_width_ui([0] * 8) == pytest.approx(1.0)
    assert scan_bench.scanned_width_ui([1] * 8) == 0.0


@pytest.mark.parametrize("counts", [
    [0] * 7,
    [0] * 9,
    [0, 0, 0, -1, 0, 0, 0, 0],
    [0, 0, 0, float("nan"), 0, 0, 0, 0],
    [0.0] * 8,
    ["0"] * 8,
    [False] * 8,
    None,
])
def test_garbled_counts_fail(counts):
    with pytest.raises(ScanError):
        scan_bench.scanned_width_ui(counts)


# STEP PLAN

def test_plan_drops_the_word_after_each_change():
    loads = 10e-9 + np.arange(60) * 6.4e-9
    changes = [loads[3 + 5 * (step - 1)] + 3.2e-9 for step in range(1, 8)]
    plan = scan_bench.step_plan(loads, changes)
    assert plan[0] == [0, 1, 2, 3]
    assert plan[1] == [5, 6, 7, 8]
    assert plan[7] == [35, 36, 37, 38]


def test_plan_past_the_words_read_fails():
    loads = 10e-9 + np.arange(30) * 6.4e-9
    changes = [loads[3 + 5 * (step - 1)] + 3.2e-9 for step in range(1, 6)] + [1e-6, 2e-6]
    with pytest.raises(ScanError):
        scan_bench.step_plan(loads, changes)


# DECK

def test_deck_puts_scan_select_on_pwl_sources(tmp_path):
    env = {"vdd": 1.8, "corner": "typical", "header": str(tmp_path / "h.spice"),
           "netlist": str(tmp_path / "n.spice")}
    pwl = ("0 0.9 1e-9 0.9", "0 0.9 1e-9 0.9")
    deck = scan_bench.scan_deck(env, 11, [(0.0, 5)], 3, pwl, 6, "test")
    lines = deck.splitlines()
    assert "Vsel0 sel0_src 0 PWL(0.00000e+00 0.0000)" in lines
    assert "Vsel1 sel1_src 0 PWL(0.00000e+00 1.8000)" in lines
    assert "Vsel3 sel3_src 0 PWL(0.00000e+00 1.8000)" in lines
    assert "Rsel3 sel3_src sel3 1k" in lines


def test_best_lag_keeps_to_the_streams():
    scan = scan_from(DATA, 7, 100)
    assert scan_bench.best_lag(scan, DATA, 7, 84, 16) == (0, 0)
    with pytest.raises(ScanError):
        scan_bench.best_lag(scan, DATA, 7, 84, 16, lags=[20])
