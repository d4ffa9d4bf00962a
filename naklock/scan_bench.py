import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from naklock import driver, eye_scan, lane, measure, prbs, spice, termination

UI = lane.UI
PHASES = eye_scan.PHASES
PHASE_STEP_UI = eye_scan.STEP_UI
SCAN_BITS = 4              # scan bits a ck_div4 word
DATA_BITS = 8              # data bits a ck_div4 word
STEP_CYCLES = 10           # DCO cycles between changes of scan_sel, 20 UI
MIN_STEP_BITS = 4
TAIL_BITS = 16
STRIDE = 3.2e-9            # words are read mid-word, as the lane reads them
LAG_SEARCH = range(-3, 4)
OFFSET_ENV = "NAKLOCK_SCAN_OFFSET"     # make scan-2d sets it for each run

# COMPARED BITS
# A word loaded at L holds the scan bits of the last four ck_scap edges before L, so slot k was
# captured between L - (4 - k) and L - (3 - k) DCO periods, at most CAPTURE_LATENCY after its
# sample. A scan bit goes to a phase step only when its earliest possible sample is SETTLE after
# the change of scan_sel, which keeps the mux glitches of the change out, and its latest possible
# capture is before the next change, so no whole word is dropped.
CAPTURE_LATENCY = 1.4e-9
SETTLE = 0.6e-9


class ScanError(RuntimeError):
    pass


# MEASUREMENTS

def _bit_array(values, name):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise ScanError(f"{name} is not a bit list") from None
    if array.ndim != 1 or len(array) == 0:
        raise ScanError(f"{name} is empty or not a bit list")
    if array.dtype == bool or not np.issubdtype(array.dtype, np.integer) or not np.isin(array, (0, 1)).all():
        raise ScanError(f"{name} holds values other than 0 and 1")
    return array.astype(int)


def _phase(phase):
    if isinstance(phase, bool) or not isinstance(phase, (int, np.integer)) or not 0 <= phase < PHASES:
        raise ScanError(f"phase {phase!r} is not one of 0 to {PHASES - 1}")
    return int(phase)


def scan_code(phase):
    """scan_sel[2:0] with scan_cap as bit 3, as the logic sets them."""
    phase = _phase(phase)
    return phase | int(eye_scan.captured_on_ck4(phase)) << 3


def _indices(bits, length):
    try:
        index = np.asarray(bits)
    except (TypeError, ValueError):
        raise ScanError("compared scan bits are not a list of indices") from None
    if index.ndim != 1 or len(index) == 0:
        raise ScanError("no scan bit to compare")
    if index.dtype == bool or not np.issubdtype(index.dtype, np.integer):
        raise ScanError("compared scan bits must be integer indices")
    if index.min() < 0 or index.max() >= length:
        raise ScanError(f"scan bits {index.min()} to {index.max()} are outside the {length} received")
    return index


def step_mismatches(scan, data, phase, bits, lag=None):
    """Scan bits at the given indices that differ from the data bit that the logic compares them
    with."""
    scan = _bit_array(scan, "scan bits")
    data = _bit_array(data, "data bits")
    phase = _phase(phase)
    lag = eye_scan.data_lag(phase) if lag is None else lag
    index = _indices(bits, len(scan))
    data_index = 2 * index + lag
    if data_index.min() < 0 or data_index.max() >= len(data):
        raise ScanError(f"data bits {data_index.min()} to {data_index.max()} are outside the {len(data)} received")
    return int(np.count_nonzero(scan[index] != data[data_index]))


def best_lag(scan, data, phase, bits, lags=LAG_SEARCH):
    """The lag with the fewest mismatches, the earlier one on a tie, and its count, over the lags
    that the streams cover."""
    length = len(_bit_array(data, "data bits"))
    index = _indices(bits, len(_bit_array(scan, "scan bits")))
    lags = [lag for lag in lags if 2 * index.min() + lag >= 0 and 2 * index.max() + lag < length]
    if not lags:
        raise ScanError(f"no lag fits scan bits {index.min()} to {index.max()} in the data bits")
    counts = [(step_mismatches(scan, data, phase, index, lag), lag) for lag in lags]
    errors, lag = min(counts)
    return lag, errors


def scanned_width_ui(mismatches):
    """Eye width from the mismatch count of each of the eight phase steps.

    Steps k and k + 4 sit at the same place in the UI, one on the even bit and one on the odd
    bit, so a place is open only when both of its steps are free of mismatches, as the folded
    eye is open only where every bit is. The width is the longest run of open places, across
    the UI boundary, times the phase step.
    """
    try:
        counts = np.asarray(mismatches)
    except (TypeError, ValueError):
        raise ScanError("mismatch counts are not a list of numbers") from None
    if counts.shape != (PHASES,):
        raise ScanError(f"{counts.size} mismatch counts, need one for each of the {PHASES} phase steps")
    if counts.dtype == bool or not np.issubdtype(counts.dtype, np.integer) or (counts < 0).any():
        raise ScanError("mismatch counts must be non-negative integers")
    places = PHASES // 2
    open_place = (counts[:places] == 0) & (counts[places:] == 0)
    if open_place.all():
        return places * PHASE_STEP_UI
    longest = run = 0
    for value in np.concatenate((open_place, open_place)):
        run = run + 1 if value else 0
        longest = max(longest, run)
    return longest * PHASE_STEP_UI


# DECK

def offset_bits(code):
    """off0 to off5 and offsign of a signed scan offset code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > eye_scan.OFFSET_CODES:
        raise ScanError(f"offset code {code!r} must be a whole number within +-{eye_scan.OFFSET_CODES}")
    return lane.bits_of(abs(int(code)), 6) + [int(code < 0)]


def scan_deck(env, band, schedule, trim, pwl, phase, title, offset=0):
    """The lane deck with scan_sel and scan_cap on PWL sources, so they can step in the run."""
    vdd = env["vdd"]
    lines = lane.lane_deck(env, band, schedule, trim, pwl, title).split("\n")
    selects = offsets = 0
    for number, line in enumerate(lines):
        for bit in range(4):
            if line.startswith(f"Vsel{bit} sel{bit}_src 0 "):
                points = lane.code_points(bit, [(0.0, scan_code(phase))], vdd)
                lines[number] = f"Vsel{bit} sel{bit}_src 0 PWL({points})"
                selects += 1
        for bit, level in enumerate(offset_bits(offset)):
            if line.startswith(f"Voff{bit} off{bit}_src 0 "):
                lines[number] = f"Voff{bit} off{bit}_src 0 {vdd * level:.4f}"
                offsets += 1
    if selects != 4 or offsets != 7:
        raise ScanError(f"the lane deck holds {selects} of the four scan select sources and {offsets} of "
                        "the seven offset sources")
    return "\n".join(lines)


def step_bits(loads, period, starts, ends):
    """Indices in the interleaved scan stream of the bits of each phase step.

    Step j takes the bits whose earliest possible sample is after starts[j] and whose latest
    possible capture is before ends[j]. loads are the ck_div4 edges of the words read.
    """
    try:
        loads = np.asarray(loads, dtype=float)
        starts = np.asarray(starts, dtype=float)
        ends = np.asarray(ends, dtype=float)
    except (TypeError, ValueError):
        raise ScanError("word loads and step windows must be numbers") from None
    if loads.ndim != 1 or len(loads) == 0 or not np.isfinite(loads).all() or (np.diff(loads) <= 0).any():
        raise ScanError("word loads must be a rising list of times")
    if not (np.isfinite(period) and period > 0):
        raise ScanError(f"DCO period {period!r} must be positive")
    if starts.shape != (PHASES,) or ends.shape != (PHASES,) or (ends <= starts).any():
        raise ScanError(f"need a window that opens before it closes for each of the {PHASES} steps")
    earliest = (loads[:, None] - (SCAN_BITS - np.arange(SCAN_BITS)) * period).ravel()
    sample_from = earliest - CAPTURE_LATENCY
    capture_to = earliest + period
    plan = []
    for step, (start, end) in enumerate(zip(starts, ends)):
        bits = np.flatnonzero((sample_from > start) & (capture_to < end))
        if len(bits) < MIN_STEP_BITS:
            raise ScanError(f"phase step {step} has {len(bits)} scan bits, fewer than {MIN_STEP_BITS}")
        plan.append(bits)
    return plan


def process_cpu(pid):
    """CPU seconds of a running process, from /proc."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError) as error:
        raise ScanError(f"no CPU time for process {pid}: {error}") from error


# COST

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m naklock.scan_bench")
    parser.add_argument("--offset", type=int, help="scan offset code, -63 to 63 (default "
                        f"{OFFSET_ENV} or 0)")
    args = parser.parse_args(argv)
    if args.offset is None:
        text = os.environ.get(OFFSET_ENV, "0")
        try:
            args.offset = int(text)
        except ValueError:
            raise ScanError(f"{OFFSET_ENV} {text!r} is not a whole number") from None
    offset_bits(args.offset)
    os.environ["NAKLOCK_PRIORITY"] = "1"
    env = lane.environment()
    run_dir = env["dir"]
    began = time.time()
    vdd = env["vdd"]
    half = vdd / 2

    # TERMINATION TRIM
    try:
        trim, ohms = termination.choose_trim(env)
    except termination.TrimError as error:
        raise ScanError(f"termination trim: {error}") from error
    print(f"trim_code = {trim}")
    print(f"termination_ohm = {ohms:.2f}")
    print(f"offset_code = {args.offset}")

    # CODES FROM THE LOGIC ON THE MODEL
    trained = lane.trained_codes(env)
    band = int(trained["band"])
    span_bits = 2 * PHASES * STEP_CYCLES
    sent = prbs.prbs7(lane.FILL_BITS + span_bits + TAIL_BITS)
    run_words = int(np.ceil((lane.SWITCH_AT + (len(sent) + lane.MAX_DELAY_UI) * UI + lane.READOUT)
                            / (lane.WORD_CYCLES * UI * 2)))
    sequence = lane.replay_window(trained["sequence"], run_words)
    low, high = lane.code_pair(sequence)
    if high == low:
        high = min(low + 1, 63)
    print(f"dco_band = {band}")
    print(f"dco_fine_low = {low}")
    print(f"dco_fine_mean = {np.mean(sequence):.4f}")
    print(f"instant_ps = {trained['instant_s'] * 1e12:.2f}")
    training_cpu = children_cpu() + time.process_time()
    print(f"training_cpu_s = {training_cpu:.1f}")

    # CODE SCHEDULE
    # As in the lane, the pre-run and the main run share the replayed codes, timed on the
    # model's frequencies.
    params = trained["params"]
    f_low, f_high = params.f_hz[band, low], params.f_hz[band, high]
    schedule, t_end = lane.replay_schedule(sequence, lane.SWITCH_AT, f_low, f_high, low)
    schedule = [(0.0, low)] + schedule
    knots = lane.cycle_knots(schedule, lambda code: f_high if code > low else f_low, t_end)

    # PRE-RUN
    pre_bits = sent[:int((lane.PRERUN_STOP - lane.FIRST_BIT) / UI)]
    pwl, _ = driver.driver_pwl(pre_bits, lane.FIRST_BIT, vcm=lane.DRIVER_VCM)
    try:
        session = spice.Session(run_dir, scan_deck(env, band, schedule, trim, pwl, 0, "scan pre-run and run",
                                                   args.offset), "scan")
    except spice.SpiceError as error:
        raise ScanError(str(error)) from error
    response, rough, _, clocks = lane.pre_run(session, half, pre_bits)
    prerun_cpu = process_cpu(session.process.pid)
    ck2, scale = lane.predict_edges(clocks["ck2"], knots, lane.CLOCK_FIT_FROM, t_end, fit_scale=False)
    ck6, _ = lane.predict_edges(clocks["ck6"], knots, lane.CLOCK_FIT_FROM, t_end, fit_scale=False)
    instant = trained["instant_s"]
    edge_instants = np.sort(np.concatenate((ck2, ck6))) + instant
    print(f"dco_prerun_scale_ppm = {(scale - 1) * 1e6:.1f}")

    # DATA ALIGNMENT
    # The edge samplers' instants are centred on the crossings of the compared bits, as in the
    # lane, but the run is not repeated when it lands off, to keep the deck short.
    found, between = lane.predicted_crossings(response, sent, lane.FILL_BITS, span_bits, rough)
    delay = float(np.median(found - between))
    print(f"channel_delay_ns = {delay * 1e9:.4f}")
    t_start = lane.aligned_start(lane.FIRST_BIT + UI / 2, found, edge_instants)
    fill_end = t_start + lane.FILL_BITS * UI + delay
    print(f"first_bit_ns = {t_start * 1e9:.4f}")

    # PHASE STEPS
    period = 1.0 / (scale * lane.mean_frequency(sequence, low, f_low, f_high))
    changes = [fill_end + step * STEP_CYCLES * period for step in range(1, PHASES)]
    starts = [fill_end] + [change + SETTLE for change in changes]
    ends = changes + [changes[-1] + STEP_CYCLES * period]
    sel_schedule = [(0.0, scan_code(0))] + [(change, scan_code(step)) for step, change in enumerate(changes, 1)]
    t_stop = ends[-1] + STRIDE + 2 * UI
    if t_stop > t_end:
        raise ScanError(f"the replayed codes end at {t_end * 1e9:.2f} ns, before the run at {t_stop * 1e9:.2f} ns")
    if t_start + len(sent) * UI + delay < t_stop:
        raise ScanError(f"the data end before the last phase step at {t_stop * 1e9:.2f} ns")
    if changes[0] < lane.PRERUN_STOP:
        raise ScanError(f"scan_sel changes at {changes[0] * 1e9:.2f} ns, inside the pre-run")
    print(f"scan_changes_ns = {', '.join(f'{change * 1e9:.2f}' for change in changes)}", file=sys.stderr)

    # MAIN RUN
    probes = lane.PROBES + [f"v({name})" for name in lane.OUTPUTS]
    pwl, _ = driver.driver_pwl(sent, t_start, vcm=lane.DRIVER_VCM)
    session.alter_pwl("vtxp", lane.pwl_points(pwl[0]))
    session.alter_pwl("vtxn", lane.pwl_points(pwl[1]))
    for bit in range(4):
        session.alter_pwl(f"vsel{bit}", lane.code_points(bit, sel_schedule, vdd))
    t, waves = lane.transient(session, t_stop, probes, "scan")
    session.close()
    deck_cpu = children_cpu() + time.process_time() - training_cpu
    slicer = waves["v(xlane.eqp)"] - waves["v(xlane.eqn)"]
    window_to = min(fill_end + span_bits * UI, t[-1] - UI)
    run_edges = lane.sampling_instants(t, waves, ("ck2", "ck6"), half, instant)
    offset = measure.crossing_offset(measure.crossings(t, slicer), run_edges, fill_end + UI / 2, window_to - UI / 2)
    print(f"crossing_offset_ps = {offset * 1e12:.2f}")

    # WORDS
    streams, count = lane.words(t, waves, half)
    loads = measure.edges(t, waves["v(ck_div4)"], half)[:count]
    plan = step_bits(loads, period, starts, ends)
    data = lane.interleave(streams, count, "data", DATA_BITS)
    scan = lane.interleave(streams, count, "scan", SCAN_BITS)
    # The run ends with the last phase step, before the last data bits reach a word, so the
    # compare covers as many bits as the words read hold at the offset a short compare finds.
    first = measure.prbs_compare(data, sent, lane.FILL_BITS, bits=span_bits // 2)
    comparison = measure.prbs_compare(data, sent, lane.FILL_BITS,
                                      bits=min(span_bits, len(data) + first.offset - lane.FILL_BITS))
    print(f"prbs_errors = {comparison.errors}")
    print(f"prbs_bits = {comparison.bits}")

    # SCAN AGAINST DATA
    mismatches = []
    for phase, bits in enumerate(plan):
        mismatches.append(step_mismatches(scan, data, phase, bits))
        lag, errors = best_lag(scan, data, phase, bits)
        print(f"bits_step{phase} = {len(bits)}")
        print(f"mismatches_step{phase} = {mismatches[-1]}")
        print(f"best_lag_step{phase} = {lag}")
        print(f"best_lag_mismatches_step{phase} = {errors}")
    scanned = scanned_width_ui(mismatches)
    print(f"bits = {sum(len(bits) for bits in plan)}")
    print(f"open_steps = {sum(1 for count in mismatches if count == 0)}")
    print(f"scanned_width_ui = {scanned:.4f}")

    # EYE
    delay_main = measure.estimate_delay(t, slicer, UI, t_start, sent, max_delay_ui=lane.MAX_DELAY_UI,
                                        t_from=fill_end - delay)
    eye = measure.eye_plot(run_dir / "eye.png", t, slicer, UI, t_start + delay_main, sent,
                           fill_end, window_to)
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"width_difference_ui = {scanned - eye.width_ui:.4f}")
    print(f"width_error_ui = {abs(scanned - eye.width_ui):.4f}")

    # COST
    print(f"prerun_cpu_s = {prerun_cpu:.1f}")
    print(f"deck_cpu_s = {deck_cpu:.1f}")
    print(f"simulated_ns = {(t_stop + lane.PRERUN_STOP) * 1e9:.1f}")
    print(f"bits_simulated = {len(sent) + len(pre_bits)}")
    print(f"cpu_s = {children_cpu() + time.process_time():.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:         # a block run, the training or a simulation that fails
        print(f"scan: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
