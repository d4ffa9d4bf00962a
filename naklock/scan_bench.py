import argparse
import resource
import sys
import time

import numpy as np

from naklock import driver, lane, measure, prbs, spice, termination

UI = lane.UI
PHASES = 8
PHASE_STEP_UI = 0.25
SCAN_BITS = 4              # scan bits a ck_div4 word
DATA_BITS = 8              # data bits a ck_div4 word
STEP_WORDS = 4             # compared words at each phase step, 16 scan decisions over 32 UI
GUARD_WORDS = 1            # word dropped after each change of scan_sel
SLACK_WORDS = 3            # words between the end of the fill and the first compared word at most
TAIL_WORDS = 2
STRIDE = 3.2e-9            # words are read mid-word, as the lane reads them
LAG_SEARCH = range(-3, 4)

# SCAN ALIGNMENT
# Scan bit n of the interleaved scan stream is compared with data bit 2n + DATA_LAG[phase] of the
# interleaved data stream, the data sample nearest the scan sample. The phase mux delays ck_scan by
# about 290 ps (0.36 UI) at typical, so ph_k samples about k/4 + 0.36 UI after D0 of its cycle:
# D0 of that cycle for k = 0, D180 for k = 1 to 4 and D0 of the next cycle for k = 5 to 7. Without
# that delay, phases 1, 2 and 5 had 7 to 10 mismatches in 16 against 0 on the neighbouring bit.
# CAPTURE[k] is scan_cap: 1 retimes the scan bit on ck4, 0 on ck0, the first of the two at least
# 0.6 ns after the sample. Phases 6 and 7 are retimed on ck4 of the next cycle, the edge that also
# takes the D0 of that cycle into its demux, so both land in the same slot of a word.
CAPTURE = (1, 1, 0, 0, 0, 0, 1, 1)
DATA_LAG = (0, 1, 1, 1, 1, 2, 0, 0)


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
    """scan_sel[2:0] with scan_cap as bit 3."""
    phase = _phase(phase)
    return phase | CAPTURE[phase] << 3


def step_mismatches(scan, data, phase, first, count, lag=None):
    """Scan bits first to first + count - 1 that differ from the data bit they line up with."""
    scan = _bit_array(scan, "scan bits")
    data = _bit_array(data, "data bits")
    phase = _phase(phase)
    lag = DATA_LAG[phase] if lag is None else lag
    if not (isinstance(first, (int, np.integer)) and isinstance(count, (int, np.integer)) and count > 0):
        raise ScanError(f"first {first!r} and count {count!r} must be integers, count positive")
    index = np.arange(first, first + count)
    if index[0] < 0 or index[-1] >= len(scan):
        raise ScanError(f"scan bits {index[0]} to {index[-1]} are outside the {len(scan)} received")
    data_index = 2 * index + lag
    if data_index.min() < 0 or data_index.max() >= len(data):
        raise ScanError(f"data bits {data_index.min()} to {data_index.max()} are outside the {len(data)} received")
    return int(np.count_nonzero(scan[index] != data[data_index]))


def best_lag(scan, data, phase, first, count, lags=LAG_SEARCH):
    """The lag with the fewest mismatches, the earlier one on a tie, and its count, over the lags
    that the streams cover."""
    length = len(_bit_array(data, "data bits"))
    lags = [lag for lag in lags if 2 * first + lag >= 0 and 2 * (first + count - 1) + lag < length]
    if not lags:
        raise ScanError(f"no lag fits scan bits {first} to {first + count - 1} in the data bits")
    counts = [(step_mismatches(scan, data, phase, first, count, lag), lag) for lag in lags]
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

def scan_deck(env, band, schedule, trim, pwl, phase, title):
    """The lane deck with scan_sel and scan_cap on PWL sources, so they can step in the run."""
    vdd = env["vdd"]
    lines = lane.lane_deck(env, band, schedule, trim, pwl, title).split("\n")
    replaced = 0
    for number, line in enumerate(lines):
        for bit in range(4):
            if line.startswith(f"Vsel{bit} sel{bit}_src 0 "):
                points = lane.code_points(bit, [(0.0, scan_code(phase))], vdd)
                lines[number] = f"Vsel{bit} sel{bit}_src 0 PWL({points})"
                replaced += 1
    if replaced != 4:
        raise ScanError(f"the lane deck holds {replaced} of the four scan select sources")
    return "\n".join(lines)


def step_plan(loads, change_times):
    """Compared words of each phase step, from the ck_div4 edges that load the words.

    The word whose load follows a change of scan_sel is dropped, because the phase mux and the
    capture mux switch inside it, and the next STEP_WORDS words are compared. Step 0 compares
    the STEP_WORDS words before the first change.
    """
    loads = np.asarray(loads, dtype=float)
    plan = []
    for change in change_times:
        after = np.flatnonzero(loads > change)
        if len(after) == 0:
            raise ScanError(f"no word loads after the scan_sel change at {change * 1e9:.2f} ns")
        first = int(after[0]) + GUARD_WORDS
        plan.append(list(range(first, first + STEP_WORDS)))
    first_change = int(np.flatnonzero(loads > change_times[0])[0])
    plan.insert(0, list(range(first_change - STEP_WORDS, first_change)))
    if plan[0][0] < 0 or plan[-1][-1] >= len(loads):
        raise ScanError("the phase steps reach past the words read")
    return plan


# PRE-RUN

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pre_run(session, half, bits, count):
    """The lane's pre-run, which also returns the ck_div4 edges before the code switch."""
    t_stop = lane.SWITCH_AT + (count - 1) * lane.SEGMENT + 0.5e-9
    t, waves = lane.transient(session, t_stop, lane.PROBES, "prerun")
    ck2 = waves["v(xlane.ck2)"]
    periods = [measure.period_fit(t, ck2, half, *lane.MEASURE_FIRST)]
    for index in range(count - 1):
        start = lane.SWITCH_AT + index * lane.SEGMENT + lane.SETTLE_AFTER_SWITCH
        periods.append(measure.period_fit(t, ck2, half, start, start + lane.MEASURE_LENGTH))
    rises = measure.edges(t, ck2, half)
    loads = measure.edges(t, waves["v(ck_div4)"], half)
    before, loads = rises[rises < lane.SWITCH_AT], loads[loads < lane.SWITCH_AT]
    if len(before) == 0 or len(loads) == 0:
        raise ScanError("no ck2 or ck_div4 edge before the code switch")
    delay = measure.estimate_delay(t, waves["v(xlane.eqp)"] - waves["v(xlane.eqn)"], UI,
                                   lane.FIRST_BIT, bits, max_delay_ui=lane.MAX_DELAY_UI)
    return periods, float(before[-1]), float(loads[-1]), delay


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m naklock.scan_bench")
    parser.parse_args(argv)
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

    # CODES FROM THE LOGIC ON THE MODEL
    trained = lane.trained_codes(env)
    band = int(trained["band"])
    span_words = PHASES * STEP_WORDS + (PHASES - 1) * GUARD_WORDS
    span_bits = span_words * DATA_BITS
    sent = prbs.prbs7(lane.FILL_BITS + span_bits + (SLACK_WORDS + TAIL_WORDS) * DATA_BITS)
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
    training_cpu = children_cpu()
    print(f"training_cpu_s = {training_cpu + time.process_time():.1f}")

    # PRE-RUN ON THE PAIR
    codes = [low, high]
    pre_bits = sent[:lane.PRERUN_BITS]
    pwl, _ = driver.driver_pwl(pre_bits, lane.FIRST_BIT, vcm=lane.DRIVER_VCM)
    try:
        session = spice.Session(run_dir, scan_deck(env, band, lane.prerun_schedule(codes), trim, pwl, 0,
                                                   "scan pre-run and run"), "scan")
    except spice.SpiceError as error:
        raise ScanError(str(error)) from error
    periods, t_ref, t_load, delay = pre_run(session, half, pre_bits, len(codes))
    f_low, f_high = 1.0 / periods[0], 1.0 / periods[1]
    f_lane = lane.mean_frequency(sequence, low, f_low, f_high)
    print(f"dco_lane_mhz = {f_lane / 1e6:.4f}")
    print(f"channel_delay_ns = {delay * 1e9:.4f}")
    schedule, t_end = lane.replay_schedule(sequence, lane.SWITCH_AT, f_low, f_high, low)
    schedule = [(0.0, codes[0])] + schedule

    # DATA ALIGNMENT
    # As in the lane, the edge samplers' decision instant sits on the transition in the middle of
    # the compared bits.
    middle = lane.FILL_BITS + span_bits // 2
    half_period = 0.5 / f_lane
    instant = trained["instant_s"]
    earliest = lane.FIRST_BIT + middle * UI + delay
    n = int(np.ceil((earliest - instant - t_ref) / half_period))
    t_start = t_ref + n * half_period + instant - middle * UI - delay
    fill_end = t_start + lane.FILL_BITS * UI + delay
    print(f"first_bit_ns = {t_start * 1e9:.4f}")

    # PHASE STEPS
    # Word loads are extrapolated from the pre-run's last ck_div4 edge, and scan_sel moves half a
    # word after a load, so the prediction's drift cannot move a change into another word. The
    # first compared word holds no sample from before the end of the fill.
    word_period = lane.WORD_CYCLES / f_lane
    first_word = int(np.ceil((fill_end + word_period + 3e-9 - t_load) / word_period))
    predicted = t_load + np.arange(first_word, first_word + span_words + 1) * word_period
    stride = STEP_WORDS + GUARD_WORDS
    changes = [predicted[STEP_WORDS - 1 + (step - 1) * stride] + word_period / 2 for step in range(1, PHASES)]
    sel_schedule = [(0.0, scan_code(0))] + [(change, scan_code(step)) for step, change in enumerate(changes, 1)]
    t_stop = predicted[span_words - 1] + STRIDE + 2 * UI
    if t_stop > t_end:
        raise ScanError(f"the replayed codes end at {t_end * 1e9:.2f} ns, before the run at {t_stop * 1e9:.2f} ns")
    if t_start + len(sent) * UI + delay < t_stop:
        raise ScanError(f"the data end before the last compared word at {t_stop * 1e9:.2f} ns")
    print(f"scan_changes_ns = {', '.join(f'{change * 1e9:.2f}' for change in changes)}", file=sys.stderr)

    # MAIN RUN
    probes = lane.PROBES + [f"v({name})" for name in lane.OUTPUTS]
    pwl, _ = driver.driver_pwl(sent, t_start, vcm=lane.DRIVER_VCM)
    session.alter_pwl("vtxp", lane.pwl_points(pwl[0]))
    session.alter_pwl("vtxn", lane.pwl_points(pwl[1]))
    for bit in range(6):
        session.alter_pwl(f"vfine{bit}", lane.code_points(bit, schedule, vdd))
    for bit in range(4):
        session.alter_pwl(f"vsel{bit}", lane.code_points(bit, sel_schedule, vdd))
    t, waves = lane.transient(session, t_stop, probes, "scan")
    session.close()
    deck_cpu = children_cpu() - training_cpu

    # WORDS
    streams, count = lane.words(t, waves, half)
    loads = measure.edges(t, waves["v(ck_div4)"], half)[:count]
    plan = step_plan(loads, changes)
    if loads[plan[0][0]] - word_period - 2e-9 < fill_end:
        raise ScanError("the first compared word holds samples from the fill")
    data = lane.interleave(streams, count, "data", DATA_BITS)
    scan = lane.interleave(streams, count, "scan", SCAN_BITS)
    comparison = measure.prbs_compare(data, sent, lane.FILL_BITS, bits=span_bits)
    print(f"prbs_errors = {comparison.errors}")
    print(f"prbs_bits = {comparison.bits}")

    # SCAN AGAINST DATA
    mismatches = []
    for phase, compared in enumerate(plan):
        first, bits = compared[0] * SCAN_BITS, STEP_WORDS * SCAN_BITS
        mismatches.append(step_mismatches(scan, data, phase, first, bits))
        lag, errors = best_lag(scan, data, phase, first, bits)
        print(f"mismatches_step{phase} = {mismatches[-1]}")
        print(f"best_lag_step{phase} = {lag}")
        print(f"best_lag_mismatches_step{phase} = {errors}")
    scanned = scanned_width_ui(mismatches)
    print(f"bits_per_step = {STEP_WORDS * SCAN_BITS}")
    print(f"bits = {PHASES * STEP_WORDS * SCAN_BITS}")
    print(f"open_steps = {sum(1 for count in mismatches if count == 0)}")
    print(f"scanned_width_ui = {scanned:.4f}")

    # EYE
    slicer = waves["v(xlane.eqp)"] - waves["v(xlane.eqn)"]
    window_to = min(fill_end + span_bits * UI, t[-1] - UI)
    delay_main = measure.estimate_delay(t, slicer, UI, t_start, sent, max_delay_ui=lane.MAX_DELAY_UI,
                                        t_from=fill_end - delay)
    eye = measure.eye_plot(run_dir / "eye.png", t, slicer, UI, t_start + delay_main, sent,
                           fill_end, window_to)
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"width_difference_ui = {scanned - eye.width_ui:.4f}")
    print(f"width_error_ui = {abs(scanned - eye.width_ui):.4f}")

    # COST
    print(f"deck_cpu_s = {deck_cpu:.1f}")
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
