import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from naklock import measure, wave

F_NOMINAL = 625e6
F_LOW = 560e6
F_HIGH = 690e6
BANDS = 8
FINE_MAX = 63
CENTRE = (3, 32)
F_FLOOR = 350e6
BAND_BOTTOM = [480e6, 509e6, 544e6, 581e6, 627e6, 674e6, 734e6, 800e6]  # typical, fine 0
FINE_SPAN = 1.06  # f(b, 63) / f(b, 0) is at least this at every corner
SPAN_MARGIN = 0.97  # the fine span changes little from one band to the next

ENABLE_AT = 0.5e-9
SETTLE = 2e-9
CYCLES = 10
STEP = 40e-12
TRTOL = 7  # the simulator's default
ROUGH_TRTOL = 15  # band ends: half the cost, about 0.15 % off
ROUGH_CYCLES = 3
START_BAND = 3
FIRST_FLOOR = 0.75  # share of BAND_BOTTOM below which no corner runs
BAND_STEP = 1.072  # typical f(b + 1, 0) / f(b, 0)
BAND_STEP_MAX = 1.15
ESTIMATE_MARGIN = 0.99  # interpolated fine curve against the accurate runs
PHASE_STEP = 4e-12
PHASE_CYCLES = 3.5
LOAD = "100f"  # sampler, flop and mux pins plus 30 fF wire
BIAS_LOAD = "sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"


class DcoError(RuntimeError):
    pass


class TooFewEdges(DcoError):
    pass


# CODES

def bits_of(value, width):
    if not 0 <= value < (1 << width):
        raise DcoError(f"code {value} does not fit {width} bits")
    return [(value >> k) & 1 for k in range(width)]


class Code:
    def __init__(self, band, fine, prop_up=0, prop_dn=0):
        bits_of(band, 3)
        bits_of(fine, 6)
        if prop_up not in (0, 1) or prop_dn not in (0, 1):
            raise DcoError(f"prop_up {prop_up!r} and prop_dn {prop_dn!r} must be 0 or 1")
        self.band, self.fine, self.prop_up, self.prop_dn = band, fine, prop_up, prop_dn

    def levels(self, vdd):
        bits = {f"band{k}": b for k, b in enumerate(bits_of(self.band, 3))}
        bits.update({f"fine{k}": b for k, b in enumerate(bits_of(self.fine, 6))})
        bits.update(prop_up=self.prop_up, prop_dn=self.prop_dn)
        return {name: vdd * bit for name, bit in bits.items()}

    def __repr__(self):
        return f"Code(band={self.band}, fine={self.fine}, prop_up={self.prop_up}, prop_dn={self.prop_dn})"


# DECK

def has_bias_cell(netlist):
    text = Path(netlist).read_text(errors="replace")
    return re.search(r"^\s*\.subckt\s+bias\s", text, re.IGNORECASE | re.MULTILINE) is not None


def bias_lines(use_cell):
    if use_cell:
        # The other three outputs sink into diodes like their own consumers.
        return ["Xbias ibn_ctle ibn_la ibn_dco ibn_scan vdd 0 bias",
                f"XMload_ctle ibn_ctle ibn_ctle vdd vdd {BIAS_LOAD}",
                f"XMload_la ibn_la ibn_la vdd vdd {BIAS_LOAD}",
                f"XMload_scan ibn_scan ibn_scan vdd vdd {BIAS_LOAD}"]
    return ["Iref vdd nref 50u",
            "XMref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "XMsink ibn_dco nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]


def expected(code):
    """Rough typical frequency of a code, used only to size the transient."""
    return BAND_BOTTOM[code.band] * (1 + 0.002 * code.fine)


def run_stop(f_floor, cycles=CYCLES):
    return ENABLE_AT + SETTLE + (cycles + 1.5) / f_floor


def dco_deck(header, netlist, vdd, name, use_bias_cell):
    """The bench circuit alone; the session sets every code pin before each transient."""
    lines = [f"naklock dco, {name}",
             f".include {header}",
             f".include {netlist}",
             "",
             ".options klu",
             "",
             "* SUPPLY",
             f"Vdd vdd 0 {vdd}",
             "",
             "* BIAS"]
    lines += bias_lines(use_bias_cell)
    lines += ["", "* CODE"]
    lines += [f"V{pin} {pin} 0 dc 0" for pin in Code(0, 0).levels(vdd)]
    lines += [f"Venable enable_src 0 PWL(0 0 {ENABLE_AT:.4g} 0 {ENABLE_AT + 50e-12:.4g} {vdd})",
              "Renable enable_src enable 1k",
              "",
              "* DCO AND CLOCK BUFFERS",
              "Xdco band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 prop_up prop_dn enable ibn_dco",
              "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 dco"]
    for k in range(8):
        lines += [f"Xbuf{k} ph{k} ck{k} vdd 0 clock_buffer", f"Cload{k} ck{k} 0 {LOAD}"]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def transient_commands(code, vdd, t_stop, out, probes, step=STEP, trtol=TRTOL):
    lines = [f"alter v{pin} dc = {level}" for pin, level in code.levels(vdd).items()]
    lines += [f"option trtol={trtol}",
              f"tran {step:.3e} {t_stop:.5e}",
              f"linearize {' '.join(probes)}",
              f"wrdata {out} {' '.join(probes)}",
              "destroy all"]
    return lines


# NGSPICE SESSION

ERROR_LINE = re.compile(r"\b(error|fatal|aborted|cannot|can't|failed)\b|no such|not found|too small",
                        re.IGNORECASE)
PROMPT = re.compile(r"^ngspice \d+ -> ")


class Session:
    """One ngspice process in pipe mode, so the kit netlist is expanded once for many transients."""

    def __init__(self, run_dir, header, netlist, vdd, name, command=("ngspice", "-p")):
        self.run_dir = Path(run_dir)
        self.vdd = vdd
        self.name = name
        self.runs = 0
        self.marks = 0
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(dco_deck(header, netlist, vdd, name, has_bias_cell(netlist)))
        self.log_path = self.run_dir / f"{name}.log"
        self.log = open(self.log_path, "w")
        try:
            self.process = subprocess.Popen(list(command), cwd=self.run_dir, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            text=True, bufsize=1)
        except OSError:
            self.log.close()
            raise
        self.send(["set num_threads=1", f"source {deck.name}", "set wr_singlescale", "set wr_vecnames",
                   "option numdgt=7"])

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def send(self, commands):
        """Run commands and wait for them; any error line or an early exit raises DcoError."""
        self.marks += 1
        mark = f"naklock_mark_{self.marks}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in commands) + f"echo {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError) as error:
            raise DcoError(f"ngspice is gone ({error}); see {self.log_path}") from error
        while True:
            line = self.process.stdout.readline()
            if not line:
                code = self.process.wait()
                self.log.flush()
                raise DcoError(f"ngspice exited (status {code}) before finishing: {commands[-1]!r}; "
                               f"see {self.log_path}")
            self.log.write(line)
            text = PROMPT.sub("", line.strip())
            if text == mark:
                return
            if not PROMPT.match(line.strip()) and ERROR_LINE.search(text):
                self.log.flush()
                raise DcoError(f"ngspice reported {text!r}; see {self.log_path}")

    def transient(self, code, t_stop, probes=("v(ck0)",), step=STEP, trtol=TRTOL):
        """One transient of a code from power-up; returns the wrdata table."""
        probes = list(probes)
        out = f"{self.name}_{self.runs}.txt"
        self.runs += 1
        self.send(transient_commands(code, self.vdd, t_stop, out, probes, step, trtol))
        try:
            return wave.read_wrdata(self.run_dir / out, probes, t_stop=t_stop - 1.5 * step)
        except wave.MeasureError as error:
            raise DcoError(f"{code}: {error}") from error

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            self.log.write(self.process.stdout.read())
        code = self.process.wait()
        self.log.close()
        return code


# FREQUENCY

def frequency(t, v, vdd, t_from=None, cycles=None):
    """Mean frequency from the rising mid-rail crossings at or after t_from."""
    t_from = ENABLE_AT + SETTLE if t_from is None else t_from
    cycles = CYCLES if cycles is None else cycles
    rise = measure.edges(t, v, vdd / 2)
    rise = rise[rise >= t_from]
    if len(rise) < cycles + 1:
        raise TooFewEdges(f"{len(rise)} rising edges after {t_from:.3g} s, need {cycles + 1}")
    return float((len(rise) - 1) / (rise[-1] - rise[0]))


def measure_code(session, code, floor, cycles=CYCLES, trtol=TRTOL):
    """Frequency of one code (Hz), from a transient long enough for floor (Hz).

    A code that runs slower than its floor is run again, long enough for F_FLOOR.
    """
    for f_floor in (max(floor, F_FLOOR), F_FLOOR):
        t_stop = run_stop(f_floor, cycles)
        t, waves = session.transient(code, t_stop, trtol=trtol)
        try:
            return frequency(t, waves["v(ck0)"], session.vdd, cycles=cycles)
        except TooFewEdges:
            if f_floor <= F_FLOOR:
                break
    raise DcoError(f"{code}: fewer than {cycles + 1} rising edges of ck0 within "
                   f"{run_stop(F_FLOOR, cycles) * 1e9:.1f} ns")


def supply(vdd):
    if vdd is not None:
        return float(vdd)
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise DcoError("no supply given and SIGNOFF_VDD unset or not a number") from error


# CODE SEARCH

def choose_band(ends, target):
    """Band whose fine range holds target nearest its middle, else the band with the nearest end.

    ends may hold any subset of the bands.
    """
    check_pairs(ends)
    if not ends:
        raise DcoError("no band measured")
    inside = [b for b in sorted(ends) if ends[b][0] <= target <= ends[b][1]]
    if inside:
        return min(inside, key=lambda b: abs(np.log(target / np.sqrt(ends[b][0] * ends[b][1]))))
    return min(sorted(ends), key=lambda b: min(abs(target - ends[b][0]), abs(target - ends[b][1])))


def next_band(ends, target):
    """The band to measure next, or None once the measured bands settle the choice.

    A band whose range holds target in its outer quarter has its neighbour on that side
    measured as well, since the neighbour may hold target nearer its middle.
    """
    for b in sorted(ends):
        low, high = ends[b]
        if low <= target <= high:
            place = np.log(target / low) / np.log(high / low)
            side = 1 if place > 0.75 else -1 if place < 0.25 else 0
            if side and 0 <= b + side < BANDS and b + side not in ends:
                return b + side
            return None
    below = [b for b in ends if ends[b][1] < target]
    above = [b for b in ends if ends[b][0] > target]
    first = max(below) + 1 if below else 0
    last = min(above) - 1 if above else BANDS - 1
    open_bands = [b for b in range(first, last + 1) if b not in ends]
    if not open_bands:
        return None
    reference = min(ends, key=lambda b: abs(np.log(target / np.sqrt(ends[b][0] * ends[b][1]))))
    low, high = ends[reference]
    guess = reference + np.log(target / np.sqrt(low * high)) / np.log(BAND_STEP)
    return min(open_bands, key=lambda b: abs(b - guess))


def end_floor(band, ends):
    """Lower bound of f(band, 0) from the bands already measured."""
    slower = [b for b in ends if b < band]
    faster = [b for b in ends if b > band]
    if slower:
        return ends[max(slower)][0]
    if faster:
        b = min(faster)
        return ends[b][0] / BAND_STEP_MAX ** (b - band)
    return FIRST_FLOOR * BAND_BOTTOM[band]


def search_code(target, measure_fine, start_band=START_BAND):
    """Band and fine code nearest target.

    measure_fine(band, fine, floor, rough) returns Hz, where floor is a lower bound on
    the frequency and rough asks for a quicker, looser measurement. Returns the band,
    the fine code and the accurate frequencies measured in that band.
    """
    ends = {}
    band = start_band
    while band is not None:
        low = measure_fine(band, 0, end_floor(band, ends), True)
        high = measure_fine(band, FINE_MAX, FINE_SPAN * low, True)
        if not low < high:
            raise DcoError(f"band {band}: fine curve not rising, {low:.6g} Hz at 0, "
                           f"{high:.6g} Hz at {FINE_MAX}")
        ends[band] = (low, high)
        band = next_band(ends, target)
    band = choose_band(ends, target)
    low, high = ends[band]

    slope = (high - low) / FINE_MAX
    seen = {}

    def accurate(code):
        if code not in seen:
            seen[code] = measure_fine(band, code, ESTIMATE_MARGIN * (low + slope * code), False)
        return seen[code]

    # The rough ends can be a code off, so one accurate run corrects the estimate first.
    first = int(np.clip(round((target - low) / slope), 0, FINE_MAX))
    fine = int(np.clip(first + round((target - accurate(first)) / slope), 0, FINE_MAX))

    # walk until the nearest code has both neighbours measured
    while True:
        for code in (fine, fine - 1, fine + 1):
            if 0 <= code <= FINE_MAX:
                accurate(code)
        best = min(seen, key=lambda code: (abs(seen[code] - target), code))
        if best == fine:
            break
        fine = best
    return band, fine, {code: seen[code] for code in (fine - 1, fine, fine + 1) if code in seen}


def find_code(target_hz, run_dir, header, netlist, vdd=None):
    """Band and fine code nearest target_hz, with the frequencies of that code and its neighbours."""
    vdd = supply(vdd)
    with Session(run_dir, header, netlist, vdd, "find_code") as session:
        def measure_fine(band, fine, floor, rough):
            if rough:
                return measure_code(session, Code(band, fine), floor, cycles=ROUGH_CYCLES,
                                    trtol=ROUGH_TRTOL)
            return measure_code(session, Code(band, fine), floor)

        band, fine, frequencies = search_code(target_hz, measure_fine)
    return {"band": band, "fine": fine, "frequency": frequencies[fine], "frequencies": frequencies}


# RANGE

def band_ends(session):
    """f(b, 0) and f(b, 63) of every band.

    These runs use a looser time-step control (trtol=15), which halves their cost and
    moves a frequency by about 0.15 %, far inside the rows' margins. A band is never
    slower than the band below it, and the top of a band never slower than its bottom,
    so each measured end sizes the next run.
    """
    ends = {}
    for b in range(BANDS):
        low = measure_code(session, Code(b, 0), end_floor(b, ends), trtol=ROUGH_TRTOL)
        span = FINE_SPAN if b == 0 else max(FINE_SPAN, SPAN_MARGIN * ends[b - 1][1] / ends[b - 1][0])
        high = measure_code(session, Code(b, FINE_MAX), span * low, trtol=ROUGH_TRTOL)
        ends[b] = (low, high)
    return ends


def check_pairs(ends):
    for b, pair in ends.items():
        if not 0 <= b < BANDS:
            raise DcoError(f"no band {b}")
        if len(pair) != 2 or not all(np.isfinite(value) and value > 0 for value in pair):
            raise DcoError(f"band {b}: ends {pair!r} are not two positive frequencies")


def check_ends(ends):
    if sorted(ends) != list(range(BANDS)):
        raise DcoError(f"band ends for bands {sorted(ends)}, need 0..{BANDS - 1}")
    check_pairs(ends)


def overlap_min_pct(ends, low=F_LOW, high=F_HIGH, nominal=F_NOMINAL):
    """Least overlap of adjacent bands whose joint range reaches into [low, high], as % of nominal."""
    check_ends(ends)
    overlaps = []
    for b in range(BANDS - 1):
        if ends[b][0] <= high and ends[b + 1][1] >= low:
            overlaps.append((ends[b][1] - ends[b + 1][0]) / nominal * 100)
    if not overlaps:
        raise DcoError(f"no adjacent band pair reaches into {low / 1e6:g}..{high / 1e6:g} MHz")
    return min(overlaps)


# CLOCK PHASES

def phase_figures(t, waves, vdd, t_from=ENABLE_AT + SETTLE):
    """Worst 20-80 % edge and worst phase spacing error of the eight buffered phases."""
    rises = []
    edge = 0.0
    for k in range(8):
        v = waves[f"v(ck{k})"]
        for rising in (True, False):
            low = measure.edges(t, v, 0.2 * vdd, rising)
            high = measure.edges(t, v, 0.8 * vdd, rising)
            start, stop = (low, high) if rising else (high, low)
            start = start[start >= t_from]
            if len(start) < 2:
                raise DcoError(f"ck{k}: too few edges after {t_from:.3g} s")
            stop = np.array([stop[stop > s][0] for s in start[:-1] if (stop > s).any()])
            if len(stop) == 0:
                raise DcoError(f"ck{k}: an edge that never completes")
            edge = max(edge, float(np.max(stop - start[:len(stop)])))
        rises.append(measure.edges(t, v, vdd / 2)[measure.edges(t, v, vdd / 2) >= t_from])
    return edge, spacing_error(rises)


def spacing_error(rises):
    """Worst departure of each phase's rising edge from k/8 of a period after ph0."""
    if len(rises) != 8:
        raise DcoError(f"{len(rises)} phases, need 8")
    reference = np.asarray(rises[0], dtype=float)
    if len(reference) < 3:
        raise DcoError("ck0: fewer than three rising edges")
    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    worst = 0.0
    for k in range(1, 8):
        edges_k = np.asarray(rises[k], dtype=float)
        later = edges_k[edges_k > reference[0]]
        if len(later) == 0:
            raise DcoError(f"ck{k}: no rising edge after ck0")
        lag = (later[0] - reference[0]) % period
        worst = max(worst, abs(lag - k * period / 8))
    return worst


# MAIN

def environment():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(key)]
    if missing:
        raise DcoError(f"missing environment: {', '.join(missing)}")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m naklock.dco").parse_args(argv)
    header, netlist, run_dir = environment()
    vdd = supply(None)
    if not has_bias_cell(netlist):
        print("note: no bias cell in the netlist, ibn fed from a bench mirror", file=sys.stderr)

    with Session(run_dir, header, netlist, vdd, "dco") as session:
        # BAND ENDS
        ends = band_ends(session)

        # CENTRE CODE, PROPORTIONAL STEPS AND THE FINE CARRY
        band, fine = CENTRE
        floor = ends[band][0] * (1 + (FINE_SPAN - 1) * (fine - 2) / FINE_MAX)
        centre, up, down, below = (measure_code(session, code, floor) for code in
                                   (Code(band, fine), Code(band, fine, prop_up=1),
                                    Code(band, fine, prop_dn=1), Code(band, fine - 1)))

        # BUFFERED PHASES
        # A short run on a fine time step, since edges of about 50 ps are measured here.
        probes = [f"v(ck{k})" for k in range(8)]
        t_stop = ENABLE_AT + SETTLE + PHASE_CYCLES / centre
        t, waves = session.transient(Code(band, fine), t_stop, probes, step=PHASE_STEP)
        edge, spacing = phase_figures(t, waves, vdd)

    figures = {
        "fmin_mhz": ends[0][0] / 1e6,
        "fmax_mhz": ends[BANDS - 1][1] / 1e6,
        "overlap_min_pct": overlap_min_pct(ends),
        "fmin_margin_mhz": (F_LOW - ends[0][0]) / 1e6,
        "fmax_margin_mhz": (ends[BANDS - 1][1] - F_HIGH) / 1e6,
        "f_b3_f32_mhz": centre / 1e6,
        "lsb_pct": (ends[band][1] - ends[band][0]) / FINE_MAX / centre * 100,
        "carry_step_pct": (centre - below) / centre * 100,
        "prop_up_pct": (up - centre) / centre * 100,
        "prop_dn_pct": (down - centre) / centre * 100,
        "prop_dn_step_pct": (centre - down) / centre * 100,
        "edge_ps": edge * 1e12,
        "spacing_error_ps": spacing * 1e12,
    }
    for b in range(BANDS):
        figures[f"band{b}_low_mhz"] = ends[b][0] / 1e6
        figures[f"band{b}_high_mhz"] = ends[b][1] / 1e6
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + time.process_time()
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    wrong = [name for name, sign in (("prop_up_pct", 1), ("prop_dn_step_pct", 1), ("carry_step_pct", 1))
             if not figures[name] * sign > 0]
    falling = [b for b in range(BANDS) if not ends[b][1] > ends[b][0]]
    if wrong or falling:
        raise DcoError(f"wrong sign: {', '.join(wrong) or 'none'}; fine curve not rising in bands "
                       f"{', '.join(map(str, falling)) or 'none'}")


if __name__ == "__main__":
    try:
        main()
    except (DcoError, wave.MeasureError, measure.MeasureError, OSError) as error:
        print(f"dco bench: {error}", file=sys.stderr)
        sys.exit(1)
