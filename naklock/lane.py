import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from naklock import dco, detector, driver, measure, prbs, wave

ROOT = Path(__file__).resolve().parent.parent
UI = 800e-12
BIT_RATE = 1.0 / UI
FILL_BITS = 24
COMPARED_BITS = 127
TAIL_BITS = 2
PRERUN_STOP = 24e-9
PRERUN_FIRST_BIT = 0.5e-9
PRERUN_BITS = 29
MAX_DELAY_UI = 8
FIRST_BIT_MIN = 1e-9
STEP = 10e-12
MAX_STEP = 50e-12
PERIOD_FROM = 10e-9
CODE_SWITCH = 4e-9
READOUT = 12e-9
PEAK_CODE = 0
DIRECTION_BITS = 48
DIRECTION_LSB = 20
DIRECTION_SHIFT_UI = 0.2
DRIVER_VCM = 0.9


class LaneError(RuntimeError):
    pass


# CONTROL WORDS

def bits_of(value, width):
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


# DECK

OUTPUTS = ([f"data{k}" for k in range(8)] + [f"edge{k}" for k in range(8)]
           + [f"state{k}" for k in range(16)] + [f"scan{k}" for k in range(4)])

PROBES = ["v(rxp)", "v(rxn)", "v(xlane.eqp)", "v(xlane.eqn)", "v(xlane.ck0)", "v(xlane.ck2)",
          "v(xlane.ck4)", "v(xlane.ck6)", "v(ck_div4)", "i(vdd)"]


def pwl_points(text):
    """The point list of a PWL, with its continuation marks removed."""
    return " ".join(line.strip().lstrip("+") for line in text.splitlines())


def lane_deck(env, band, fine, pwl, title):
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
    lines += static_sources("band", bits_of(band, 3), vdd)
    lines += stepped_sources("fine", 6, [(0.0, fine)], vdd)
    lines += static_sources("prop", [0, 0], vdd)
    lines += static_sources("peak", bits_of(PEAK_CODE, 3), vdd)
    lines += static_sources("sel", [0, 0, 0, 0], vdd)
    lines += static_sources("off", [0] * 7, vdd)
    lines += [f"Venable enable_src 0 PWL(0 0 1n 0 1.1n {vdd})", "Renable enable_src enable 1k",
              f"Vrst rst_src 0 PWL(0 0 4n 0 4.1n {vdd})", "Rrst rst_src rst_n 1k"]
    outputs = " ".join(OUTPUTS)
    lines += ["",
              "* LANE",
              "Xlane rxp rxn band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 prop0 prop1 enable",
              "+ peak0 peak1 peak2 sel0 sel1 sel2 sel3 off0 off1 off2 off3 off4 off5 off6 rst_n",
              f"+ {outputs} ck_div4 ck_div8 vdd 0 rx_lane",
              "",
              "* LOGIC LOAD"]
    lines += [f"Cload_{name} {name} 0 10f" for name in OUTPUTS + ["ck_div8"]]
    # Device bypass and a time-step tolerance of 20 (from 7) cut the run time about fourfold.
    # The pre-run measures the period with the same settings, so the data stays aligned.
    lines += ["Cload_ck_div4 ck_div4 0 30f", "", ".options klu trtol=20 bypass=1", ".end"]
    return "\n".join(lines) + "\n"


class Session:
    """One ngspice process in pipe mode, so the netlist is expanded once for both runs."""

    FAILURES = ("timestep too small", "simulation(s) aborted", "error:", "could not find",
                "unknown subckt", "fatal")

    def __init__(self, deck_text, run_dir):
        self.run_dir = run_dir
        (run_dir / "lane.sp").write_text(deck_text)
        self.log = open(run_dir / "lane.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=run_dir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.marks = 0
        self.run(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "source lane.sp"])

    def run(self, commands):
        self.marks += 1
        mark = f"naklock_done_{self.marks}"
        for command in commands + [f"echo {mark}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            self.log.write(line)
            text = line.strip()
            if text == mark:
                self.log.flush()
                return
            lowered = text.lower()
            if any(word in lowered for word in self.FAILURES):
                self.close()
                raise LaneError(f"ngspice: {text} (see {self.run_dir / 'lane.log'})")
        self.close()
        raise LaneError(f"ngspice ended before {mark} (see {self.run_dir / 'lane.log'})")

    def transient(self, t_stop, probes, name):
        self.run([f"tran {STEP:.3e} {t_stop:.9e} 0 {MAX_STEP:.3e}",
                  f"wrdata {name}.txt {' '.join(probes)}"])
        return self.run_dir / f"{name}.txt"

    def alter_pwl(self, source, points):
        self.run([f"alter @{source}[pwl] = [ {points} ]"])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait(timeout=60)
        self.log.close()


# PRE-RUN

def pre_run(session, half, bits, name):
    """DCO period and last ck2 edge after start-up, and the delay from driver to slicer."""
    t, waves = wave.read_wrdata(session.transient(PRERUN_STOP, PROBES, name), PROBES,
                                t_stop=PRERUN_STOP)
    period = measure.period(t, waves["v(xlane.ck2)"], half, t_from=PERIOD_FROM)
    t_ref = measure.edges(t, waves["v(xlane.ck2)"], half)[-1]
    delay = measure.estimate_delay(t, waves["v(xlane.eqp)"] - waves["v(xlane.eqn)"], UI,
                                   PRERUN_FIRST_BIT, bits, max_delay_ui=MAX_DELAY_UI)
    return period, t_ref, delay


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
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(key)]
    if missing:
        raise LaneError(f"missing environment: {', '.join(missing)}")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "unknown")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m naklock.lane")
    parser.add_argument("--code-offset", type=int, default=0,
                        help="run open loop this many fine LSBs from the nearest code, with no sigma-delta")
    parser.add_argument("--code", help="BAND,FINE instead of the DCO sweep, run with no sigma-delta")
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

    # DCO CODE
    if args.code:
        band, fine = (int(part) for part in args.code.split(","))
        sweep = None
    else:
        code = dco.find_code(BIT_RATE / 2, run_dir, env["header"], env["netlist"])
        band, fine = code["band"], code["fine"]
        sweep = code["frequencies"]
    print(f"dco_band = {band}")
    print(f"dco_fine = {fine}")

    # PRE-RUN
    sent = prbs.prbs7(FILL_BITS + COMPARED_BITS + TAIL_BITS)
    pre_bits = sent[:PRERUN_BITS]
    pwl, _ = driver.driver_pwl(pre_bits, PRERUN_FIRST_BIT, vcm=DRIVER_VCM)
    session = Session(lane_deck(env, band, fine + args.code_offset, pwl, "pre-run and run"),
                      run_dir)
    period, t_ref, delay = pre_run(session, half, pre_bits, "prerun")
    f_lane = 1.0 / period

    # FINE CODE SEQUENCE
    # The lane loads the DCO more than the code search does, so the pre-run frequency moves the
    # code. The step is taken from the search's neighbours, scaled to the lane.
    target = BIT_RATE / 2
    start_code = fine + args.code_offset
    pre_runs = 1
    if args.code_offset or sweep is None:
        fraction = 0.0
        low = start_code
        schedule = [(0.0, low)]
        f_mean = f_lane
    else:
        scale = f_lane / sweep[fine]
        neighbours = sorted(sweep)
        step = (sweep[neighbours[-1]] - sweep[neighbours[0]]) / (neighbours[-1] - neighbours[0])
        step *= scale
        low = int(np.floor(fine + (target - f_lane) / step))
        if low != fine:
            # A second pre-run at the code below the target measures it directly, so only a
            # fraction of one step rests on the search's slope.
            if not 0 <= low < 63:
                raise LaneError(f"fine code {low} is outside band {band}")
            # The DCO starts on the searched code and moves once running: at fast it fails to
            # start from enable on some codes (band 1 fine 35).
            opening = [(0.0, fine), (CODE_SWITCH, low)]
            for bit in range(6):
                session.alter_pwl(f"vfine{bit}", code_points(bit, opening, vdd))
            period, t_ref, delay = pre_run(session, half, pre_bits, "prerun_code")
            pre_runs += 1
            f_lane = 1.0 / period
            start_code = low
        position = start_code + (target - f_lane) / step
        low = int(np.floor(position))
        if not 0 <= low < 63:
            raise LaneError(f"fine code {position:.2f} is outside band {band}")
        fraction = position - low
        word = 4 * period
        count = int(200e-9 / word) + 1
        pattern = sigma_delta(fraction, count)
        schedule = [(0.0, fine), (CODE_SWITCH, start_code)] + [
            (PRERUN_STOP + k * word, low + bit) for k, bit in enumerate(pattern)]
        f_mean = f_lane + (position - start_code) * step
    ppm = measure.frequency_error_ppm(1.0 / f_mean, UI)
    print(f"dco_prerun_code = {start_code}")
    print(f"dco_lane_mhz = {f_lane / 1e6:.4f}")
    print(f"dco_fine_low = {low}")
    print(f"dco_fraction = {fraction:.4f}")
    print(f"dco_error_ppm = {ppm:.1f}")
    print(f"drift_predicted_ui = {measure.predicted_drift_ui(ppm, COMPARED_BITS):.4f}")

    # DATA ALIGNMENT
    # Put an edge-sampler clock on the transition in the middle of the compared bits, so the
    # residual drift spreads evenly to both sides.
    middle = FILL_BITS + COMPARED_BITS // 2
    half_period = 0.5 / f_mean
    earliest = FIRST_BIT_MIN + middle * UI + delay
    n = int(np.ceil((earliest - t_ref) / half_period))
    t_start = t_ref + n * half_period - middle * UI - delay
    pwl, _ = driver.driver_pwl(sent, t_start, vcm=DRIVER_VCM)
    t_stop = t_start + len(sent) * UI + delay + READOUT
    print(f"first_bit_ns = {t_start * 1e9:.4f}")
    print(f"channel_delay_ns = {delay * 1e9:.4f}")

    # MAIN RUN
    probes = PROBES + [f"v({name})" for name in OUTPUTS]
    session.alter_pwl("vtxp", pwl_points(pwl[0]))
    session.alter_pwl("vtxn", pwl_points(pwl[1]))
    for bit in range(6):
        session.alter_pwl(f"vfine{bit}", code_points(bit, schedule, vdd))
    path = session.transient(t_stop, probes, "lane")
    session.close()
    t, waves = wave.read_wrdata(path, probes, t_stop=t_stop)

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

    # SUPPLY
    energy = measure.energy_per_bit_pj(t, waves["i(vdd)"], vdd, window_from, window_to,
                                       COMPARED_BITS)
    print(f"energy_pj_per_bit = {energy:.3f}")
    pads = waves["v(rxp)"] - waves["v(rxn)"]
    mean = measure.mean_differential(t, pads, window_from, window_to)
    print(f"ctle_input_mean_mv = {mean * 1e3:.3f}")

    # DCO AS RUN
    period_run = measure.period(t, waves["v(xlane.ck2)"], half, t_from=window_from)
    ppm_run = measure.frequency_error_ppm(period_run, UI)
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
    print(f"bits_simulated = {len(sent) + pre_runs * len(pre_bits)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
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
    code = dco.find_code(BIT_RATE / 2, run_dir, env["header"], env["netlist"])
    band, fine = code["band"], code["fine"]
    sent = prbs.prbs7(DIRECTION_BITS)
    pwl, _ = driver.driver_pwl(sent[:PRERUN_BITS], PRERUN_FIRST_BIT, vcm=DRIVER_VCM)
    session = Session(lane_deck(env, band, fine, pwl, "direction runs"), run_dir)

    period, t_ref, delay = pre_run(session, half, sent[:PRERUN_BITS], "prerun")
    probes = PROBES + [f"v({name})" for name in OUTPUTS]

    def run(name, fine_code, t_start):
        pwl, _ = driver.driver_pwl(sent, t_start, vcm=DRIVER_VCM)
        session.alter_pwl("vtxp", pwl_points(pwl[0]))
        session.alter_pwl("vtxn", pwl_points(pwl[1]))
        static_fine(session, fine_code, vdd)
        t_stop = t_start + len(sent) * UI + delay + READOUT
        t, waves = wave.read_wrdata(session.transient(t_stop, probes, name), probes, t_stop=t_stop)
        streams, count = words(t, waves, half)
        frequency = 1.0 / measure.period(t, waves["v(xlane.ck2)"], half, t_from=PERIOD_FROM)
        return streams, count, frequency

    # FREQUENCY DETECTOR
    for name, step in (("slow", -DIRECTION_LSB), ("fast", DIRECTION_LSB)):
        fine_code = min(max(fine + step, 0), 63)
        streams, count, frequency = run(f"dco_{name}", fine_code, FIRST_BIT_MIN)
        up, down, net = detector.four_state(lane_states(streams, count))
        print(f"dco_{name}_mhz = {frequency / 1e6:.3f}")
        print(f"rotation_up_dco_{name} = {up}")
        print(f"rotation_down_dco_{name} = {down}")
        if name == "slow":
            print(f"rotation_net_dco_slow = {net}")
        else:
            print(f"rotation_net_down_dco_fast = {-net}")

    # PHASE DETECTOR
    # Data early puts the transitions before the edge-sampler clocks, so the edge samples take
    # the new bit and vote late.
    middle = DIRECTION_BITS // 2
    for name, shift in (("early", -DIRECTION_SHIFT_UI), ("late", DIRECTION_SHIFT_UI)):
        earliest = FIRST_BIT_MIN + middle * UI + delay
        n = int(np.ceil((earliest - t_ref) / (period / 2)))
        t_start = t_ref + n * period / 2 - middle * UI - delay + shift * UI
        streams, count, _ = run(f"data_{name}", fine, t_start)
        early, late = votes(streams, count)
        print(f"bang_bang_early_data_{name} = {early}")
        print(f"bang_bang_late_data_{name} = {late}")
        if name == "early":
            print(f"votes_late_over_early_data_early = {late - early}")
        else:
            print(f"votes_early_over_late_data_late = {early - late}")
    session.close()

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bits_simulated = {4 * len(sent) + PRERUN_BITS}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, wave.MeasureError, dco.DcoError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
