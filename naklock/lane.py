import argparse
import os
import resource
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from naklock import blocks, dco, detector, driver, measure, prbs, spice, termination

ROOT = Path(__file__).resolve().parent.parent
UI = 800e-12
BIT_RATE = 1.0 / UI
FILL_BITS = 24
COMPARED_BITS = 127
TAIL_BITS = 2
FIRST_BIT = 2e-9
MAX_DELAY_UI = 8
STEP = 10e-12
READOUT = 9e-9
PEAK_CODE = 0
BAND_BITS = 4
WORD_CYCLES = 4            # DCO cycles a ck_div4 word

# PRE-RUN TIMING
# The lane holds the lower code of the replayed pair until SWITCH_AT. The scan bench's pre-run
# then measures each further code for a segment (prerun_schedule).
SWITCH_AT = 18e-9
MEASURE_FIRST = (10e-9, SWITCH_AT - 0.2e-9)
SETTLE_AFTER_SWITCH = 3e-9
MEASURE_LENGTH = 8e-9
SEGMENT = SETTLE_AFTER_SWITCH + MEASURE_LENGTH
PRERUN_BITS = 34

# ALIGNMENT
# The lane's pre-run is the main run's own start: the same code schedule with data running, so
# the clock it measures is the clock of the main run and only its last part is extrapolated.
# The DCO's period still creeps up by a few hundred ppm until about 25 ns, so the fit starts late.
# Its frequency also takes 5 to 10 ns to follow a fine-code step, which the static curve behind
# the schedule does not hold, so a run that lands off is run once more.
PRERUN_STOP = 35e-9
CLOCK_FIT_FROM = 23e-9
DELAY_FROM = 10e-9
ALIGN_TOLERANCE = 10e-12
FIRST_TAP = 3              # the bit response at the slicer spans 3 to 11 UI after the driver
LAST_TAP = 12

DIRECTION_BITS = 16        # compared bits in each data part
DIRECTION_FILL = 6
DIRECTION_SKIP = 64
DIRECTION_GUARD = 4
DIRECTION_LSB = 20
DIRECTION_SHIFT_UI = 0.2
DIRECTION_PRERUN_STOP = 20e-9
DIRECTION_PERIOD_FROM = 10e-9
DIRECTION_DELAY_FROM = 8e-9
DIRECTION_DATA_STOP = 56e-9

# A word read at time s holds the states sampled in about [s - 11 ns, s - 3 ns], so the words
# counted for each code keep clear of the start and of the code step.
DIRECTION_SWITCH_AT = 35.5e-9
DIRECTION_CODE_FROM = 20e-9
DIRECTION_LAST_BEFORE = 2e-9
DIRECTION_FIRST_AFTER = 11e-9
DIRECTION_DCO_STOP = 65e-9
DRIVER_VCM = 0.9


class LaneError(RuntimeError):
    pass


# CONTROL WORDS

def bits_of(value, width):
    if not 0 <= value < (1 << width):
        raise LaneError(f"code {value} does not fit {width} bits")
    return [(value >> k) & 1 for k in range(width)]


def static_sources(name, bits, vdd):
    lines = []
    for k, bit in enumerate(bits):
        lines.append(f"V{name}{k} {name}{k}_src 0 {vdd * bit:.4f}")
        lines.append(f"R{name}{k} {name}{k}_src {name}{k} 1k")
    return lines


def stepped_sources(name, width, schedule, vdd):
    """PWL sources for a code that changes at given times: schedule is [(t, code), ...]."""
    lines = []
    for k in range(width):
        lines.append(f"V{name}{k} {name}{k}_src 0 PWL({code_points(k, schedule, vdd)})")
        lines.append(f"R{name}{k} {name}{k}_src {name}{k} 1k")
    return lines


def code_points(bit, schedule, vdd, edge=100e-12):
    """PWL points of one bit of a code that follows schedule, with edges of the given length."""
    points = [(0.0, vdd * ((schedule[0][1] >> bit) & 1))]
    for t, code in schedule[1:]:
        level = vdd * ((code >> bit) & 1)
        if level != points[-1][1]:
            points.append((t, points[-1][1]))
            points.append((t + edge, level))
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def sigma_delta(fraction, count):
    """First-order sigma-delta: 1 where the accumulator overflows."""
    accumulator = 0.0
    out = []
    for _ in range(count):
        accumulator += fraction
        if accumulator >= 1.0:
            accumulator -= 1.0
            out.append(1)
        else:
            out.append(0)
    return out


# REPLAYED CODES

def code_pair(sequence):
    """The two adjacent fine codes that a locked sigma-delta sequence dithers between."""
    counts = Counter(int(code) for code in sequence)
    if not counts:
        raise LaneError("empty fine-code sequence")
    codes = sorted(counts)
    if len(codes) == 1:
        low = codes[0]
        return low, low
    if len(codes) > 2 or codes[1] - codes[0] != 1:
        raise LaneError(f"the fine-code sequence holds codes {codes}, not one adjacent pair")
    return codes[0], codes[1]


def replay_window(sequence, words):
    """The last words of the sequence, enough to cover the main run."""
    sequence = [int(code) for code in sequence]
    if len(sequence) < words:
        raise LaneError(f"the lock window holds {len(sequence)} words, the run needs {words}")
    return sequence[-words:]


def mean_frequency(sequence, low, f_low, f_high):
    """Mean DCO frequency of a sequence of the codes low and low + 1, weighted by the time each
    code lasts (a word is four DCO cycles, so a faster code lasts less)."""
    periods = [1.0 / (f_high if code > low else f_low) for code in sequence]
    return WORD_CYCLES * len(sequence) / sum(WORD_CYCLES * period for period in periods)


def replay_schedule(sequence, t_from, f_low, f_high, low):
    """(t, code) points for the sequence, each word lasting four periods of its code."""
    schedule, t = [], t_from
    for code in sequence:
        schedule.append((t, code))
        t += WORD_CYCLES / (f_high if code > low else f_low)
    return schedule, t


def ppm_between(f_test, f_reference):
    if not (f_test > 0 and f_reference > 0):
        raise LaneError(f"frequencies {f_test!r} and {f_reference!r} must be positive")
    return (f_test - f_reference) / f_reference * 1e6


def agreement_pct(model_mv, lane_mv):
    """Model eye height against the transistor eye height, as a share of the transistor's."""
    if not (np.isfinite(model_mv) and np.isfinite(lane_mv)) or lane_mv <= 0:
        raise LaneError(f"eye heights {model_mv!r} (model) and {lane_mv!r} (lane) cannot be compared")
    return abs(model_mv - lane_mv) / lane_mv * 100


# DECK

OUTPUTS = ([f"data{k}" for k in range(8)] + [f"edge{k}" for k in range(8)]
           + [f"state{k}" for k in range(16)] + [f"scan{k}" for k in range(4)])

# Each block group has its own supply pin on rx_lane, fed from its own source at vdd
SUPPLIES = {"dco": "vdd_dco", "clock_buffers": "vdd_clock", "samplers": "vdd_sampler",
            "detector": "vdd_detector", "demux": "vdd_demux", "front_end": "vdd_front"}

PROBES = (["v(rxp)", "v(rxn)", "v(xlane.eqp)", "v(xlane.eqn)", "v(xlane.ck0)", "v(xlane.ck2)",
           "v(xlane.ck4)", "v(xlane.ck6)", "v(ck_div4)"] + [f"i({pin})" for pin in SUPPLIES.values()])


def pwl_points(text):
    """The point list of a PWL, with its continuation marks removed."""
    return " ".join(line.strip().lstrip("+") for line in text.splitlines())


def lane_deck(env, band, schedule, trim, pwl, title):
    vdd = env["vdd"]
    lines = [f"naklock lane, {title}, corner {env['corner']}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {ROOT / 'channel' / 'channel.spice'}",
             f".include {ROOT / 'analog' / 'rx_lane.spice'}",
             "",
             "* SUPPLY"]
    lines += [f"V{pin[1:]} {pin} 0 {vdd}" for pin in SUPPLIES.values()]
    lines += ["",
              "* DRIVER",
              f"Vtxp txp_src 0 PWL({pwl_points(pwl[0])})",
              "Rsrcp txp_src txp 50",
              f"Vtxn txn_src 0 PWL({pwl_points(pwl[1])})",
              "Rsrcn txn_src txn 50",
              "Xchannel txp txn rxp rxn channel",
              "",
              "* CONTROLS"]
    lines += static_sources("band", bits_of(band, BAND_BITS), vdd)
    lines += stepped_sources("fine", 6, schedule, vdd)
    lines += static_sources("prop", [0, 0], vdd)
    lines += static_sources("peak", bits_of(PEAK_CODE, 3), vdd)
    lines += static_sources("trim", bits_of(trim, 3), vdd)
    lines += static_sources("sel", [0, 0, 0, 0], vdd)
    lines += static_sources("off", [0] * 7, vdd)
    lines += [f"Venable enable_src 0 PWL(0 0 1n 0 1.1n {vdd})", "Renable enable_src enable 1k",
              f"Vrst rst_src 0 PWL(0 0 4n 0 4.1n {vdd})", "Rrst rst_src rst_n 1k"]
    outputs = " ".join(OUTPUTS)
    bands = " ".join(f"band{k}" for k in range(BAND_BITS))
    lines += ["",
              "* LANE",
              f"Xlane rxp rxn {bands} fine0 fine1 fine2 fine3 fine4 fine5 prop0 prop1 enable",
              "+ peak0 peak1 peak2 trim0 trim1 trim2 sel0 sel1 sel2 sel3",
              "+ off0 off1 off2 off3 off4 off5 off6 rst_n",
              f"+ {outputs} ck_div4 ck_div8 {' '.join(SUPPLIES.values())} 0 rx_lane",
              "",
              "* LOGIC LOAD"]
    lines += [f"Cload_{name} {name} 0 10f" for name in OUTPUTS + ["ck_div8"]]
    lines += ["Cload_ck_div4 ck_div4 0 30f", "", spice.OPTIONS, ".end"]
    return "\n".join(lines) + "\n"


def transient(session, t_stop, probes, name):
    try:
        return session.transient(t_stop, probes, step=STEP, name=name)
    except spice.SpiceError as error:
        raise LaneError(str(error)) from error


# PRE-RUN

def prerun_schedule(codes):
    """(t, code) points: the first code until the switch, then each further code for a segment."""
    schedule = [(0.0, codes[0])]
    for index, code in enumerate(codes[1:]):
        schedule.append((SWITCH_AT + index * SEGMENT, code))
    return schedule


def cycle_knots(schedule, frequency, t_to, edge=100e-12):
    """Nominal DCO cycles against time for a code schedule, as (times, cycles) knots.

    frequency maps a code to its nominal frequency. A code takes effect halfway up its edge.
    """
    times, cycles = [0.0], [0.0]
    code = schedule[0][1]
    for t, following in schedule[1:]:
        t += edge / 2
        if t >= t_to:
            break
        if t <= times[-1]:
            raise LaneError(f"the code schedule does not advance at {t * 1e9:.3f} ns")
        cycles.append(cycles[-1] + frequency(code) * (t - times[-1]))
        times.append(t)
        code = following
    cycles.append(cycles[-1] + frequency(code) * (t_to - times[-1]))
    times.append(t_to)
    return np.array(times), np.array(cycles)


def predict_edges(rises, knots, t_fit_from, t_to, fit_scale=True):
    """The measured rising edges of a clock, then predicted ones until t_to, and the scale.

    A line through the edges from t_fit_from against the schedule's nominal cycles gives the
    scale (measured over nominal frequency). With fit_scale the scale carries the schedule
    forward; without it the edges keep the nominal frequencies from the fitted phase, and the
    scale is only returned.
    """
    rises = np.asarray(rises, dtype=float)
    times, cycles = knots
    fit = rises[rises >= t_fit_from]
    if len(fit) < 4:
        raise LaneError(f"{len(fit)} clock edges after {t_fit_from * 1e9:.2f} ns, need 4 to fit")
    if fit[-1] >= times[-1]:
        raise LaneError("the measured edges reach past the code schedule")
    count = np.arange(len(fit))
    nominal = np.interp(fit, times, cycles)
    scale, offset = np.polyfit(nominal, count, 1)
    if not scale > 0:
        raise LaneError(f"the clock fit gives a scale of {scale!r}")
    carry = scale if fit_scale else 1.0
    if not fit_scale:
        offset = float(np.mean(count - nominal))
    last = int(np.floor(carry * cycles[-1] + offset))
    ahead = (np.arange(len(fit), last + 1) - offset) / carry
    return np.concatenate((rises, np.interp(ahead, cycles, times))), float(scale)


def pre_run(session, half, bits):
    """The slicer input's bit response, the flat-top and median crossing delays, and the ck2 and
    ck6 rising edges."""
    t, waves = transient(session, PRERUN_STOP, PROBES, "prerun")
    slicer = waves["v(xlane.eqp)"] - waves["v(xlane.eqn)"]
    rough = measure.estimate_delay(t, slicer, UI, FIRST_BIT, bits, max_delay_ui=MAX_DELAY_UI)
    response = measure.fit_bit_response(t, slicer, bits, FIRST_BIT, UI, FIRST_TAP, LAST_TAP,
                                        DELAY_FROM, PRERUN_STOP - UI / 4)
    sent = measure.transitions(bits, FIRST_BIT, UI)
    sent = sent[(sent + rough >= DELAY_FROM) & (sent + rough <= PRERUN_STOP - UI)]
    delay = measure.crossing_delay(measure.crossings(t, slicer), sent, rough, UI)
    clocks = {name: measure.edges(t, waves[f"v(xlane.{name})"], half) for name in ("ck2", "ck6")}
    return response, rough, delay, clocks


def predicted_crossings(response, bits, first, count, rough):
    """Slicer crossings of the transitions between bits first to first + count - 1 that the bit
    response predicts, for a stream whose first bit starts at 0."""
    t, v = measure.bit_response_wave(response, bits, 0.0, len(bits) + response.first_tap)
    between = measure.transitions(bits[first:first + count], first * UI, UI)
    return measure.matched_crossings(measure.crossings(t, v), between, rough, UI), between


def aligned_start(earliest, found, instants):
    """A first-bit time at or after earliest - UI/2 that centres the crossings (for a stream
    starting at 0) on the instants."""
    t_start = earliest
    for _ in range(2):
        shifted = found + t_start
        t_start -= measure.crossing_offset(shifted, instants, shifted[0], shifted[-1])
    return t_start


def sampling_instants(t, waves, names, half, instant):
    """Decision instants of the samplers clocked by the named clocks, in order."""
    rises = np.concatenate([measure.edges(t, waves[f"v(xlane.{name})"], half) for name in names])
    return np.sort(rises) + instant


# STREAMS

def strobe_times(t, waves, half):
    """Mid-word times at which the demux outputs are read."""
    div4 = measure.edges(t, waves["v(ck_div4)"], half)
    return [edge + 3.2e-9 for edge in div4 if edge + 3.2e-9 < t[-1]]


def words(t, waves, half):
    """Demux outputs sampled mid-word, one dict of bit lists a stream."""
    strobes = strobe_times(t, waves, half)
    return measure.sample_streams(t, {name: waves[f"v({name})"] for name in OUTPUTS},
                                  strobes, half), len(strobes)


def interleave(streams, count, name, width):
    return [int(streams[f"{name}{k}"][w]) for w in range(count) for k in range(width)]


def lane_states(streams, count):
    """(s0, s1) once a UI in time order: the ck0 pair of a slot, then its ck4 pair."""
    states = []
    for w in range(count):
        for i in range(4):
            states.append((int(streams[f"state{4 * i}"][w]), int(streams[f"state{4 * i + 1}"][w])))
            states.append((int(streams[f"state{4 * i + 2}"][w]),
                           int(streams[f"state{4 * i + 3}"][w])))
    return states


def votes(streams, count, first=0, bits=None):
    """Early and late votes on the transitions between received bits first to first + bits - 1."""
    data = interleave(streams, count, "data", 8)
    edges = interleave(streams, count, "edge", 8)
    if bits is None:
        bits = len(data) - first
    if first < 0 or bits < 2 or first + bits > len(data):
        raise LaneError(f"bits {first} to {first + bits - 1} are not within the {len(data)} received")
    # edge[k] is taken just before data[k], the detector wants it just after
    return detector.alexander(data[first:first + bits], edges[first + 1:first + bits])


def early_share(early, late):
    """Early votes as a share of all votes."""
    if early < 0 or late < 0 or early + late == 0:
        raise LaneError(f"votes {early!r} early and {late!r} late give no share")
    return early / (early + late)


# MAIN

def environment():
    return spice.environment(LaneError)


def trained_codes(env):
    """Band, replayed fine sequence, the model's frequency and eye, from training on the model."""
    from naklock import model_bench
    return model_bench.train(env)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m naklock.lane")
    parser.add_argument("--code-offset", type=int, default=0,
                        help="run open loop this many fine LSBs above the trained mean code")
    parser.add_argument("--directions", action="store_true",
                        help="run the detector direction cases instead of the PRBS lane")
    args = parser.parse_args(argv)
    env = environment()
    if args.directions:
        return directions(env)
    os.environ["NAKLOCK_PRIORITY"] = "1"
    run_dir = env["dir"]
    began = time.time()
    vdd = env["vdd"]
    half = vdd / 2

    # TERMINATION TRIM
    try:
        trim, ohms = termination.choose_trim(env)
    except termination.TrimError as error:
        raise LaneError(f"termination trim: {error}") from error
    print(f"trim_code = {trim}")
    print(f"termination_ohm = {ohms:.2f}")

    # CODES FROM THE LOGIC ON THE MODEL
    trained = trained_codes(env)
    band = int(trained["band"])
    sent = prbs.prbs7(FILL_BITS + COMPARED_BITS + TAIL_BITS)
    run_words = int(np.ceil((SWITCH_AT + (len(sent) + MAX_DELAY_UI) * UI + READOUT) / (WORD_CYCLES * UI * 2)))
    if args.code_offset:
        code = int(round(trained["fine_mean"])) + args.code_offset
        sequence = [code] * run_words
    else:
        sequence = replay_window(trained["sequence"], run_words)
    low, high = code_pair(sequence)
    if high == low:
        high = min(low + 1, 63)
    print(f"dco_band = {band}")
    print(f"dco_fine_low = {low}")
    print(f"dco_fine_mean = {np.mean(sequence):.4f}")
    print(f"model_eye_height_mv = {trained['eye_height_mv']:.2f}")
    print(f"instant_ps = {trained['instant_s'] * 1e12:.2f}")

    # CODE SCHEDULE
    # The lower code holds until the switch, then the sequence replays with each word timed on
    # the model's frequencies. The pre-run and the main run share it.
    params = trained["params"]
    f_low, f_high = params.f_hz[band, low], params.f_hz[band, high]
    schedule, t_end = replay_schedule(sequence, SWITCH_AT, f_low, f_high, low)
    schedule = [(0.0, low)] + schedule
    knots = cycle_knots(schedule, lambda code: f_high if code > low else f_low, t_end)
    for name, value in trained.get("figures", {}).items():
        if name.startswith("curve_error"):
            print(f"{name} = {value:.1f}")

    # PRE-RUN
    pre_bits = sent[:int((PRERUN_STOP - FIRST_BIT) / UI)]
    pwl, _ = driver.driver_pwl(pre_bits, FIRST_BIT, vcm=DRIVER_VCM)
    try:
        session = spice.Session(run_dir, lane_deck(env, band, schedule, trim, pwl, "pre-run and run"),
                                "lane")
    except spice.SpiceError as error:
        raise LaneError(str(error)) from error
    response, rough, delay_prerun, clocks = pre_run(session, half, pre_bits)
    # The clock keeps the anchored model's frequencies from the pre-run's phase. A scale fitted
    # over the pre-run's few words follows the DCO's lag after each fine-code step (746 ppm at
    # slow against 44 ppm over the compared bits) and once put the run 26 ps off.
    ck2, scale = predict_edges(clocks["ck2"], knots, CLOCK_FIT_FROM, t_end, fit_scale=False)
    ck6, _ = predict_edges(clocks["ck6"], knots, CLOCK_FIT_FROM, t_end, fit_scale=False)
    instant = trained["instant_s"]
    edge_instants = np.sort(np.concatenate((ck2, ck6))) + instant
    print(f"dco_prerun_scale_ppm = {(scale - 1) * 1e6:.1f}")

    # DATA ALIGNMENT
    # The crossings of the compared bits come from the pre-run's bit response, because their
    # delays spread over about 100 ps with the pattern and the pre-run's few differ from them.
    found, between = predicted_crossings(response, sent, FILL_BITS, COMPARED_BITS, rough)
    delay = float(np.median(found - between))
    print(f"channel_delay_flat_top_ns = {rough * 1e9:.4f}")
    print(f"channel_delay_prerun_ns = {delay_prerun * 1e9:.4f}")
    print(f"channel_delay_ns = {delay * 1e9:.4f}")
    t_start = aligned_start(FIRST_BIT + UI / 2, found, edge_instants)
    window_from = t_start + FILL_BITS * UI + delay
    window_to = window_from + COMPARED_BITS * UI
    replayed = [code for at, code in schedule if window_from <= at <= window_to]
    f_model_run = mean_frequency(replayed, low, f_low, f_high)
    ppm = measure.frequency_error_ppm(1.0 / (scale * f_model_run), UI)
    print(f"dco_error_ppm = {ppm:.1f}")
    print(f"drift_predicted_ui = {measure.predicted_drift_ui(ppm, COMPARED_BITS):.4f}")

    # MAIN RUN
    # A run whose median crossing lands more than the tolerance off is run once more with its
    # first bit moved by that offset, and the second run is the one judged.
    probes = PROBES + [f"v({name})" for name in OUTPUTS]
    reruns, first_offset = 0, None
    while True:
        t_stop = t_start + len(sent) * UI + delay + READOUT
        if t_stop > t_end:
            raise LaneError(f"the replayed codes end at {t_end * 1e9:.2f} ns, before the run at {t_stop * 1e9:.2f} ns")
        pwl, _ = driver.driver_pwl(sent, t_start, vcm=DRIVER_VCM)
        session.alter_pwl("vtxp", pwl_points(pwl[0]))
        session.alter_pwl("vtxn", pwl_points(pwl[1]))
        t, waves = transient(session, t_stop, probes, "lane")
        window_from = t_start + FILL_BITS * UI + delay
        window_to = window_from + COMPARED_BITS * UI
        slicer = waves["v(xlane.eqp)"] - waves["v(xlane.eqn)"]
        found = measure.crossings(t, slicer)
        run_edges = sampling_instants(t, waves, ("ck2", "ck6"), half, instant)
        offset = measure.crossing_offset(found, run_edges, window_from + UI / 2, window_to - UI / 2)
        if abs(offset) <= ALIGN_TOLERANCE or reruns:
            break
        reruns, first_offset = 1, offset
        t_start -= offset
    session.close()
    print(f"first_bit_ns = {t_start * 1e9:.4f}")
    print(f"crossing_offset_ps = {offset * 1e12:.2f}")
    print(f"alignment_reruns = {reruns}")
    if reruns:
        print(f"crossing_offset_first_ps = {first_offset * 1e12:.2f}")
    missed = measure.crossing_offset(edge_instants, run_edges, window_from, window_to)
    print(f"edge_prediction_ps = {-missed * 1e12:.2f}")

    # WORDS
    streams, count = words(t, waves, half)
    received = interleave(streams, count, "data", 8)
    comparison = measure.prbs_compare(received, sent, FILL_BITS, bits=COMPARED_BITS)
    print(f"prbs_errors = {comparison.errors}")
    print(f"prbs_bits = {comparison.bits}")

    # EYE
    delay_main = measure.estimate_delay(t, slicer, UI, t_start, sent, max_delay_ui=MAX_DELAY_UI,
                                        t_from=window_from - delay)
    eye = measure.eye_plot(run_dir / "eye.png", t, slicer, UI, t_start + delay_main, sent,
                           window_from, window_to)
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"eye_agreement_pct = {agreement_pct(trained['eye_height_mv'], eye.height_mv):.2f}")
    data_instants = sampling_instants(t, waves, ("ck0", "ck4"), half, instant)
    early_margin, late_margin = measure.sampling_margins(found, data_instants, window_from, window_to)
    print(f"eye_margin_early_ui = {early_margin / UI:.4f}")
    print(f"eye_margin_late_ui = {late_margin / UI:.4f}")

    # SUPPLY
    energy = 0.0
    for block, pin in SUPPLIES.items():
        current = waves[f"i({pin})"]
        power = measure.supply_power(t, current, vdd, window_from, window_to)
        print(f"power_{block}_uw = {power * 1e6:.1f}")
        energy += measure.energy_per_bit_pj(t, current, vdd, window_from, window_to, COMPARED_BITS)
    print(f"energy_pj_per_bit = {energy:.3f}")
    pads = waves["v(rxp)"] - waves["v(rxn)"]
    mean = measure.mean_differential(t, pads, window_from, window_to)
    print(f"ctle_input_mean_mv = {mean * 1e3:.3f}")

    # DCO AS RUN
    # The lane's frequency is taken over the compared bits, with data running, because the
    # DCO's loads move with the detector flops' activity.
    period_run = measure.period_fit(t, waves["v(xlane.ck2)"], half, window_from, window_to)
    ppm_run = measure.frequency_error_ppm(period_run, UI)
    replayed = [code for at, code in schedule if window_from <= at <= window_to]
    f_model_run = mean_frequency(replayed, low, f_low, f_high)
    print(f"dco_run_mhz = {1e-6 / period_run:.4f}")
    print(f"lane_model_ppm = {ppm_between(1.0 / period_run, f_model_run):.1f}")
    print(f"lane_prerun_ppm = {ppm_between(1.0 / period_run, scale * f_model_run):.1f}")
    print(f"dco_run_error_ppm = {ppm_run:.1f}")
    print(f"drift_run_ui = {measure.predicted_drift_ui(ppm_run, COMPARED_BITS):.4f}")

    # DETECTORS ON THE TRANSISTOR STREAMS
    up, down, _ = detector.four_state(lane_states(streams, count))
    print(f"rotation_up = {up}")
    print(f"rotation_down = {down}")
    early, late = votes(streams, count, FILL_BITS - comparison.offset, COMPARED_BITS)
    print(f"bang_bang_early = {early}")
    print(f"bang_bang_late = {late}")
    print(f"vote_early_share = {early_share(early, late):.3f}")

    # COST
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + time.process_time()
    simulated = (reruns + 1) * len(sent) + len(pre_bits)
    print(f"bits_simulated = {simulated}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    return 0


# DIRECTIONS
# Two short decks show that the detectors turn the right way on the transistor streams. One runs
# the DCO 20 fine codes slow, then 20 fast, for the four-state detector. The other sends the data
# 0.2 UI early, then 0.2 UI late, for the bang-bang detector. Each part is counted on its own.

def shifted_points(points, t_from, shift):
    """A PWL point list with every point at or after t_from moved later by shift."""
    values = [float(value) for value in points.split()]
    if len(values) % 2 or not values:
        raise LaneError("a PWL point list needs pairs of time and value")
    pairs = [(t + shift if t >= t_from else t, v) for t, v in zip(values[0::2], values[1::2])]
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in pairs)


def part_words(strobes, t_from, t_to):
    """Indices of the words read in [t_from, t_to]."""
    index = [k for k, strobe in enumerate(strobes) if t_from <= strobe <= t_to]
    if len(index) < 2:
        raise LaneError(f"{len(index)} words read in [{t_from * 1e9:.1f}, {t_to * 1e9:.1f}] ns, need 2")
    return index


def direction_part(found, edge_instants, streams, count, received, sent, t_start, delay, first):
    """Crossing offset, votes and compared bits of one data part."""
    window_from = t_start + first * UI + delay + UI / 2
    window_to = t_start + (first + DIRECTION_BITS) * UI + delay - UI / 2
    offset = measure.crossing_offset(found, edge_instants, window_from, window_to)
    comparison = measure.prbs_compare(received, sent, first, bits=DIRECTION_BITS)
    early, late = votes(streams, count, first - comparison.offset, DIRECTION_BITS)
    return offset, early, late, comparison


def directions(env):
    began = time.time()
    run_dir = env["dir"]
    vdd = env["vdd"]
    half = vdd / 2
    try:
        trim, _ = termination.choose_trim(env)
    except termination.TrimError as error:
        raise LaneError(f"termination trim: {error}") from error
    code = dco.find_code(BIT_RATE / 2, run_dir, env["header"], env["netlist"])
    band, fine = code["band"], code["fine"]
    slow, fast = min(max(fine - DIRECTION_LSB, 0), 63), min(max(fine + DIRECTION_LSB, 0), 63)
    instant = blocks.sampling_instant(env)
    print(f"instant_ps = {instant * 1e12:.2f}")
    probes = PROBES + [f"v({name})" for name in OUTPUTS]

    # DCO DECK
    # It needs nothing from the pre-run, so it runs beside it. The PRBS starts halfway through,
    # because its first 20 bits hold too few transitions for the pre-run's crossing delay.
    stream = prbs.prbs7(DIRECTION_SKIP + int((DIRECTION_DCO_STOP - FIRST_BIT) / UI) + 1)[DIRECTION_SKIP:]
    code_sent = stream
    code_pwl, _ = driver.driver_pwl(code_sent, FIRST_BIT, vcm=DRIVER_VCM)
    code_deck = lane_deck(env, band, [(0.0, slow), (DIRECTION_SWITCH_AT, fast)], trim, code_pwl,
                          "direction runs, DCO slow then fast")

    def run_codes():
        with spice.Session(run_dir, code_deck, "directions_dco") as session:
            return transient(session, DIRECTION_DCO_STOP, probes, "dco")

    # PRE-RUN
    pre_bits = stream[:int((DIRECTION_PRERUN_STOP - FIRST_BIT) / UI)]
    pwl, _ = driver.driver_pwl(pre_bits, FIRST_BIT, vcm=DRIVER_VCM)
    data_deck = lane_deck(env, band, [(0.0, fine)], trim, pwl, "direction runs, data early then late")

    def run_prerun():
        with spice.Session(run_dir, data_deck, "directions") as session:
            return transient(session, DIRECTION_PRERUN_STOP, PROBES, "prerun")

    with ThreadPoolExecutor(max_workers=2) as pool:
        try:
            pending_codes = pool.submit(run_codes)
            t, waves = pool.submit(run_prerun).result()
            slicer = waves["v(xlane.eqp)"] - waves["v(xlane.eqn)"]
            rough = measure.estimate_delay(t, slicer, UI, FIRST_BIT, pre_bits, max_delay_ui=MAX_DELAY_UI)
            sent_edges = measure.transitions(pre_bits, FIRST_BIT, UI)
            sent_edges = sent_edges[(sent_edges + rough >= DIRECTION_DELAY_FROM)
                                    & (sent_edges + rough <= DIRECTION_PRERUN_STOP - UI)]
            delay = measure.crossing_delay(measure.crossings(t, slicer), sent_edges, rough, UI)
            knots = cycle_knots([(0.0, fine)], lambda code: BIT_RATE / 2, DIRECTION_DATA_STOP)
            ck2, _ = predict_edges(measure.edges(t, waves["v(xlane.ck2)"], half), knots,
                                   DIRECTION_PERIOD_FROM, DIRECTION_DATA_STOP)
            ck6, _ = predict_edges(measure.edges(t, waves["v(xlane.ck6)"], half), knots,
                                   DIRECTION_PERIOD_FROM, DIRECTION_DATA_STOP)
            print(f"channel_delay_ns = {delay * 1e9:.4f}")

            # DATA DECK
            # The stream is centred on the edge samplers' decisions, then its first part is sent
            # 0.2 UI early and the rest, from the middle of the guard bits, 0.2 UI late.
            sent = stream[:DIRECTION_FILL + 2 * DIRECTION_BITS + DIRECTION_GUARD + TAIL_BITS]
            second = DIRECTION_FILL + DIRECTION_BITS + DIRECTION_GUARD
            between = measure.transitions(sent[DIRECTION_FILL:second + DIRECTION_BITS],
                                          DIRECTION_FILL * UI, UI)
            centred = aligned_start(FIRST_BIT + UI / 2, between + delay,
                                    np.sort(np.concatenate((ck2, ck6))) + instant)
            t_early = centred - DIRECTION_SHIFT_UI * UI
            t_late = centred + DIRECTION_SHIFT_UI * UI
            split = t_early + (DIRECTION_FILL + DIRECTION_BITS + DIRECTION_GUARD // 2 - 0.5) * UI
            data_stop = t_late + len(sent) * UI + delay + READOUT
            if data_stop > DIRECTION_DATA_STOP:
                raise LaneError(f"the data deck needs {data_stop * 1e9:.2f} ns, more than its "
                                f"{DIRECTION_DATA_STOP * 1e9:.2f} ns")
            pwl, _ = driver.driver_pwl(sent, t_early, vcm=DRIVER_VCM)
            with spice.Session(run_dir, data_deck, "directions_data") as session:
                session.alter_pwl("vtxp", shifted_points(pwl_points(pwl[0]), split, 2 * DIRECTION_SHIFT_UI * UI))
                session.alter_pwl("vtxn", shifted_points(pwl_points(pwl[1]), split, 2 * DIRECTION_SHIFT_UI * UI))
                t, waves = transient(session, data_stop, probes, "data")
            code_run = pending_codes.result()
        except spice.SpiceError as error:
            raise LaneError(str(error)) from error

    # PHASE DETECTOR
    streams, count = words(t, waves, half)
    received = interleave(streams, count, "data", 8)
    found = measure.crossings(t, waves["v(xlane.eqp)"] - waves["v(xlane.eqn)"])
    run_edges = sampling_instants(t, waves, ("ck2", "ck6"), half, instant)
    for name, t_start, first in (("early", t_early, DIRECTION_FILL), ("late", t_late, second)):
        offset, early, late, comparison = direction_part(found, run_edges, streams, count, received,
                                                         sent, t_start, delay, first)
        print(f"crossing_offset_data_{name}_ps = {offset * 1e12:.1f}")
        print(f"prbs_errors_data_{name} = {comparison.errors}")
        print(f"bits_data_{name} = {comparison.bits}")
        print(f"bang_bang_early_data_{name} = {early}")
        print(f"bang_bang_late_data_{name} = {late}")
        if name == "early":
            print(f"votes_late_over_early_data_early = {late - early}")
        else:
            print(f"votes_early_over_late_data_late = {early - late}")

    # FREQUENCY DETECTOR
    t, waves = code_run
    streams, count = words(t, waves, half)
    strobes = strobe_times(t, waves, half)
    states = lane_states(streams, count)
    ck2 = waves["v(xlane.ck2)"]
    parts = (("slow", DIRECTION_CODE_FROM, DIRECTION_SWITCH_AT + DIRECTION_LAST_BEFORE, slow),
             ("fast", DIRECTION_SWITCH_AT + DIRECTION_FIRST_AFTER, DIRECTION_DCO_STOP, fast))
    for name, t_from, t_to, fine_code in parts:
        index = part_words(strobes, t_from, t_to)
        up, down, net = detector.four_state(states[8 * index[0]:8 * (index[-1] + 1)])
        period = measure.period_fit(t, ck2, half, t_from - 6e-9, min(t_to, t[-1]) - 4e-9)
        print(f"dco_{name}_fine = {fine_code}")
        print(f"dco_{name}_mhz = {1e-6 / period:.3f}")
        print(f"words_dco_{name} = {len(index)}")
        print(f"rotation_up_dco_{name} = {up}")
        print(f"rotation_down_dco_{name} = {down}")
        if name == "slow":
            print(f"rotation_net_dco_slow = {net}")
        else:
            print(f"rotation_net_down_dco_fast = {-net}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bits_simulated = {len(code_sent) + len(pre_bits) + len(sent)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + time.process_time():.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:         # a block run, the training or a simulation that fails
        print(f"lane: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
