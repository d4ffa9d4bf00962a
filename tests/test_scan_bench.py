import os
import time

import numpy as np
import pytest

from naklock import eye_scan, prbs, scan_bench
from naklock.scan_bench import ScanError


def scan_from(data, phase, count, lag=None):
    """Scan bits as the lane's pipeline lines them up with the data stream."""
    lag = eye_scan.data_lag(phase) if lag is None else lag
    return [data[2 * n + lag] if 0 <= 2 * n + lag < len(data) else 0 for n in range(count)]


DATA = prbs.prbs7(200)
STEP = np.arange(8, 72)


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
    assert scan_bench.step_mismatches(scan, DATA, phase, STEP) == 0


def test_mismatch_count_is_exact():
    scan = scan_from(DATA, 4, 90)
    for n in (10, 20, 21):
        scan[n] ^= 1
    assert scan_bench.step_mismatches(scan, DATA, 4, STEP) == 3
    assert scan_bench.step_mismatches(scan, DATA, 4, [10, 11, 21, 30]) == 2
    assert scan_bench.step_mismatches(scan, DATA, 4, np.arange(22, 86)) == 0


def test_the_table_is_the_logic_table():
    # phases 1 and 2 go with D180 and phase 5 with the next D0, past the nominal places
    scan = scan_from(DATA, 5, 90, lag=2)
    assert scan_bench.step_mismatches(scan, DATA, 5, STEP) == 0
    for phase, nominal in ((1, 0), (2, 0), (5, 1)):
        scan = scan_from(DATA, phase, 90, lag=nominal)
        assert scan_bench.step_mismatches(scan, DATA, phase, STEP) > 10


def test_lag_of_wrong_sign_is_caught():
    # phase 3 lines up with the odd bit after the scan slot, never the one before
    scan = scan_from(DATA, 3, 90, lag=-1)
    assert scan_bench.step_mismatches(scan, DATA, 3, STEP) > 10


def test_even_and_odd_bits_are_not_confused():
    # every scan bit on the odd bit when the phase samples the even one
    scan = scan_from(DATA, 0, 90, lag=1)
    assert scan_bench.step_mismatches(scan, DATA, 0, STEP) > 10


def test_late_phases_go_with_the_next_d0():
    # phases 6 and 7 are retimed a cycle late, which lines them up with D0 of the same word
    assert eye_scan.data_lag(6) == eye_scan.data_lag(7) == 0
    scan = scan_from(DATA, 7, 90, lag=-2)
    assert scan_bench.step_mismatches(scan, DATA, 7, STEP) > 10


def test_best_lag_finds_the_pipeline():
    for phase in range(8):
        scan = scan_from(DATA, phase, 90)
        assert scan_bench.best_lag(scan, DATA, phase, STEP) == (eye_scan.data_lag(phase), 0)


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
        scan_bench.step_mismatches(scan, data, 0, [0, 1])


@pytest.mark.parametrize("bits", [[], [0.0, 1.0], [True, False], "01", [[0, 1]], None])
def test_garbled_indices_fail(bits):
    with pytest.raises(ScanError):
        scan_bench.step_mismatches(scan_from(DATA, 0, 90), DATA, 0, bits)


def test_window_outside_the_streams_fails():
    scan = scan_from(DATA, 0, 90)
    with pytest.raises(ScanError):
        scan_bench.step_mismatches(scan, DATA, 0, [0, 1, 2], lag=-1)    # data bit -1
    with pytest.raises(ScanError):
        scan_bench.step_mismatches(scan, DATA, 0, np.arange(80, 100))   # past the scan bits
    with pytest.raises(ScanError):
        scan_bench.step_mismatches(scan, DATA, 0, [-1, 0])
    with pytest.raises(ScanError):
        scan_bench.step_mismatches(scan, DATA[:100], 5, [48, 49])      # data bit 100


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


# COMPARED BITS

PERIOD = 1.6e-9
LOADS = 10e-9 + np.arange(40) * 4 * PERIOD


def windows(first=20e-9, cycles=10):
    changes = [first + step * cycles * PERIOD for step in range(1, 8)]
    return ([first] + [change + scan_bench.SETTLE for change in changes],
            changes + [changes[-1] + cycles * PERIOD])


def test_bits_of_a_step_are_known():
    # bit n is captured from 3.6 + 1.6 n ns on, sampled from 2.2 + 1.6 n ns and captured by 5.2 + 1.6 n
    starts, ends = windows()
    plan = scan_bench.step_bits(LOADS, PERIOD, starts, ends)
    assert [len(bits) for bits in plan] == [8, 8, 8, 8, 8, 8, 8, 8]
    assert list(plan[0]) == list(range(12, 20))
    assert list(plan[1]) == list(range(22, 30))
    assert list(plan[7]) == list(range(82, 90))


def test_bits_follow_a_late_change():
    # the change one period later loses the bit on either side of it to the neighbouring steps
    starts, ends = windows()
    early = scan_bench.step_bits(LOADS, PERIOD, starts, ends)
    ends[0] += PERIOD
    starts[1] += PERIOD
    late = scan_bench.step_bits(LOADS, PERIOD, starts, ends)
    assert list(late[0]) == list(early[0]) + [20]
    assert list(late[1]) == list(early[1])[1:]


def test_bits_sampled_before_the_change_are_dropped():
    starts, ends = windows()
    plan = scan_bench.step_bits(LOADS, PERIOD, starts, ends)
    for step, bits in enumerate(plan):
        word, slot = np.divmod(bits, 4)
        earliest = LOADS[word] - (4 - slot) * PERIOD
        assert (earliest - scan_bench.CAPTURE_LATENCY > starts[step]).all()
        assert (earliest + PERIOD < ends[step]).all()


def test_short_step_fails():
    starts, ends = windows(cycles=3)
    with pytest.raises(ScanError):
        scan_bench.step_bits(LOADS, PERIOD, starts, ends)


def test_steps_past_the_words_read_fail():
    starts, ends = windows(first=200e-9)
    with pytest.raises(ScanError):
        scan_bench.step_bits(LOADS, PERIOD, starts, ends)


@pytest.mark.parametrize("loads, period, cut", [
    (LOADS[::-1], PERIOD, 0),
    (np.where(np.arange(40) == 5, np.nan, LOADS), PERIOD, 0),
    ([], PERIOD, 0),
    (LOADS, 0.0, 0),
    (LOADS, -PERIOD, 0),
    (LOADS, PERIOD, 1),
])
def test_garbled_loads_and_windows_fail(loads, period, cut):
    starts, ends = windows()
    with pytest.raises(ScanError):
        scan_bench.step_bits(loads, period, starts[cut:], ends[cut:])


def test_window_that_closes_before_it_opens_fails():
    starts, ends = windows()
    starts[3], ends[3] = ends[3], starts[3]
    with pytest.raises(ScanError):
        scan_bench.step_bits(LOADS, PERIOD, starts, ends)


# OFFSET AND CPU

def test_offset_bits():
    assert scan_bench.offset_bits(0) == [0] * 7
    assert scan_bench.offset_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    assert scan_bench.offset_bits(-5) == [1, 0, 1, 0, 0, 0, 1]
    assert scan_bench.offset_bits(-63) == [1] * 7
    for code in (64, -64, 1.0, True, "3"):
        with pytest.raises(ScanError):
            scan_bench.offset_bits(code)


def test_process_cpu_reads_this_process():
    before = time.process_time()
    cpu = scan_bench.process_cpu(os.getpid())
    assert abs(cpu - before) < 0.5


def test_process_cpu_of_a_missing_process_fails():
    with pytest.raises(ScanError):
        scan_bench.process_cpu(2 ** 30)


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


def test_deck_sets_the_offset_code(tmp_path):
    env = {"vdd": 1.8, "corner": "typical", "header": str(tmp_path / "h.spice"),
           "netlist": str(tmp_path / "n.spice")}
    pwl = ("0 0.9 1e-9 0.9", "0 0.9 1e-9 0.9")
    lines = scan_bench.scan_deck(env, 11, [(0.0, 5)], 3, pwl, 0, "test", offset=-6).splitlines()
    assert "Voff0 off0_src 0 0.0000" in lines
    assert "Voff1 off1_src 0 1.8000" in lines
    assert "Voff2 off2_src 0 1.8000" in lines
    assert "Voff6 off6_src 0 1.8000" in lines
    assert "Vsel3 sel3_src 0 PWL(0.00000e+00 1.8000)" in lines


def test_best_lag_keeps_to_the_streams():
    scan = scan_from(DATA, 7, 100)
    assert scan_bench.best_lag(scan, DATA, 7, np.arange(84, 100)) == (0, 0)
    with pytest.raises(ScanError):
        scan_bench.best_lag(scan, DATA, 7, np.arange(84, 100), lags=[20])


@pytest.mark.parametrize("text", ["x", "1.5", "64", ""])
def test_garbled_offset_setting_fails(monkeypatch, text):
    monkeypatch.setenv(scan_bench.OFFSET_ENV, text)
    with pytest.raises(ScanError):
        scan_bench.main([])
