import argparse
import resource
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from naklock import dco, detector, driver, measure, prbs, spice, termination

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
# The DCO runs the lower code of the replayed pair, then the upper one. The main run repeats
# the first part exactly, so the phase taken there carries over.
SWITCH_AT = 18e-9
MEASURE_FIRST = (10e-9, SWITCH_AT - 0.2e-9)
SETTLE_AFTER_SWITCH = 3e-9
MEASURE_LENGTH = 8e-9
SEGMENT = SETTLE_AFTER_SWITCH + MEASURE_LENGTH
PRERUN_BITS = 34

DIRECTION_BITS = 48
DIRECTION_LSB = 20
DIRECTION_SHIFT_UI = 0.2
DIRECTION_PRERUN_STOP = 24e-9
DIRECTION_PERIOD_FROM = 10e-9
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

PROBES = ["v(rxp)", "v(rxn)", "v(xlane.eqp)", "v(xlane.eqn)", "v(xlane.ck0)", "v(xlane.ck2)",
          "v(xlane.ck4)", "v(xlane.ck6)", "v(ck_div4)", "i(vdd)"]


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
             "* SUPPLY",
             f"Vdd vdd 0 {vdd}",
             "",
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
              f"+ {outputs} ck_div4 ck_div8 vdd 0 rx_lane",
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


def pre_run(session, half, bits, count):
    """Each code's period, the phase reference in the first code and the delay to the slicer."""
    t_stop = SWITCH_AT + (count - 1) * SEGMENT + 0.5e-9
    t, waves = transient(session, t_stop, PROBES, "prerun")
    ck2 = waves["v(xlane.ck2)"]
    periods = [measure.period_fit(t, ck2, half, *MEASURE_FIRST)]
    for index in range(count - 1):
        start = SWITCH_AT + index * SEGMENT + SETTLE_AFTER_SWITCH
        periods.append(measure.period_fit(t, ck2, half, start, start + MEASURE_LENGTH))
    rises = measure.edges(t, ck2, half)
    before = rises[rises < SWITCH_AT]
    if len(before) == 0:
        raise LaneError("no ck2 edge before the code switch")
    delay = measure.estimate_delay(t, waves["v(xlane.eqp)"] - waves["v(xlane.eqn)"], UI,
                                   FIRST_BIT, bits, max_delay_ui=MAX_DELAY_UI)
    return periods, float(before[-1]), delay


# STREAMS

def words(t, waves, half):
    """Demux outputs sampled mid-word, one dict of bit lists a stream."""
    div4 = measure.edges(t, waves["v(ck_div4)"], half)
    strobes = [edge + 3.2e-9 for edge in div4 if edge + 3.2e-9 < t[-1]]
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


def votes(streams, count):
    data = interleave(streams, count, "data", 8)
    edges = interleave(streams, count, "edge", 8)
    # edge[k] is taken just before data[k], the detector wants it just after
    return detector.alexander(data, edges[1:])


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

    # PRE-RUN ON THE PAIR
    # Both codes are measured on this deck with data running. The frequency is taken again over
    # the compared bits, because the DCO is still settling in the pre-run and a dithered code
    # does not run at the mean of its two static frequencies.
    codes = [low, high]
    pre_bits = sent[:PRERUN_BITS]
    pwl, _ = driver.driver_pwl(pre_bits, FIRST_BIT, vcm=DRIVER_VCM)
    try:
        session = spice.Session(run_dir, lane_deck(env, band, prerun_schedule(codes), trim, pwl,
                                                   "pre-run and run"), "lane")
    except spice.SpiceError as error:
        raise LaneError(str(error)) from error
    periods, t_ref, delay = pre_run(session, half, pre_bits, len(codes))
    f_low, f_high = 1.0 / periods[0], 1.0 / periods[1]
    params = trained["params"]
    for name, value in trained.get("figures", {}).items():
        if name.startswith("curve_error"):
            print(f"{name} = {value:.1f}")
    for code, f in zip(codes, (f_low, f_high)):
        print(f"dco_fine{code}_mhz = {f / 1e6:.4f}")
        print(f"dco_fine{code}_bench_ppm = {ppm_between(f, params.f_hz[band, code]):.1f}")
    f_lane = mean_frequency(sequence, low, f_low, f_high)
    print(f"dco_lane_mhz = {f_lane / 1e6:.4f}")
    ppm = measure.frequency_error_ppm(1.0 / f_lane, UI)
    print(f"dco_error_ppm = {ppm:.1f}")
    print(f"drift_predicted_ui = {measure.predicted_drift_ui(ppm, COMPARED_BITS):.4f}")

    # CODE SCHEDULE
    # The main run holds the lower code until the switch, as the pre-run did, then replays.
    schedule, t_end = replay_schedule(sequence, SWITCH_AT, f_low, f_high, low)
    schedule = [(0.0, codes[0])] + schedule

    # DATA ALIGNMENT
    # Put the edge samplers' decision instant on the transition in the middle of the compared
    # bits, so the residual drift spreads evenly to both sides.
    middle = FILL_BITS + COMPARED_BITS // 2
    half_period = 0.5 / f_lane
    instant = trained["instant_s"]
    earliest = FIRST_BIT + middle * UI + delay
    n = int(np.ceil((earliest - instant - t_ref) / half_period))
    t_start = t_ref + n * half_period + instant - middle * UI - delay
    pwl, _ = driver.driver_pwl(sent, t_start, vcm=DRIVER_VCM)
    t_stop = t_start + len(sent) * UI + delay + READOUT
    if t_stop > t_end:
        raise LaneError(f"the replayed codes end at {t_end * 1e9:.2f} ns, before the run at {t_stop * 1e9:.2f} ns")
    print(f"first_bit_ns = {t_start * 1e9:.4f}")
    print(f"channel_delay_ns = {delay * 1e9:.4f}")

    # MAIN RUN
    probes = PROBES + [f"v({name})" for name in OUTPUTS]
    session.alter_pwl("vtxp", pwl_points(pwl[0]))
    session.alter_pwl("vtxn", pwl_points(pwl[1]))
    for bit in range(6):
        session.alter_pwl(f"vfine{bit}", code_points(bit, schedule, vdd))
    t, waves = transient(session, t_stop, probes, "lane")
    session.close()

    # WORDS
    streams, count = words(t, waves, half)
    received = interleave(streams, count, "data", 8)
    comparison = measure.prbs_compare(received, sent, FILL_BITS, bits=COMPARED_BITS)
    print(f"prbs_errors = {comparison.errors}")
    print(f"prbs_bits = {comparison.bits}")

    # EYE
    window_from = t_start + FILL_BITS * UI + delay
    window_to = window_from + COMPARED_BITS * UI
    slicer = waves["v(xlane.eqp)"] - waves["v(xlane.eqn)"]
    delay_main = measure.estimate_delay(t, slicer, UI, t_start, sent, max_delay_ui=MAX_DELAY_UI,
                                        t_from=window_from - delay)
    eye = measure.eye_plot(run_dir / "eye.png", t, slicer, UI, t_start + delay_main, sent,
                           window_from, window_to)
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"eye_agreement_pct = {agreement_pct(trained['eye_height_mv'], eye.height_mv):.2f}")

    # SUPPLY
    energy = measure.energy_per_bit_pj(t, waves["i(vdd)"], vdd, window_from, window_to,
                                       COMPARED_BITS)
    print(f"energy_pj_per_bit = {energy:.3f}")
    pads = waves["v(rxp)"] - waves["v(rxn)"]
    mean = measure.mean_differential(t, pads, window_from, window_to)
    print(f"ctle_input_mean_mv = {mean * 1e3:.3f}")

    # DCO AS RUN
    # The lane's frequency is taken over the compared bits, with data running, because the
    # DCO's loads move with the detector flops' activity.
    period_run = measure.period_fit(t, waves["v(xlane.ck2)"], half, window_from, window_to)
    ppm_run = measure.frequency_error_ppm(period_run, UI)
    replayed = [code for time, code in schedule if window_from <= time <= window_to]
    f_model_run = mean_frequency(replayed, low, params.f_hz[band, low], params.f_hz[band, high])
    f_anchor_run = mean_frequency(replayed, low, f_low, f_high)
    print(f"dco_run_mhz = {1e-6 / period_run:.4f}")
    print(f"lane_model_ppm = {ppm_between(1.0 / period_run, f_model_run):.1f}")
    print(f"lane_prerun_ppm = {ppm_between(1.0 / period_run, f_anchor_run):.1f}")
    print(f"dco_run_error_ppm = {ppm_run:.1f}")
    print(f"drift_run_ui = {measure.predicted_drift_ui(ppm_run, COMPARED_BITS):.4f}")

    # DETECTORS ON THE TRANSISTOR STREAMS
    up, down, _ = detector.four_state(lane_states(streams, count))
    print(f"rotation_up = {up}")
    print(f"rotation_down = {down}")
    early, late = votes(streams, count)
    print(f"bang_bang_early = {early}")
    print(f"bang_bang_late = {late}")

    # COST
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + time.process_time()
    simulated = len(sent) + len(pre_bits)
    print(f"bits_simulated = {simulated}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    return 0


# DIRECTIONS
# Short runs that show the detectors turn the right way on the transistor streams: the DCO about
# 4 % slow and 4 % fast for the four-state detector, and the data 0.2 UI early and late for the
# bang-bang detector.

def static_fine(session, fine, vdd):
    for bit in range(6):
        session.alter_pwl(f"vfine{bit}", f"0 {vdd * ((fine >> bit) & 1):.4f}")


def directions(env):
    run_dir = env["dir"]
    vdd = env["vdd"]
    half = vdd / 2
    try:
        trim, _ = termination.choose_trim(env)
    except termination.TrimError as error:
        raise LaneError(f"termination trim: {error}") from error
    code = dco.find_code(BIT_RATE / 2, run_dir, env["header"], env["netlist"])
    band, fine = code["band"], code["fine"]
    sent = prbs.prbs7(DIRECTION_BITS)
    pre_bits = sent[:PRERUN_BITS // 2]
    pwl, _ = driver.driver_pwl(pre_bits, FIRST_BIT, vcm=DRIVER_VCM)
    try:
        session = spice.Session(run_dir, lane_deck(env, band, [(0.0, fine)], trim, pwl, "direction runs"),
                                "directions")
    except spice.SpiceError as error:
        raise LaneError(str(error)) from error

    # PRE-RUN
    t, waves = transient(session, DIRECTION_PRERUN_STOP, PROBES, "prerun")
    ck2 = waves["v(xlane.ck2)"]
    period = measure.period_fit(t, ck2, half, DIRECTION_PERIOD_FROM, DIRECTION_PRERUN_STOP)
    t_ref = float(measure.edges(t, ck2, half)[-1])
    delay = measure.estimate_delay(t, waves["v(xlane.eqp)"] - waves["v(xlane.eqn)"], UI, FIRST_BIT,
                                   pre_bits, max_delay_ui=MAX_DELAY_UI)
    probes = PROBES + [f"v({name})" for name in OUTPUTS]
    session.close()
    deck = lane_deck(env, band, [(0.0, fine)], trim, pwl, "direction runs")

    # The four runs share nothing but the pre-run's figures, so each gets an ngspice of its own
    def run(name, fine_code, t_start):
        try:
            own = spice.Session(run_dir, deck, f"directions_{name}")
        except spice.SpiceError as error:
            raise LaneError(str(error)) from error
        try:
            pwl, _ = driver.driver_pwl(sent, t_start, vcm=DRIVER_VCM)
            own.alter_pwl("vtxp", pwl_points(pwl[0]))
            own.alter_pwl("vtxn", pwl_points(pwl[1]))
            static_fine(own, fine_code, vdd)
            t_stop = t_start + len(sent) * UI + delay + READOUT
            t, waves = transient(own, t_stop, probes, name)
        finally:
            own.close()
        streams, count = words(t, waves, half)
        frequency = 1.0 / measure.period_fit(t, waves["v(xlane.ck2)"], half, DIRECTION_PERIOD_FROM, t_stop)
        return streams, count, frequency

    # Data early puts the transitions before the edge-sampler clocks, so the edge samples take
    # the new bit and vote late.
    middle = DIRECTION_BITS // 2
    shifted = {}
    for name, shift in (("early", -DIRECTION_SHIFT_UI), ("late", DIRECTION_SHIFT_UI)):
        earliest = FIRST_BIT + middle * UI + delay
        n = int(np.ceil((earliest - t_ref) / (period / 2)))
        shifted[name] = t_ref + n * period / 2 - middle * UI - delay + shift * UI
    runs = {"dco_slow": (min(max(fine - DIRECTION_LSB, 0), 63), FIRST_BIT),
            "dco_fast": (min(max(fine + DIRECTION_LSB, 0), 63), FIRST_BIT),
            "data_early": (fine, shifted["early"]),
            "data_late": (fine, shifted["late"])}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        pending = {name: pool.submit(run, name, *arguments) for name, arguments in runs.items()}
        results = {name: future.result() for name, future in pending.items()}

    # FREQUENCY DETECTOR
    for name in ("slow", "fast"):
        streams, count, frequency = results[f"dco_{name}"]
        up, down, net = detector.four_state(lane_states(streams, count))
        print(f"dco_{name}_mhz = {frequency / 1e6:.3f}")
        print(f"rotation_up_dco_{name} = {up}")
        print(f"rotation_down_dco_{name} = {down}")
        if name == "slow":
            print(f"rotation_net_dco_slow = {net}")
        else:
            print(f"rotation_net_down_dco_fast = {-net}")

    # PHASE DETECTOR
    for name in ("early", "late"):
        streams, count, _ = results[f"data_{name}"]
        early, late = votes(streams, count)
        print(f"bang_bang_early_data_{name} = {early}")
        print(f"bang_bang_late_data_{name} = {late}")
        if name == "early":
            print(f"votes_late_over_early_data_early = {late - early}")
        else:
            print(f"votes_early_over_late_data_late = {early - late}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bits_simulated = {4 * len(sent) + len(pre_bits)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:         # a block run, the training or a simulation that fails
        print(f"lane: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
