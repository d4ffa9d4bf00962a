import ast
import json
from pathlib import Path

import numpy as np
import pytest

from naklock import cosim, prbs, rtl_bench
from naklock.rtl_bench import BenchError

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="rotation_clockwise" classname="logic_cases" file="x.py" lineno="1" time="0.1"/>
    <testcase name="logic_cases.noise_never_locks" classname="logic_cases" time="0.1">
      <failure message="3 of 20 noise seeds locked"/>
    </testcase>
    <testcase name="idle_constant_bits" classname="logic_cases" time="0.1"><error message="crash"/></testcase>
    <testcase name="first_bit_in_word_zero" classname="logic_cases" time="0.1"><skipped/></testcase>
  </testsuite>
</testsuites>
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# CASE RESULTS

def test_case_results_known_answer(tmp_path):
    path = write(tmp_path, "results.xml", RESULTS)
    expected = ("rotation_clockwise", "noise_never_locks", "idle_constant_bits", "first_bit_in_word_zero")
    results = rtl_bench.case_results(path, expected)
    assert results == {"rotation_clockwise": True, "noise_never_locks": False,
                       "idle_constant_bits": False, "first_bit_in_word_zero": False}
    assert list(results) == list(expected)


def test_case_results_keeps_the_expected_order(tmp_path):
    path = write(tmp_path, "results.xml", RESULTS)
    results = rtl_bench.case_results(path, ("noise_never_locks", "rotation_clockwise"))
    assert list(results.items()) == [("noise_never_locks", False), ("rotation_clockwise", True)]


def test_case_results_missing_case_fails(tmp_path):
    path = write(tmp_path, "results.xml", RESULTS)
    with pytest.raises(BenchError, match="calibration_out_of_reach"):
        rtl_bench.case_results(path, ("rotation_clockwise", "calibration_out_of_reach"))


@pytest.mark.parametrize("text", [
    "",
    "<testsuites><testsuite><testcase name='a'>",
    "not xml at all",
])
def test_case_results_garbled_fails(tmp_path, text):
    path = write(tmp_path, "results.xml", text)
    with pytest.raises(BenchError):
        rtl_bench.case_results(path, ("a",))


def test_case_results_nameless_or_twice_fails(tmp_path):
    nameless = write(tmp_path, "nameless.xml", "<testsuites><testsuite><testcase/></testsuite></testsuites>")
    with pytest.raises(BenchError, match="no name"):
        rtl_bench.case_results(nameless, ("a",))
    twice = write(tmp_path, "twice.xml", "<testsuites><testsuite><testcase name='a'/>"
                                         "<testcase name='m.a'/></testsuite></testsuites>")
    with pytest.raises(BenchError, match="twice"):
        rtl_bench.case_results(twice, ("a",))


def test_case_results_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no results"):
        rtl_bench.case_results(tmp_path / "absent.xml", ("a",))


def test_case_list_matches_the_cocotb_cases():
    tree = ast.parse((rtl_bench.CASE_DIR / "logic_cases.py").read_text())
    defined = [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
               and any("test" in ast.unparse(decorator) for decorator in node.decorator_list)]
    assert sorted(defined) == sorted(rtl_bench.CASES)
    assert len(set(rtl_bench.CASES)) == len(rtl_bench.CASES)


# RESET RECORD

def test_reset_result_known_answer(tmp_path):
    path = write(tmp_path, "reset.json", json.dumps({"outputs": 13, "unknown": ["word", "fine"]}))
    assert rtl_bench.reset_result(path) == (2, ["word", "fine"])
    path = write(tmp_path, "clean.json", json.dumps({"outputs": 13, "unknown": []}))
    assert rtl_bench.reset_result(path) == (0, [])


@pytest.mark.parametrize("text", [
    "",
    "{",
    json.dumps({"outputs": 13}),
    json.dumps({"unknown": []}),
    json.dumps({"outputs": 0, "unknown": []}),
    json.dumps({"outputs": 1, "unknown": ["a", "b"]}),
    json.dumps({"outputs": 13, "unknown": "word"}),
])
def test_reset_result_garbled_fails(tmp_path, text):
    path = write(tmp_path, "reset.json", text)
    with pytest.raises(BenchError):
        rtl_bench.reset_result(path)


def test_reset_result_missing_fails(tmp_path):
    with pytest.raises(BenchError, match="no reset record"):
        rtl_bench.reset_result(tmp_path / "absent.json")


# NOTES

def test_notes_known_answer(tmp_path):
    lines = [{"case": "noise_never_locks", "locked": 2, "seeds": 20},
             {"case": "lock_from_ten_percent_starts", "start": "low", "lock_time_us": 31.5},
             {"case": "lock_from_ten_percent_starts", "start": "high", "lock_time_us": 22.25},
             {"case": "lock_from_ten_percent_starts", "start": "none", "lock_time_us": None}]
    path = write(tmp_path, "notes.jsonl", "\n".join(json.dumps(line) for line in lines) + "\n")
    notes = rtl_bench.read_notes(path)
    assert rtl_bench.noise_locked(notes) == 2
    assert rtl_bench.lock_times(notes) == {"low": 31.5, "high": 22.25}


def test_notes_garbled_fails(tmp_path):
    path = write(tmp_path, "notes.jsonl", '{"case": "a"}\n{"case": \n')
    with pytest.raises(BenchError, match="note 2"):
        rtl_bench.read_notes(path)


def test_noise_locked_needs_one_record():
    assert rtl_bench.noise_locked([]) is None
    twice = [{"case": "noise_never_locks", "locked": 0}] * 2
    assert rtl_bench.noise_locked(twice) is None
    assert rtl_bench.noise_locked([{"case": "noise_never_locks", "locked": "0"}]) is None


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        rtl_bench.main([])
    assert stop.value.code != 0


# ERROR COUNT CROSS-CHECK

def received_from(sent, shift, count, flips=()):
    """received[k] = sent[k + shift], with a random lead-in where shift is negative."""
    if shift >= 0:
        received = np.array(sent[shift:shift + count])
    else:
        lead = np.random.default_rng(3).integers(0, 2, -shift)
        received = np.concatenate((lead, sent))[:count]
    received[list(flips)] ^= 1
    return received


@pytest.mark.parametrize("flips", [(), (5,), (5, 700), (5, 300, 301, 700, 999, 1500)])
def test_count_errors_known_answer(flips):
    sent = prbs.prbs31(4000)
    received = received_from(sent, 300, 2000, flips)
    errors, offset = cosim.count_errors(sent, received, 200, 1500)
    assert errors == sum(1 for flip in flips if 200 <= flip < 1700)
    assert offset == 300


@pytest.mark.parametrize("shift", [-300, 41, 300])
def test_count_errors_finds_offsets_both_ways(shift):
    sent = prbs.prbs31(4000)
    received = received_from(sent, shift, 2000)
    errors, offset = cosim.count_errors(sent, received, 1000, 800)
    assert (errors, offset) == (0, shift)


@pytest.mark.parametrize("shift", [-6000, 4321, 9000])
def test_count_errors_finds_long_lags_both_ways(shift):
    # a training from 10 % low leaves the received bits thousands of bits behind the sent ones
    sent = prbs.prbs31(30000)
    flips = (40, 1234, 1235, 7000)
    received = received_from(sent, shift, 14000, flips)
    errors, offset = cosim.count_errors(sent, received, 8000, 3000)
    assert offset == shift
    assert errors == 0
    start = max(1000, 500 - shift)
    errors, offset = cosim.count_errors(sent, received, start, 6000)
    assert (errors, offset) == (sum(1 for flip in flips if start <= flip < start + 6000), shift)
    assert errors > 0


def test_count_errors_takes_the_better_of_two_copies_in_either_order():
    sent = np.array(prbs.prbs31(12000))
    segment = sent[500:1500].copy()
    for clean, damaged in ((3000, 8000), (8000, 3000)):
        stream = sent.copy()
        stream[clean:clean + 1000] = segment
        stream[damaged:damaged + 1000] = segment
        stream[damaged + 10] ^= 1
        stream[damaged + 20] ^= 1
        received = np.concatenate((np.zeros(5000, dtype=int), segment))
        errors, offset = cosim.count_errors(stream, received, 5000, 1000)
        assert (errors, offset) == (0, clean - 5000)


def test_count_errors_on_a_periodic_stream_takes_the_nearest_period():
    sent = prbs.prbs7(3000)
    received = received_from(sent, 300, 2000)
    errors, offset = cosim.count_errors(sent, received, 1000, 800)
    assert errors == 0
    assert offset % 127 == 300 % 127 and abs(offset) <= 63


def test_probe_mismatches_known_answer():
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1])
    probe = np.array([1, 0, 1])
    expected = [int(np.count_nonzero(sent[p:p + 3] != probe)) for p in range(8)]
    assert cosim.probe_mismatches(sent, probe).tolist() == expected
    assert expected == [2, 2, 0, 3, 1, 2, 1, 2]


def test_count_errors_outside_the_search_is_not_found():
    sent = prbs.prbs31(4000)
    received = received_from(sent, 900, 2000)
    errors, _ = cosim.count_errors(sent, received, 1000, 800, search=100)
    assert errors > 200


def test_count_errors_inverted_stream_counts_every_bit():
    sent = prbs.prbs31(3000)
    received = 1 - np.array(sent[:2000])
    errors, _ = cosim.count_errors(sent, received, 0, 1000, probe=1000)
    assert errors > 400


@pytest.mark.parametrize("start, count", [(-1, 10), (0, 0), (1990, 20)])
def test_count_errors_bad_segment_fails(start, count):
    sent = prbs.prbs7(3000)
    with pytest.raises(cosim.CosimError):
        cosim.count_errors(sent, sent[:2000], start, count)


def test_count_errors_garbled_bits_fail():
    sent = prbs.prbs7(300)
    with pytest.raises(cosim.CosimError):
        cosim.count_errors(sent, [0, 1, 2] * 50, 0, 100)
    with pytest.raises(cosim.CosimError):
        cosim.count_errors(sent, [0.5, 1.0] * 75, 0, 100)
    with pytest.raises(cosim.CosimError):
        cosim.count_errors(sent[:-1] + [-1], sent, 0, 100)
    with pytest.raises(cosim.CosimError):
        cosim.count_errors(np.zeros((2, 150)), sent, 0, 100)
    with pytest.raises(cosim.CosimError, match="too few"):
        cosim.count_errors(sent[:50], sent, 0, 100)


def test_build_parameters_by_band_width():
    assert cosim.build_parameters(4) == {"BAND_WIDTH": 4}
    assert cosim.build_parameters(3) == {"BAND_WIDTH": 3, "START_BAND": 3, "BAND_MAX": 7}
    for width in (2, 5, None):
        with pytest.raises(cosim.CosimError, match="band_width"):
            cosim.build_parameters(width)


def test_signed16():
    assert cosim.signed16(0x0005) == 5
    assert cosim.signed16(0xFFFB) == -5
    assert cosim.signed16(0x8000) == -32768


# RUNS

class RecordingRunner:
    """Stands in for the cocotb runner: reads the job as the simulator would, from its own folder."""

    def __init__(self):
        self.calls = []

    def test(self, **arguments):
        self.calls.append(arguments)
        import pickle

        folder = Path(arguments["test_dir"])
        request_path = folder / arguments["extra_env"][cosim.REQUESTS_ENV]
        with open(request_path, "rb") as handle:
            job = pickle.load(handle)
        with open(folder / job["results"], "wb") as handle:
            pickle.dump([{"request": request} for request in job["requests"]], handle)


def test_run_resolves_a_relative_build_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "work").mkdir()
    runner = RecordingRunner()
    requests = [{"pattern": "prbs7", "seed": 3}]
    results = cosim.run(runner, "work", None, requests)
    assert results == [{"request": requests[0]}]
    arguments = runner.calls[0]
    assert Path(arguments["build_dir"]).is_absolute()
    assert Path(arguments["extra_env"][cosim.REQUESTS_ENV]).is_absolute()
    assert Path(arguments["build_dir"]) == tmp_path / "work"


def test_run_without_results_fails(tmp_path):
    class SilentRunner:
        def test(self, **arguments):
            pass

    with pytest.raises(cosim.CosimError, match="no results"):
        cosim.run(SilentRunner(), tmp_path, None, [{}])
