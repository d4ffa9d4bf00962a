import argparse
import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from naklock import cosim

ROOT = Path(__file__).resolve().parent.parent
CASE_DIR = ROOT / "tests" / "cocotb"
CASE_MODULE = "logic_cases"
RESET_MODULE = "reset_case"
CASES = (
    "rotation_clockwise",
    "rotation_counter_clockwise",
    "rotation_quadrant_steps",
    "rotation_opposite_jump",
    "idle_constant_bits",
    "idle_opposite_offsets",
    "noise_never_locks",
    "prbs7_small_offsets_lock",
    "calibration_out_of_reach",
    "band_limits_stop_search",
    "lock_from_ten_percent_starts",
    "search_from_reset_codes",
    "first_window_on_start_codes",
    "prbs7_injected_errors",
    "prbs31_injected_errors",
    "first_bit_in_word_zero",
    "proportional_path_latency",
    "fine_rail_moves_band",
    "eye_scan_known_eye",
    "eye_scan_directed_counts",
    "rotation_counts_match_model",
)


class BenchError(RuntimeError):
    pass


# RESULTS

def case_results(path, expected):
    """Pass (True) or miss (False) for each expected case from a cocotb results file."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path} is not XML: {error}") from None
    results = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"a test case in {path} has no name")
        name = name.rsplit(".", 1)[-1]
        if name in results:
            raise BenchError(f"case {name} appears twice in {path}")
        missed = any(child.tag in ("failure", "error", "skipped") for child in case)
        results[name] = not missed
    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)} in {path}")
    return {name: results[name] for name in expected}


def reset_result(path):
    """Number of outputs unknown after reset, from the reset case's own record."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no reset record {path}")
    try:
        record = json.loads(path.read_text())
        unknown = record["unknown"]
        outputs = int(record["outputs"])
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"reset record {path} is garbled: {error}") from None
    if not isinstance(unknown, list) or outputs <= 0 or len(unknown) > outputs:
        raise BenchError(f"reset record {path} is garbled")
    return len(unknown), unknown


def read_notes(path):
    path = Path(path)
    if not path.exists():
        return []
    notes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            notes.append(json.loads(line))
        except ValueError:
            raise BenchError(f"note {number} in {path} is garbled") from None
    return notes


def noise_locked(notes):
    found = [entry for entry in notes if entry.get("case") == "noise_never_locks"]
    if len(found) != 1 or not isinstance(found[0].get("locked"), int):
        return None
    return found[0]["locked"]


def lock_times(notes):
    times = {}
    for entry in notes:
        if entry.get("case") == "lock_from_ten_percent_starts" and entry.get("lock_time_us") is not None:
            times[entry["start"]] = entry["lock_time_us"]
    return times


# RUNS

def add_case_path():
    # the runner hands this process's sys.path to the simulator as its PYTHONPATH
    for folder in (str(ROOT), str(CASE_DIR)):
        if folder not in sys.path:
            sys.path.insert(0, folder)


def run_cases(work, cases):
    add_case_path()
    build_dir = work / "verilator"
    runner = cosim.build(build_dir)
    notes = work / "notes.jsonl"
    notes.unlink(missing_ok=True)
    results = build_dir / "cases.xml"
    results.unlink(missing_ok=True)
    runner.test(
        test_module=CASE_MODULE, hdl_toplevel=cosim.TOPLEVEL, build_dir=build_dir, test_dir=build_dir,
        testcase=list(cases), timescale=("1ps", "1ps"), results_xml=str(results),
        extra_env={"NAKLOCK_RTL_NOTES": str(notes)},
        log_file=build_dir / "cases.log")
    return case_results(results, cases), read_notes(notes)


def run_reset(work):
    add_case_path()
    build_dir = work / "icarus"
    runner = cosim.build(build_dir, simulator="icarus")
    record = build_dir / "reset.json"
    record.unlink(missing_ok=True)
    runner.test(test_module=RESET_MODULE, hdl_toplevel=cosim.TOPLEVEL, build_dir=build_dir,
                test_dir=build_dir, timescale=("1ps", "1ps"), results_xml=str(build_dir / "reset.xml"),
                extra_env={"NAKLOCK_RESET_RESULT": str(record)},
                log_file=build_dir / "reset.log")
    return reset_result(record)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking logic bench around the lane model")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--case", action="append", choices=CASES, help="run only this case (repeatable)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --dir or set SIGNOFF_DIR")
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cases = tuple(args.case) if args.case else CASES

    try:
        results, notes = run_cases(work, cases)
        unknown_count, unknown = run_reset(work)
    except (BenchError, cosim.CosimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except Exception as error:      # a simulator that crashes or a build that fails
        print(f"error: the logic bench could not run: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for entry in notes:
        print("note: " + json.dumps(entry), file=sys.stderr)
    missed = [name for name, passed in results.items() if not passed]
    print(f"failures = {len(missed)}")
    print(f"cases = {len(results)}")
    print(f"reset_unknown_outputs = {unknown_count}")
    for name, passed in results.items():
        print(f"case_{name} = {int(passed)}")
    locked = noise_locked(notes)
    if locked is not None:
        print(f"noise_seeds_locked = {locked}")
    for start, value in sorted(lock_times(notes).items()):
        print(f"lock_time_{start}_start_us = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print("missed: " + (", ".join(missed) if missed else "none"), file=sys.stderr)
    if unknown:
        print("unknown after reset: " + ", ".join(unknown), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
