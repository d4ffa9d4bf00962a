import argparse
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from naklock import dco, measure, spice, wave

# START JUDGEMENT
# A start passes when ph0 and ph4 each make START_CYCLES full-swing cycles (below 20 % of vdd,
# then above 80 %) within START_PERIODS nominal periods of enable, or of t = 0 for a start from
# the latched state. A rise counts only while the partner phase sits below half the supply, so
# a common-mode flip of the whole ring, with ph0 and ph4 moving together, is no start. Eight
# periods hold two cycles of a ring near 250 MHz, where the lowest band can sit at ss.
NOMINAL_PERIOD = 1 / dco.F_NOMINAL
START_PERIODS = 8
START_CYCLES = 2
SWING_LOW = 0.2
SWING_HIGH = 0.8
PARTNER_MAX = 0.5
PROBES = ("v(ph0)", "v(ph4)")

# ENABLE SEQUENCE
# Enable falls, the code changes HOLD_CODE later, and enable rises again after HOLD, so every
# code starts from the stopped ring as it would after a reset.
HOLD = 1e-9
HOLD_CODE = 0.2e-9
EDGE = 50e-12
STEP = 10e-12

# SHORT WINDOWS
# Every run is first made with windows of FIRST_PERIODS. Two cycles within that window are two
# cycles within START_PERIODS of the same run, so such a start passes. A run with any start that
# falls short is made again whole with windows of START_PERIODS and judged on that run alone, so
# a failed start is judged on the full windows. In the enable sequence the shorter windows stop
# each code at another point of its cycle, which moved the next start's delay by up to 0.8 ns at
# typical against full windows. The latched starts are unchanged.
FIRST_PERIODS = 5


class StartupError(RuntimeError):
    pass


# PORTS

def dco_ports(netlist):
    """Port names of the dco subcircuit in a netlist, continuation lines joined."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise StartupError(f"cannot read the netlist: {error}") from error
    text = re.sub(r"\n\+", " ", text)
    found = re.search(r"^\s*\.subckt\s+dco\s+([^\n]*)", text, re.IGNORECASE | re.MULTILINE)
    if found is None:
        raise StartupError("no .subckt dco in the netlist")
    ports = [word for word in found.group(1).split() if "=" not in word]
    return [port.lower() for port in ports]


def bus_width(ports, name):
    """Width of a bus name0..nameN-1 among the ports; a gap or a missing bit 0 is an error."""
    indices = sorted(int(match.group(1)) for port in ports
                     if (match := re.fullmatch(rf"{name}(\d+)", port)))
    if not indices or indices != list(range(len(indices))):
        raise StartupError(f"dco ports hold {name} bits {indices}, need {name}0 upward without a gap")
    return len(indices)


def check_ports(ports):
    required = {"prop_up", "prop_dn", "enable", "ibn", "vdd", "vss"} | {f"ph{k}" for k in range(8)}
    missing = sorted(required - set(ports))
    if missing:
        raise StartupError(f"dco ports lack {', '.join(missing)}")
    unknown = [port for port in ports if port not in required and not re.fullmatch(r"(band|fine)\d+", port)]
    if unknown:
        raise StartupError(f"dco ports {', '.join(unknown)} have no bench net")
    return bus_width(ports, "band"), bus_width(ports, "fine")


# CODES

def code_levels(band, fine, band_bits, fine_bits, vdd):
    if not (0 <= band < 1 << band_bits and 0 <= fine < 1 << fine_bits):
        raise StartupError(f"band {band} fine {fine} does not fit {band_bits} and {fine_bits} bits")
    levels = {f"band{k}": vdd * ((band >> k) & 1) for k in range(band_bits)}
    levels.update({f"fine{k}": vdd * ((fine >> k) & 1) for k in range(fine_bits)})
    return levels


def band_end_codes(band_bits, fine_bits):
    """Fine 0 and the top fine code of every band."""
    top = (1 << fine_bits) - 1
    return [(band, fine) for band in range(1 << band_bits) for fine in (0, top)]


def extreme_codes(band_bits, fine_bits):
    return [(0, 0), ((1 << band_bits) - 1, (1 << fine_bits) - 1)]


def latched_levels(polarity, vdd):
    """Ring node levels of a latched state: A has the even phases high, B the odd ones."""
    if polarity not in ("A", "B"):
        raise StartupError(f"no latched polarity {polarity!r}")
    high = 0 if polarity == "A" else 1
    return {f"ph{k}": vdd if k % 2 == high else 0.0 for k in range(8)}


# DECK

def deck(header, netlist, vdd, ports):
    """The dco bench circuit with every dco port wired by name and the ring nodes under .ic."""
    band_bits, fine_bits = check_ports(ports)
    nets = {"ibn": "ibn_dco", "vss": "0"}
    lines = dco.deck_head("naklock dco start-up", header, netlist, vdd)
    lines += dco.bias_lines(dco.has_bias_cell(netlist))
    lines += ["", "* CODE AND ENABLE"]
    for pin in list(code_levels(0, 0, band_bits, fine_bits, vdd)) + ["prop_up", "prop_dn"]:
        lines += [f"V{pin} {pin}_src 0 PWL(0 0)", f"R{pin} {pin}_src {pin} 1k"]
    lines += [f"Venable enable_src 0 PWL(0 {vdd})", "Renable enable_src enable 1k"]
    lines += ["", "* DCO AND CLOCK BUFFERS",
              "Xdco " + " ".join(nets.get(port, port) for port in ports) + " dco"]
    lines += [f"Xbuf{k} ph{k} ck{k} vdd 0 clock_buffer" for k in range(8)]
    lines += ["", "* CLOCK LOADS"]
    lines += dco.lumped_load_lines()

    # The initial ring state is set by parameters so one expanded deck serves both polarities.
    lines += ["", "* INITIAL STATE",
              ".param " + " ".join(f"ic{k}=0" for k in range(8)),
              ".ic " + " ".join(f"v(ph{k})={{ic{k}}}" for k in range(8)),
              ".end"]
    return "\n".join(lines) + "\n"


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def enable_schedule(codes, band_bits, fine_bits, vdd, periods=START_PERIODS):
    """PWL points of enable and every code pin for a run of enable starts, the start times and the stop time."""
    if not codes:
        raise StartupError("an enable sequence needs at least one code")
    if not 0 < periods <= START_PERIODS:
        raise StartupError(f"a window of {periods} periods is outside 0 to {START_PERIODS}")
    window = periods * NOMINAL_PERIOD
    pins = list(code_levels(0, 0, band_bits, fine_bits, vdd))
    first = code_levels(*codes[0], band_bits, fine_bits, vdd)
    points = {pin: [(0.0, first[pin])] for pin in pins}
    enable = [(0.0, 0.0)]
    starts = []
    t = 0.0
    for index, code in enumerate(codes):
        levels = code_levels(*code, band_bits, fine_bits, vdd)
        if index:
            enable += [(t, vdd), (t + EDGE, 0.0)]
            for pin in pins:
                if levels[pin] != points[pin][-1][1]:
                    points[pin] += [(t + HOLD_CODE, points[pin][-1][1]), (t + HOLD_CODE + EDGE, levels[pin])]
        on = t + HOLD
        enable += [(on, 0.0), (on + EDGE, vdd)]
        starts.append(on + EDGE / 2)
        t = on + EDGE + window
    return enable, points, starts, t


# JUDGEMENT

def check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise StartupError("a waveform needs matching time and value arrays of at least two points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()) or (np.diff(t) <= 0).any():
        raise StartupError("a waveform holds NaN or a time that does not increase")
    return t, v


def full_swing_rises(t, v, vdd, t_from, t_to, partner=None):
    """Times in [t_from, t_to] at which v first passes SWING_HIGH of vdd after having been below SWING_LOW.

    With a partner waveform on the same time points, a rise counts only while the partner is
    below PARTNER_MAX of vdd.
    """
    t, v = check_wave(t, v)
    if partner is not None:
        partner = check_wave(t, partner)[1]
    if vdd <= 0 or not t_from < t_to or t_from < t[0] or t_to > t[-1] * (1 + 1e-9):
        raise StartupError(f"window [{t_from:.4g}, {t_to:.4g}] s does not lie inside the waveform")
    low, high = SWING_LOW * vdd, SWING_HIGH * vdd
    rises = []
    armed = False
    for index in np.flatnonzero((t >= t_from) & (t <= t_to)):
        if v[index] < low:
            armed = True
        elif v[index] > high and armed:
            armed = False
            if partner is None or partner[index] < PARTNER_MAX * vdd:
                rises.append(float(t[index]))
    return rises


def start_delay(t, waves, vdd, t_from, cycles=START_CYCLES, periods=START_PERIODS):
    """Time from t_from to the later of ph0's and ph4's cycles-th full-swing rise, or None when either falls short."""
    t_to = t_from + periods * NOMINAL_PERIOD
    for probe in PROBES:
        if probe not in waves:
            raise StartupError(f"no {probe} in the waveforms")
    latest = 0.0
    for probe, partner in (PROBES, PROBES[::-1]):
        rises = full_swing_rises(t, waves[probe], vdd, t_from, t_to, waves[partner])
        if len(rises) < cycles:
            return None
        latest = max(latest, rises[cycles - 1] - t_from)
    return latest


def judged_starts(run, vdd):
    """Delays of the starts of run(FIRST_PERIODS), or of run(START_PERIODS) if any falls short, and whether it ran again.

    run(periods) returns (t, waves, start times).
    """
    t, waves, starts = run(FIRST_PERIODS)
    delays = [start_delay(t, waves, vdd, t_from, periods=FIRST_PERIODS) for t_from in starts]
    if None not in delays:
        return delays, False
    t, waves, starts = run(START_PERIODS)
    return [start_delay(t, waves, vdd, t_from) for t_from in starts], True


# RUNS

def latched_run(session, polarity, code, band_bits, fine_bits, vdd, periods=START_PERIODS):
    levels = latched_levels(polarity, vdd)
    commands = [f"alterparam ic{k}={levels[f'ph{k}']:.4f}" for k in range(8)] + ["reset"]
    commands += [f"alter @venable[pwl] = [ 0 {vdd:.4f} ]"]
    commands += [f"alter @v{pin}[pwl] = [ 0 {level:.4f} ]"
                 for pin, level in code_levels(*code, band_bits, fine_bits, vdd).items()]
    session.send(commands)
    t_stop = periods * NOMINAL_PERIOD + STEP
    t, waves = session.transient(t_stop, PROBES, step=STEP, name=f"latched_{polarity}")
    return t, waves, [0.0]


def enable_run(session, codes, band_bits, fine_bits, vdd, periods=START_PERIODS):
    enable, points, starts, t_stop = enable_schedule(codes, band_bits, fine_bits, vdd, periods)
    waiting = {f"ph{k}": 0.0 if k < 4 else vdd for k in range(8)}
    commands = [f"alterparam ic{k}={waiting[f'ph{k}']:.4f}" for k in range(8)] + ["reset"]
    commands += [f"alter @venable[pwl] = [ {pwl_text(enable)} ]"]
    commands += [f"alter @v{pin}[pwl] = [ {pwl_text(pin_points)} ]" for pin, pin_points in points.items()]
    session.send(commands)
    t, waves = session.transient(t_stop, PROBES, step=STEP, name="enable")
    return t, waves, starts


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m naklock.startup").parse_args(argv)
    env = spice.environment(StartupError)
    vdd = env["vdd"]
    ports = dco_ports(env["netlist"])
    band_bits, fine_bits = check_ports(ports)
    text = deck(env["header"], env["netlist"], vdd, ports)

    results = []
    rerun = 0
    with spice.Session(env["dir"], text, "startup") as session:
        # FROM THE LATCHED STATE
        for polarity in ("A", "B"):
            for code in extreme_codes(band_bits, fine_bits):
                delays, again = judged_starts(
                    lambda periods: latched_run(session, polarity, code, band_bits, fine_bits, vdd, periods), vdd)
                rerun += again
                results.append((f"latched {polarity} band {code[0]} fine {code[1]}", delays[0]))

        # FROM ENABLE
        codes = band_end_codes(band_bits, fine_bits)
        delays, again = judged_starts(
            lambda periods: enable_run(session, codes, band_bits, fine_bits, vdd, periods), vdd)
        rerun += again
        if len(delays) != len(codes):
            raise StartupError(f"{len(delays)} start times for {len(codes)} codes")
        for code, delay in zip(codes, delays):
            results.append((f"enable band {code[0]} fine {code[1]}", delay))

    failed = [name for name, delay in results if delay is None]
    figures = {"failed_starts": len(failed), "starts": len(results), "full_window_runs": rerun,
               "band_bits": band_bits}
    delays = [delay for _, delay in results if delay is not None]
    if delays:
        figures["start_delay_max_ns"] = max(delays) * 1e9
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + time.process_time()
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, delay in results:
        state = "no start" if delay is None else f"{START_CYCLES} cycles in {delay * 1e9:.2f} ns"
        print(f"note: {name}: {state}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (StartupError, spice.SpiceError, wave.MeasureError, measure.MeasureError, OSError) as error:
        print(f"startup bench: {error}", file=sys.stderr)
        sys.exit(1)
