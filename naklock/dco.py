import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from naklock import measure, spice, wave

F_NOMINAL = 625e6
F_LOW = 560e6
F_HIGH = 690e6
F_CEILING = 1.25e9  # the logic is timed for this, and the detector aliases above it
BAND_BITS = 4
BANDS = 1 << BAND_BITS
FINE_MAX = 63
FINE_CODES = FINE_MAX + 1
CENTRE = (7, 32)
F_FLOOR = 250e6
BAND_BOTTOM = [397.1e6, 422.4e6, 448.5e6, 476.4e6, 502.1e6, 532.3e6, 562.0e6, 595.1e6, 624.8e6, 661.2e6, 696.7e6,
               736.8e6, 774.1e6, 818.5e6, 861.6e6, 911.6e6]  # typical, fine 0
FINE_SPAN = 1.05  # f(b, 63) / f(b, 0) is at least this at every corner; band 15 has the least
TOP_SPAN_MAX = 1.18  # and at most this; band 0 has the most

# RUN TIMING
# The DCO's bias lines settle with a time constant of about 2 ns after enable, from a start
# about 0.3 % fast. Longer runs than the full settle still drifted by about -280 ppm at typical,
# and after a band switch the period rings for five to eight periods, so band sweeps read about
# 0.2 % fast. That suits the range figures, and the model's curve is anchored at its landing
# codes, which run with the full settle.
ENABLE_AT = 0.5e-9
SETTLE = 14e-9
SHORT_SETTLE = 7e-9
CYCLES = 8
SHORT_CYCLES = 4
STEP = 10e-12  # print step; the time step is bounded by spice.MAX_STEP
START_BAND = CENTRE[0]
FIRST_FLOOR = 0.65  # share of BAND_BOTTOM below which no corner runs
BAND_STEP = 1.057  # typical f(b + 1, 0) / f(b, 0), geometric mean over the bands
BAND_STEP_MAX = 1.15
ESTIMATE_MARGIN = 0.99  # interpolated fine curve against the accurate runs
PHASE_FROM = 6e-9  # edges and spacing hardly move while the bias settles

# BAND SWEEPS
# A band step switches capacitors and stage legs but leaves the bias lines alone, so the ring
# settles within two periods and one transient can run every band at one fine code.
SWEEP_SKIP = 2
SWEEP_CYCLES = 3
SWEEP_MARGIN = 0.85  # floors of a sweep against the typical band bottoms scaled by band 0
RANGE_CYCLES = 2  # the range figures need 0.1 %, not the model's 200 ppm
BAND_EDGE = 50e-12

# CLOCK LOADS
# Every ck_k carries the lane's 30 fF spine estimate and a capacitor for the pins that the lane
# hangs on it (samplers, det_flop, state encoder, both phase muxes, divider, demux fast clocks).
# The pin values are what the real cells showed on the rising edges (charge from 20 to 80 %
# over 0.6 vdd) in the calibration run of naklock.accuracy (loads) at typical.
WIRE = 30e-15
PIN_LOAD = [142.3e-15, 11.3e-15, 63.6e-15, 11.3e-15, 136.0e-15, 8.8e-15, 46.2e-15, 8.8e-15]
CONSUMER_DIODES = {
    "ctle": "sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16",
    "la": "sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16",
    "scan": "sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74",
}
MIRROR = "sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"

# RANGE WINDOW
# The range figures read band 0 at fine 0, band 15 at fine 63 and the bands around 560 to 690 MHz.
# Band 0 runs first, and the drawn DCO's typical band ratios (CURVE_BOTTOM) place the window from
# it. Those ratios held to within 5 % at typical, ff cold and ss cold in full sweeps of the
# extraction, and a window that the measured ends show too narrow is widened by a band and swept
# again.
RANGE_MARGIN = 0.93  # bottom floors against the bottoms predicted from band 0
RANGE_TOP = 1.04  # top floors over the measured or predicted bottoms
RANGE_SPARE = 1.0
RANGE_SETTLE = 5e-9
RANGE_SPAN = 1.10  # typical f(b, 63) / f(b, 0) near 625 MHz; 1.07 to 1.14 over the bands and corners
FIRST_SHARE = 0.65  # band 0's floor, share of its typical bottom

# DCO ALONE
# The bias block and the clock buffers are not drawn, so the bench that judges the drawn DCO on
# its own feeds ibn from a bench mirror and loads each phase with a clock buffer's first three
# stages. The mirror devices match the bias block's DCO output device (XMO3). Each reference
# makes the mirror deliver into the extracted DCO's ibn what the bias block's schematic delivers
# there (50.20, 40.00 and 62.85 uA), both taken from operating points of the two sources driving
# the extracted DCO with every code pin low. The reference is an ideal current into the bench's
# own diode rather than a kit resistor, so that it follows the bias block exactly at each corner
# instead of moving with the resistor's corner.
BENCH_MIRROR = "sky130_fd_pr__nfet_01v8 w=18 l=2 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74"
REFERENCE = {("typical", 27.0): (1.8, 50.495e-6, 50.20e-6),
             ("slow", 125.0): (1.71, 40.245e-6, 40.00e-6),
             ("fast", -40.0): (1.89, 63.04e-6, 62.85e-6)}  # vdd, reference and delivered current
IBN_TOLERANCE = 0.01  # delivered current against the table before the bench stops
BUFFER_INPUT = [
    ("XMp1", "n1", "in", "sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"),
    ("XMn1", "n1", "in", "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"),
    ("XMp2", "n2", "n1", "sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38"),
    ("XMn2", "n2", "n1", "sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98"),
    ("XMp3", "n3", "n2", "sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"),
    ("XMn3", "n3", "n2", "sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16"),
]  # the clock buffer's first three stages

# MODEL CURVE
# The model reads the curve in the bands that training can search and that reach the net-count
# sweep's window, so only those are swept, at fine 0 and 63, each segment sized from a full run
# of the centre code. Every band borrows the centre band's bow. The bands outside are scaled from
# the nearest swept band by the typical band ratios and listed as estimated.
CURVE_LIMITS = (0, 13)  # band_min and band_max at reset
CURVE_REACH = (0.7 * F_NOMINAL, 1.3 * F_NOMINAL)
CURVE_BOTTOM = [397.1e6, 422.4e6, 448.5e6, 476.4e6, 502.1e6, 532.3e6, 562.0e6, 595.1e6, 624.8e6, 661.2e6,
                696.7e6, 736.8e6, 774.1e6, 818.5e6, 861.6e6, 911.6e6]  # typical f(b, 0)
CURVE_BOW = 1.055  # typical f(7, 32) / f(7, 0)
CURVE_MARGIN = 0.93  # fine 0 sweep floors against the predicted bottoms
CURVE_HIGH = 1.04  # fine 63 floors over the measured bottoms, whose tops ran 1.07 to 1.14 above them
CURVE_FLOOR = 0.7  # the centre code's lowest share of its typical frequency before it is run again
CURVE_GUARD = 1.05  # on the predicted range before a band is left out
CURVE_CYCLES = 2
CURVE_SPARE = 1.0
CURVE_CHECK = (7, 16)  # a code left out of the curve, run to record the interpolation error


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
        bits_of(band, BAND_BITS)
        bits_of(fine, 6)
        if prop_up not in (0, 1) or prop_dn not in (0, 1):
            raise DcoError(f"prop_up {prop_up!r} and prop_dn {prop_dn!r} must be 0 or 1")
        self.band, self.fine, self.prop_up, self.prop_dn = band, fine, prop_up, prop_dn

    def levels(self, vdd):
        bits = {f"band{k}": b for k, b in enumerate(bits_of(self.band, BAND_BITS))}
        bits.update({f"fine{k}": b for k, b in enumerate(bits_of(self.fine, 6))})
        bits.update(prop_up=self.prop_up, prop_dn=self.prop_dn)
        return {name: vdd * bit for name, bit in bits.items()}

    def key(self):
        return (self.band, self.fine, self.prop_up, self.prop_dn)

    def __eq__(self, other):
        return isinstance(other, Code) and self.key() == other.key()

    def __hash__(self):
        return hash(self.key())

    def __repr__(self):
        return f"Code(band={self.band}, fine={self.fine}, prop_up={self.prop_up}, prop_dn={self.prop_dn})"


# DECK

def has_bias_cell(netlist):
    text = Path(netlist).read_text(errors="replace")
    return re.search(r"^\s*\.subckt\s+bias\s", text, re.IGNORECASE | re.MULTILINE) is not None


def bias_lines(use_cell):
    if use_cell:
        # The other three outputs sink into the same diodes as their consumers in the lane.
        lines = ["Xbias ibn_ctle ibn_la ibn_dco ibn_scan vdd 0 bias"]
        lines += [f"XMload_{name} ibn_{name} ibn_{name} vdd vdd {device}"
                  for name, device in CONSUMER_DIODES.items()]
        return lines + ["XCload_scan ibn_scan vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15"]
    return ["Iref vdd nref 50u",
            f"XMref nref nref 0 0 {MIRROR}",
            f"XMsink ibn_dco nref 0 0 {MIRROR}"]


def lumped_load_lines():
    lines = []
    for k in range(8):
        lines += [f"Cw_ck{k} ck{k} 0 {WIRE * 1e15:g}f",
                  f"Cload{k} ck{k} 0 {PIN_LOAD[k] * 1e15:.4g}f"]
    return lines


def cell_load_lines(vdd):
    """The lane's clock loads as real cells, each ck_k reaching them through a 0 V sense source.

    No data runs, so the sampler inputs sit at a common mode near the CTLE's and the limiting
    amplifier's output is held low.
    """
    lines = [f"Vcm cm 0 {0.75 * vdd:.4f}", "Vlad lad_src 0 0", "Rlad lad_src lad 1k",
             f"Vrst rst_src 0 PWL(0 0 4n 0 4.1n {vdd})", "Rrst rst_src rst_n 1k"]
    for k in range(8):
        lines += [f"Cw_ck{k} ck{k} 0 {WIRE * 1e15:g}f", f"Vsense{k} ck{k} ckl{k} 0"]
    lines += ["Xs_d0 cm cm ckl0 d0 d0b vdd 0 sampler",
              "Xs_e90 cm cm ckl2 e90 e90b vdd 0 sampler",
              "Xs_d180 cm cm ckl4 d180 d180b vdd 0 sampler",
              "Xs_e270 cm cm ckl6 e270 e270b vdd 0 sampler",
              "Xdet0 ckl0 lad q0 vdd 0 det_flop",
              "Xdet45 ckl1 lad q45 vdd 0 det_flop",
              "Xdet90 ckl2 lad q90 vdd 0 det_flop",
              "Xdet135 ckl3 lad q135 vdd 0 det_flop",
              "Xenc q0 q45 q90 q135 ckl0 ckl4 s0r s1r s0f s1f vdd 0 state_encoder",
              "Xpm_scan ckl0 ckl1 ckl2 ckl3 ckl4 ckl5 ckl6 ckl7 0 0 0 ck_scan vdd 0 phase_mux",
              "Xpm_cap ckl0 ckl1 ckl2 ckl3 ckl4 ckl5 ckl6 ckl7 0 0 0 ck_scap vdd 0 phase_mux",
              "Xdiv ckl2 rst_n ck_div4 ck_div8 vdd 0 divider"]
    demuxes = [("d0", "ckl4"), ("d180", "ckl0"), ("e270", "ckl4"), ("e90", "ckl0"),
               ("s0r", "ckl4"), ("s1r", "ckl4"), ("s0f", "ckl0"), ("s1f", "ckl0")]
    for stream, clock in demuxes:
        outputs = " ".join(f"{stream}_w{k}" for k in range(4))
        lines.append(f"Xdm_{stream} {stream} {clock} ck_div4 {outputs} vdd 0 demux")
        lines += [f"Cload_{stream}_w{k} {stream}_w{k} 0 10f" for k in range(4)]
    wires = ["d0", "e90", "d180", "e270", "q0", "q45", "q90", "q135", "s0r", "s1r", "s0f", "s1f"]
    lines += [f"Cw_{net} {net} 0 10f" for net in wires]
    lines += ["Cw_ck_scan ck_scan 0 20f", "Cw_ck_scap ck_scap 0 20f", "Cw_ck_div4 ck_div4 0 100f",
              "Cload_ck_div8 ck_div8 0 10f"]
    return lines


def deck_head(title, header, netlist, vdd):
    return [title,
            f".include {header}",
            f".include {netlist}",
            "",
            spice.OPTIONS,
            "",
            "* SUPPLY",
            f"Vdd vdd 0 {vdd}",
            "",
            "* BIAS"]


def code_lines(vdd):
    lines = ["", "* CODE"]
    for pin in Code(0, 0).levels(vdd):
        lines += [f"V{pin} {pin}_src 0 PWL(0 0)", f"R{pin} {pin}_src {pin} 1k"]
    return lines + [f"Venable enable_src 0 PWL(0 0 {ENABLE_AT:.4g} 0 {ENABLE_AT + 50e-12:.4g} {vdd})",
                    "Renable enable_src enable 1k"]


def dco_deck(header, netlist, vdd, name, use_bias_cell, loads="lumped"):
    """The bench circuit; every code pin is a PWL behind 1 kohm, set before each transient."""
    lines = deck_head(f"naklock dco, {name}", header, netlist, vdd)
    lines += bias_lines(use_bias_cell)
    lines += code_lines(vdd)
    lines += ["",
              "* DCO AND CLOCK BUFFERS",
              "Xdco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 prop_up prop_dn enable ibn_dco",
              "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 dco"]
    lines += [f"Xbuf{k} ph{k} ck{k} vdd 0 clock_buffer" for k in range(8)]
    lines += ["", "* CLOCK LOADS"]
    if loads == "lumped":
        lines += lumped_load_lines()
    elif loads == "cells":
        lines += cell_load_lines(vdd)
    else:
        raise DcoError(f"unknown clock loads {loads!r}")
    lines += [".end"]
    return "\n".join(lines) + "\n"


def code_commands(code, vdd):
    return [f"alter @v{pin}[pwl] = [ 0 {level:.4f} ]" for pin, level in code.levels(vdd).items()]


def open_session(run_dir, header, netlist, vdd, name, loads="lumped", command=("ngspice", "-p")):
    deck = dco_deck(header, netlist, vdd, name, has_bias_cell(netlist), loads)
    try:
        session = spice.Session(run_dir, deck, name, command=command)
    except spice.SpiceError as error:
        raise DcoError(str(error)) from error
    session.vdd = vdd
    return session


def clock_probe(session):
    """The node a session's frequency is read on: ck0, or ph0 where the deck holds no buffer."""
    return getattr(session, "probe", "v(ck0)")


def reference_current(corner, temp, vdd):
    """The bench mirror's reference and the current it must deliver (A) at a corner of the DCO-alone bench."""
    try:
        key = (corner, float(temp))
    except (TypeError, ValueError):
        raise DcoError(f"temperature {temp!r} is not a number") from None
    if key not in REFERENCE:
        raise DcoError(f"no bias reference for corner {corner} at {temp} C; "
                       f"the table holds {sorted(REFERENCE)}")
    table_vdd, reference, delivered = REFERENCE[key]
    if abs(vdd - table_vdd) > 1e-6:
        raise DcoError(f"corner {corner} runs at {vdd} V, its bias reference was taken at {table_vdd} V")
    return reference, delivered


def buffer_input_lines(k):
    """Phase k's load: the clock buffer's first stages as kit devices, the last on its wire estimate."""
    nodes = {"in": f"ph{k}", "n1": f"b{k}_n1", "n2": f"b{k}_n2", "n3": f"b{k}_n3"}
    lines = []
    for name, drain, gate, device in BUFFER_INPUT:
        rail = "vdd" if "pfet" in device else "0"
        lines.append(f"{name}_{k} {nodes[drain]} {nodes[gate]} {rail} {rail} {device}")
    return lines + [f"Cw_b{k}_n3 {nodes['n3']} 0 2f"]


def alone_deck(header, netlist, vdd, name, reference):
    """The drawn DCO alone, fed by a bench mirror and loaded by the clock buffers' inputs."""
    lines = deck_head(f"naklock dco alone, {name}", header, netlist, vdd)
    lines += [f"Iref vdd nref {reference * 1e6:.4f}u",
              f"XMref nref nref 0 0 {BENCH_MIRROR}",
              f"XMsink ibn_sink nref 0 0 {BENCH_MIRROR}",
              "XCref nref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
              "Vibn ibn_dco ibn_sink 0"]
    lines += code_lines(vdd)
    lines += ["",
              "* DCO",
              "Xdco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 prop_up prop_dn enable ibn_dco",
              "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 dco",
              "",
              "* CLOCK BUFFER INPUTS"]
    for k in range(8):
        lines += buffer_input_lines(k)
    return "\n".join(lines + [".end"]) + "\n"


def open_alone_session(env, name="dco_alone", command=("ngspice", "-p")):
    reference, delivered = reference_current(env["corner"], env["temp"], env["vdd"])
    deck = alone_deck(env["header"], env["netlist"], env["vdd"], name, reference)
    try:
        session = spice.Session(env["dir"], deck, name, command=command)
    except spice.SpiceError as error:
        raise DcoError(str(error)) from error
    session.vdd = env["vdd"]
    session.probe = "v(ph0)"
    session.reference, session.delivered = reference, delivered
    return session


def run_code(session, code, t_stop, probes=None):
    """One transient of a code from power-up; returns (t, waves)."""
    probes = (clock_probe(session),) if probes is None else probes
    try:
        session.send(code_commands(code, session.vdd))
        return session.transient(t_stop, probes, step=STEP)
    except spice.SpiceError as error:
        raise DcoError(f"{code}: {error}") from error


def session_cpu(session):
    """CPU seconds that the session's ngspice has used so far, or None where /proc is missing."""
    try:
        fields = Path(f"/proc/{session.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError, AttributeError):
        return None


# FREQUENCY AND JITTER

def rising_edges(t, v, vdd, t_from):
    rise = measure.edges(t, v, vdd / 2)
    return rise[rise >= t_from]


def frequency(t, v, vdd, t_from=None, cycles=None):
    """Mean frequency from the rising mid-rail crossings at or after t_from."""
    t_from = ENABLE_AT + SETTLE if t_from is None else t_from
    cycles = CYCLES if cycles is None else cycles
    rise = rising_edges(t, v, vdd, t_from)
    if len(rise) < cycles + 1:
        raise TooFewEdges(f"{len(rise)} rising edges after {t_from:.3g} s, need {cycles + 1}")
    return float((len(rise) - 1) / (rise[-1] - rise[0]))


def jitter(rises):
    """Period jitter and cycle-to-cycle jitter (rms, s) of a list of edge times."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or len(rises) < 4 or not np.all(np.isfinite(rises)):
        raise DcoError(f"jitter needs at least four finite edge times, got {len(rises)}")
    periods = np.diff(rises)
    if (periods <= 0).any():
        raise DcoError("edge times do not increase")
    return float(np.std(periods)), float(np.sqrt(np.mean(np.diff(periods) ** 2) / 2))


def window_periods(rises, window, t_from):
    """Mean period in each whole window of the given length from t_from."""
    rises = np.asarray(rises, dtype=float)
    if window <= 0 or len(rises) < 2 or (np.diff(rises) <= 0).any():
        raise DcoError("window periods need a positive window and rising edge times")
    means = []
    start = t_from
    while start + window <= rises[-1]:
        inside = rises[(rises >= start) & (rises < start + window)]
        if len(inside) < 3:
            raise DcoError(f"fewer than three edges in the window from {start:.4g} s")
        means.append((inside[-1] - inside[0]) / (len(inside) - 1))
        start += window
    if len(means) < 2:
        raise DcoError("fewer than two whole windows")
    return np.array(means)


def run_stop(f_floor, cycles=CYCLES, settle=SETTLE):
    return ENABLE_AT + settle + (cycles + 1.5) / f_floor


def measure_code(session, code, floor, cycles=CYCLES, settle=SETTLE):
    """Frequency of one code (Hz), from a transient long enough for floor (Hz).

    A code that runs slower than its floor is run again, long enough for F_FLOOR.
    """
    for f_floor in (max(floor, F_FLOOR), F_FLOOR):
        t_stop = run_stop(f_floor, cycles, settle)
        t, waves = run_code(session, code, t_stop)
        try:
            return frequency(t, waves[clock_probe(session)], session.vdd, t_from=ENABLE_AT + settle,
                             cycles=cycles)
        except TooFewEdges:
            if f_floor <= F_FLOOR:
                break
    raise TooFewEdges(f"{code}: fewer than {cycles + 1} rising edges of ck0 within "
                      f"{run_stop(F_FLOOR, cycles, settle) * 1e9:.1f} ns")


def short_measure(session, code, floor):
    return measure_code(session, code, floor, cycles=SHORT_CYCLES, settle=SHORT_SETTLE)


def band_points(bit, schedule, vdd):
    """PWL points of one band bit for schedule [(t, band), ...], each change BAND_EDGE long."""
    points = [(0.0, vdd * ((schedule[0][1] >> bit) & 1))]
    for t, band in schedule[1:]:
        level = vdd * ((band >> bit) & 1)
        if level != points[-1][1]:
            points += [(t, points[-1][1]), (t + BAND_EDGE, level)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def sweep_schedule(bands, floors, skip=SWEEP_SKIP, cycles=SWEEP_CYCLES, settle=SHORT_SETTLE, spare=1.5):
    """Switch times and stop time of a sweep, each band long enough at its floor (Hz)."""
    if not bands or len(bands) != len(floors) or min(floors) <= 0:
        raise DcoError("a sweep needs one positive floor for every band")
    times = [0.0]
    t = ENABLE_AT + settle + (cycles + spare) / floors[0]
    for floor in floors[1:]:
        times.append(t)
        t += (skip + cycles + spare) / floor
    return times, t


def segment_frequencies(rises, times, t_stop, skip=SWEEP_SKIP, cycles=SWEEP_CYCLES,
                        first_from=ENABLE_AT + SHORT_SETTLE):
    """Mean frequency in each segment of a sweep, or None where a segment holds too few edges.

    The first segment is taken from first_from; every later one drops its first skip rising
    edges, which still carry the band step.
    """
    rises = np.asarray(rises, dtype=float)
    if len(rises) and (np.diff(rises) <= 0).any():
        raise DcoError("edge times do not increase")
    bounds = list(times[1:]) + [t_stop]
    if any(b <= a for a, b in zip([first_from] + bounds[:-1], bounds)):
        raise DcoError("segment times must increase")
    result = []
    for index, stop in enumerate(bounds):
        if index == 0:
            inside = rises[(rises >= first_from) & (rises < stop)]
        else:
            inside = rises[(rises > times[index]) & (rises < stop)][skip:]
        if len(inside) < cycles + 1:
            result.append(None)
        else:
            result.append(float((len(inside) - 1) / (inside[-1] - inside[0])))
    return result


def sweep(session, bands, fine, floors, cycles=SWEEP_CYCLES, spare=1.5, settle=SHORT_SETTLE):
    """f(band, fine) for the listed bands from one transient; a band that fell short is None."""
    vdd = session.vdd
    times, t_stop = sweep_schedule(bands, floors, cycles=cycles, settle=settle, spare=spare)
    schedule = list(zip(times, bands))
    commands = code_commands(Code(bands[0], fine), vdd)
    commands = [line for line in commands if not line.startswith("alter @vband")]
    commands += [f"alter @vband{bit}[pwl] = [ {band_points(bit, schedule, vdd)} ]" for bit in range(BAND_BITS)]
    try:
        session.send(commands)
        t, waves = session.transient(t_stop, [clock_probe(session)], step=STEP)
    except spice.SpiceError as error:
        raise DcoError(f"sweep at fine {fine}: {error}") from error
    rises = measure.edges(t, waves[clock_probe(session)], vdd / 2)
    return dict(zip(bands, segment_frequencies(rises, times, t_stop, cycles=cycles,
                                               first_from=ENABLE_AT + settle)))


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

    # The short-settle ends can be a code off, so one accurate run corrects the estimate first.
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
    with open_session(run_dir, header, netlist, vdd, "find_code") as session:
        def measure_fine(band, fine, floor, rough):
            if rough:
                return short_measure(session, Code(band, fine), floor)
            return measure_code(session, Code(band, fine), floor)

        band, fine, frequencies = search_code(target_hz, measure_fine)
    return {"band": band, "fine": fine, "frequency": frequencies[fine], "frequencies": frequencies}


# RANGE

def band_ends(session, bands=None, first=None, cycles=SWEEP_CYCLES):
    """f(b, 0) and f(b, 63) of every band (or of the listed ones), and the bands that fell short.

    Band 0 at fine 0 runs alone first (unless first gives it), and its ratio to the typical band
    bottoms sizes the sweep of the other bottoms. The top of a band is never slower than its
    bottom, so the bottoms size the sweep of the tops. A band that falls short of its floor in a
    sweep is run again on its own from enable.
    """
    ends = {}
    stopped = []
    low = {}
    if first is not None:
        low[0] = first
        scale = SWEEP_MARGIN * first / BAND_BOTTOM[0]
    else:
        try:
            low[0] = short_measure(session, Code(0, 0), FIRST_FLOOR * BAND_BOTTOM[0])
            scale = SWEEP_MARGIN * low[0] / BAND_BOTTOM[0]
        except TooFewEdges as error:
            stopped.append((0, str(error)))
            scale = FIRST_FLOOR
    others = [b for b in (range(1, BANDS) if bands is None else sorted(bands)) if b != 0]
    if others:
        low.update(sweep(session, others, 0, [scale * BAND_BOTTOM[b] for b in others], cycles))
    for b in others:
        if low[b] is None:
            try:
                low[b] = short_measure(session, Code(b, 0), FIRST_FLOOR * BAND_BOTTOM[b])
            except TooFewEdges as error:
                stopped.append((b, str(error)))
    running = [b for b in range(BANDS) if low.get(b) is not None and (bands is None or b in bands)]
    if not running:
        return ends, stopped
    high = sweep(session, running, FINE_MAX, [FINE_SPAN * low[b] for b in running], cycles)
    for b in running:
        if high[b] is None:
            try:
                high[b] = short_measure(session, Code(b, FINE_MAX), FINE_SPAN * low[b])
            except TooFewEdges as error:
                stopped.append((b, str(error)))
                continue
        ends[b] = (low[b], high[b])
    return ends, sorted(stopped)


def check_pairs(ends):
    for b, pair in ends.items():
        if not 0 <= b < BANDS:
            raise DcoError(f"no band {b}")
        if len(pair) != 2 or not all(np.isfinite(value) and value > 0 for value in pair):
            raise DcoError(f"band {b}: ends {pair!r} are not two positive frequencies")


def predicted_window(first, low=F_LOW, high=F_HIGH):
    """The bands lo..hi that bound [low, high] and the bottoms predicted from band 0's (Hz).

    Band lo's top is predicted under low and band hi's bottom over high, unless lo is band 0 or
    hi band 15.
    """
    if not (np.isfinite(first) and first > 0):
        raise DcoError(f"band 0 at fine 0 ran at {first!r} Hz")
    predicted = [first * f / CURVE_BOTTOM[0] for f in CURVE_BOTTOM]
    reach = [b for b in range(1, BANDS) if predicted[b] * RANGE_SPAN >= low]
    lo = max(0, min(reach, default=BANDS - 1) - 1)
    above = [b for b in range(lo, BANDS) if predicted[b] > high]
    return lo, min(above, default=BANDS - 1), predicted


def swept_range(session, bands, fine, floors, stopped):
    """A range sweep at fine, running alone every band that fell short; a band that stops is left out."""
    if not bands:
        return {}
    result = sweep(session, bands, fine, floors, cycles=RANGE_CYCLES, spare=RANGE_SPARE, settle=RANGE_SETTLE)
    for b, floor in zip(bands, floors):
        if result[b] is None:
            try:
                result[b] = short_measure(session, Code(b, fine), floor)
            except TooFewEdges as error:
                stopped.append((b, str(error)))
    return {b: f for b, f in result.items() if f is not None}


def missing_codes(lows, highs, lo, hi, low=F_LOW, high=F_HIGH, ceiling=F_CEILING):
    """The window lo..hi widened where the measured ends show it too narrow, and the bottoms and tops it lacks.

    The window needs the tops of lo..hi - 1 and the bottoms of lo + 1..hi, with lo's top under
    low (or lo at band 0) and hi's bottom over high (or hi at band 15). Where band 15's top
    passes ceiling, every top from hi up is needed too.
    """
    if lo > 0 and lo in highs and highs[lo] >= low:
        lo -= 1
    if hi < BANDS - 1 and hi in lows and lows[hi] <= high:
        hi += 1
    bottoms = [b for b in range(lo + 1, hi + 1) if b not in lows]
    tops = [b for b in range(lo, hi) if b not in highs]
    if highs.get(BANDS - 1, 0.0) >= ceiling:
        tops += [b for b in range(hi, BANDS) if b not in highs]
    elif BANDS - 1 not in highs and BANDS - 1 not in tops:
        tops.append(BANDS - 1)
    return lo, hi, bottoms, tops


def window_ends(session, low=F_LOW, high=F_HIGH, ceiling=F_CEILING):
    """Bottoms and tops (Hz, by band) that the range figures read, and the codes that stopped.

    Band 0 at fine 0 runs first and places the window. Its bottoms and tops are swept, with the
    top of band 15, and the window is widened by a band and swept again wherever the measured ends
    show it too narrow. Where band 0 or a band of the window stops, every band is run.
    """
    stopped = []
    try:
        first = measure_code(session, Code(0, 0), FIRST_SHARE * CURVE_BOTTOM[0], cycles=RANGE_CYCLES,
                             settle=RANGE_SETTLE)
    except TooFewEdges as error:
        return every_band(session, [(0, str(error))])
    lo, hi, predicted = predicted_window(first, low, high)
    if predicted[BANDS - 1] * RANGE_SPAN >= ceiling:
        ceiling = 0.0  # every top above the window is wanted from the first sweep
    lows, highs = {0: first}, {}
    for _ in range(BANDS):
        lo, hi, bottoms, tops = missing_codes(lows, highs, lo, hi, low, high, ceiling)
        if not bottoms and not tops:
            return lows, highs, stopped
        lows.update(swept_range(session, bottoms, 0, [RANGE_MARGIN * predicted[b] for b in bottoms], stopped))
        floors = [RANGE_TOP * lows.get(b, RANGE_MARGIN * predicted[b]) for b in tops]
        highs.update(swept_range(session, tops, FINE_MAX, floors, stopped))
        if stopped:
            return every_band(session, stopped)
    raise DcoError("the range window did not settle")


def every_band(session, stopped):
    ends, more = band_ends(session, cycles=RANGE_CYCLES)
    lows = {b: pair[0] for b, pair in ends.items()}
    highs = {b: pair[1] for b, pair in ends.items()}
    return lows, highs, sorted(set(stopped) | set(more))


def check_values(values, name):
    for b, f in values.items():
        if not 0 <= b < BANDS:
            raise DcoError(f"no band {b}")
        if not (isinstance(f, (int, float, np.floating)) and np.isfinite(f) and f > 0):
            raise DcoError(f"band {b}: {name} {f!r} is not a positive frequency")


def bounds(lows, highs, b, top):
    """Least and greatest value that band b's top (or bottom) can take, from the measured ones.

    Bottoms and tops each rise with the band, and a band's top lies above its bottom.
    """
    values = highs if top else lows
    if b in values:
        return values[b], values[b]
    below = [values[c] for c in values if c < b]
    above = [values[c] for c in values if c > b]
    if top and b in lows:
        below.append(lows[b])
    if not top and b in highs:
        above.append(highs[b])
    return max(below, default=0.0), min(above, default=np.inf)


def window_overlap_pct(lows, highs, low=F_LOW, high=F_HIGH, nominal=F_NOMINAL):
    """Least overlap of adjacent bands whose joint range reaches into [low, high], as % of nominal.

    A pair that may or may not reach the window, going by the measured values, is an error.
    """
    check_values(lows, "bottom")
    check_values(highs, "top")
    overlaps = []
    for b in range(BANDS - 1):
        bottom = bounds(lows, highs, b, top=False)
        top = bounds(lows, highs, b + 1, top=True)
        if bottom[0] > high or top[1] < low:
            continue
        if bottom[1] > high or top[0] < low:
            raise DcoError(f"bands {b} and {b + 1} may or may not reach {low / 1e6:g}..{high / 1e6:g} MHz")
        if b not in highs or b + 1 not in lows:
            raise DcoError(f"bands {b} and {b + 1} reach {low / 1e6:g}..{high / 1e6:g} MHz, "
                           f"but the top of {b} or the bottom of {b + 1} was not measured")
        overlaps.append((highs[b] - lows[b + 1]) / nominal * 100)
    if not overlaps:
        raise DcoError(f"no adjacent band pair reaches into {low / 1e6:g}..{high / 1e6:g} MHz")
    return min(overlaps)


def highest_band(lows, highs, top, inside):
    """The highest band whose bottom (or top) passes inside, or None; an undecided band is an error."""
    for b in range(BANDS - 1, -1, -1):
        least, most = bounds(lows, highs, b, top)
        if inside(most):
            return b
        if inside(least):
            raise DcoError(f"band {b} was not measured where it decides")
    return None


# MODEL CURVE

def power_fit(fines, logs):
    """(b, c) of log f = log a + c log(b + fine) through the first, middle and last points, or None.

    f grows as a power of the control current, which is an offset plus the fine DAC's share.
    A curve that is not bowed that way has no such fit.
    """
    x0, x1, x2 = fines[0], fines[len(fines) // 2], fines[-1]
    y0, y1, y2 = logs[0], logs[len(fines) // 2], logs[-1]
    ratio = (y1 - y0) / (y2 - y0)
    if not (x1 - x0) / (x2 - x0) < ratio < 1:
        return None

    def gap(log_b):
        b = np.exp(log_b)
        return np.log((b + x1) / (b + x0)) / np.log((b + x2) / (b + x0)) - ratio

    low, high = np.log(1e-3 + max(0.0, -x0)), np.log(1e7)
    if gap(low) * gap(high) > 0:
        return None
    b = float(np.exp(brentq(gap, low, high, xtol=1e-12)))
    c = (y2 - y0) / np.log((b + x2) / (b + x0))
    return b, c


def log_curve(fines, logs, codes):
    """log f on every code: a power law through the points plus a monotonic cubic of what is left.

    The power law follows the fine DAC's bow, which a monotonic cubic through three points alone
    misses by a few hundred ppm. Where no power law fits, or the sum does not rise, the monotonic
    cubic is used alone.
    """
    grid = np.arange(codes, dtype=float)
    plain = PchipInterpolator(fines, logs)(grid)
    fit = power_fit(fines, logs) if len(fines) >= 3 else None
    if fit is None:
        return plain
    b, c = fit

    def bow(x):
        return logs[0] + c * np.log((b + x) / (b + fines[0]))

    rest = PchipInterpolator(fines, logs - bow(fines))
    both = bow(grid) + rest(grid)
    return both if (np.diff(both) > 0).all() else plain


def fill_curve(measured, bands=BANDS, codes=FINE_CODES, bottoms=None):
    """f(band, fine) on every code from measured {(band, fine): Hz}.

    Within a band, log f is interpolated through the measured codes (see log_curve). Every band
    needs at least its two end codes, and its measured values must rise with fine. A band run at
    its ends only takes the bow, as a share of its end-to-end rise in log f, of the nearest band
    that has more codes. Where bottoms (Hz, one a band) are given, a band with no measured code
    is the nearest measured band scaled by their ratio.
    """
    present = sorted({band for band, _ in measured})
    if bottoms is not None and present:
        if len(bottoms) != bands or (np.diff(bottoms) <= 0).any():
            raise DcoError(f"the band bottoms must be {bands} rising values")
    else:
        present = list(range(bands))
    logs = {}
    for band in present:
        points = sorted((fine, f) for (b, fine), f in measured.items() if b == band)
        fines = [fine for fine, _ in points]
        if not 0 <= band < bands or not points or fines[0] != 0 or fines[-1] != codes - 1:
            raise DcoError(f"band {band}: the curve needs fine 0 and {codes - 1}, has {fines}")
        values = np.array([f for _, f in points], dtype=float)
        if not np.all(np.isfinite(values)) or (values <= 0).any():
            raise DcoError(f"band {band}: frequencies must be finite and positive")
        if (np.diff(values) <= 0).any():
            raise DcoError(f"band {band}: frequency does not rise with fine code at {fines}")
        logs[band] = (np.array(fines, dtype=float), np.log(values))

    bowed = [band for band in present if len(logs[band][0]) > 2]
    curve = np.zeros((bands, codes))
    for band in present:
        fines, values = logs[band]
        if len(fines) > 2 or not bowed:
            curve[band] = np.exp(log_curve(fines, values, codes))
            continue
        donor = min(bowed, key=lambda b: (abs(b - band), b))
        shape = log_curve(*logs[donor], codes)
        share = (shape - shape[0]) / (shape[-1] - shape[0])
        curve[band] = np.exp(values[0] + share * (values[-1] - values[0]))
    for (band, fine), f in measured.items():
        curve[band, fine] = f
    for band in sorted(set(range(bands)) - set(present)):
        nearest = min(present, key=lambda b: (abs(b - band), b))
        curve[band] = curve[nearest] * bottoms[band] / bottoms[nearest]
    return curve


def own_session(env, name):
    """A DCO session in a run folder of its own under env's, so that sessions can run side by side."""
    folder = Path(env["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    return open_session(folder, env["header"], env["netlist"], env["vdd"], name)


def side_by_side(jobs):
    """The results of the callables in jobs, each run in a thread of its own, in their order.

    Each job drives its own ngspice process, so the threads only wait on pipes. The first error
    of a job is raised once every job has ended.
    """
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def predicted_bottoms(centre):
    """f(b, 0) of every band from f at the centre code, by the typical ratios."""
    return [centre / CURVE_BOW * bottom / CURVE_BOTTOM[CENTRE[0]] for bottom in CURVE_BOTTOM]


def curve_bands(bottoms, band=CENTRE[0], limits=CURVE_LIMITS, guard=1.0, reach=CURVE_REACH, whole=True):
    """Bands within limits whose fine range may reach the frequencies reach, and band, as one run
    of bands, or with whole false as they come.

    A band's top lies at most TOP_SPAN_MAX above its bottom, and guard widens both ends.
    """
    reached = [b for b in range(limits[0], limits[1] + 1)
               if bottoms[b] / guard <= reach[1] and bottoms[b] * TOP_SPAN_MAX * guard >= reach[0]]
    inner = sorted(set(reached) | {band})
    return list(range(inner[0], inner[-1] + 1)) if whole else inner


def cpu_job(env, name, work):
    """A job that runs work(session) in a session of its own and returns (result, CPU seconds or None)."""
    def job():
        with own_session(env, name) as session:
            result = work(session)
            return result, session_cpu(session)
    return job


def cpu_sum(values):
    return None if any(value is None for value in values) else sum(values)


def swept(session, bands, fine, floors):
    """A sweep of bands at fine, running again alone any band that fell short of its floor."""
    result = sweep(session, bands, fine, floors, cycles=CURVE_CYCLES, spare=CURVE_SPARE)
    for b, floor in zip(bands, floors):
        if result[b] is None:
            try:
                result[b] = short_measure(session, Code(b, fine), floor)
            except TooFewEdges as error:
                raise DcoError(f"band {b} did not oscillate at fine {fine}, so the curve is "
                               f"incomplete: {error}") from error
    return result


def band_sweeps(bottoms, reach=CURVE_REACH, whole=True):
    """f(b, 0) and f(b, 63) of the bands the model reaches, in one session.

    The fine 0 sweep runs over the bands that the predicted bottoms allow, and the fine 63 sweep
    only over those whose measured bottom still reaches, each floor from that bottom.
    """
    def work(session):
        first = curve_bands(bottoms, guard=CURVE_GUARD, reach=reach, whole=whole)
        lows = swept(session, first, 0, [CURVE_MARGIN * bottoms[b] for b in first])
        kept = curve_bands([lows.get(b, 0.0) for b in range(BANDS)], limits=(first[0], first[-1]), reach=reach,
                           whole=whole)
        highs = swept(session, kept, FINE_MAX, [CURVE_HIGH * lows[b] for b in kept])
        return {b: (lows[b], highs[b]) for b in kept}
    return work


def prop_runs(floor):
    """Short runs of the centre code with the proportional path off, up and down, of equal length."""
    band, fine = CENTRE

    def work(session):
        return [short_measure(session, code, floor) for code in
                (Code(band, fine), Code(band, fine, prop_up=1), Code(band, fine, prop_dn=1))]
    return work


def curve(env, check=None, name="curve", reach=CURVE_REACH, whole=True):
    """The DCO's f(band, fine) at env's corner on the lane's loading, for the model.

    The centre code runs first with the full settle, and its ratio to the typical curve sizes
    the band sweeps. Beside them, the centre code and the proportional steps run as three short
    runs of the same length, so that their settling bias cancels in the steps. The sweeps are
    scaled by the full run against the short one. A check code, when given, is run in full and
    compared with the filled curve. reach and whole choose the swept bands (see curve_bands).
    """
    band, fine = CENTRE
    try:
        full, cpu = cpu_job(env, f"{name}_full", lambda session: measure_code(
            session, Code(band, fine), CURVE_FLOOR * CURVE_BOW * CURVE_BOTTOM[band]))()
    except TooFewEdges as error:
        raise DcoError(f"the centre code did not oscillate, so the curve is incomplete: {error}") from error
    (ends, sweep_cpu), ((centre, up, down), prop_cpu) = side_by_side([
        cpu_job(env, f"{name}_bands", band_sweeps(predicted_bottoms(full), reach, whole)),
        cpu_job(env, f"{name}_prop", prop_runs(ESTIMATE_MARGIN * full))])
    cpu = cpu_sum([cpu, sweep_cpu, prop_cpu])

    scale = full / centre
    measured = {}
    for b, (low, high) in ends.items():
        measured[(b, 0)], measured[(b, FINE_MAX)] = low * scale, high * scale
    measured[(band, fine)] = full
    f_hz = fill_curve(measured, bottoms=CURVE_BOTTOM)
    checked = None
    if check is not None:
        checked, check_cpu = cpu_job(env, f"{name}_check", lambda session: measure_code(
            session, Code(*check), ESTIMATE_MARGIN * f_hz[check]))()
        cpu = cpu_sum([cpu, check_cpu])
    lsb = (f_hz[band, fine + 1] - f_hz[band, fine - 1]) / 2
    result = {"f_hz": f_hz,
              "prop_up_frac": up / centre - 1,
              "prop_dn_frac": 1 - down / centre,
              "prop_up_lsb": (up / centre - 1) * f_hz[band, fine] / lsb,
              "prop_dn_lsb": (1 - down / centre) * f_hz[band, fine] / lsb,
              "measured": measured, "settle_scale": scale,
              "estimated_bands": [b for b in range(BANDS) if b not in ends],
              "cpu_s": cpu}
    if checked is not None:
        result["check"] = {"code": check, "measured_hz": checked, "curve_hz": float(f_hz[check]),
                           "error_ppm": (f_hz[check] / checked - 1) * 1e6}
    return result


def code_job(env, name, code, floor, short=False):
    def job():
        with own_session(env, name) as session:
            return (short_measure if short else measure_code)(session, code, floor)
    return job


def measure_codes(env, codes, name="codes"):
    """Frequencies (Hz) of [(band, fine, prop_up, prop_dn), ...], each with the full settle, side by side."""
    jobs = []
    for index, entry in enumerate(codes):
        code = Code(*entry)
        jobs.append(code_job(env, f"{name}_{index}", code, FIRST_FLOOR * BAND_BOTTOM[code.band]))
    return side_by_side(jobs)


# CLOCK PHASES

def phase_figures(t, waves, vdd, t_from=PHASE_FROM):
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
        rises.append(rising_edges(t, v, vdd, t_from))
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
    return spice.environment(DcoError)


def window_figures(lows, highs, low=F_LOW, high=F_HIGH, ceiling=F_CEILING):
    """Range figures from the measured bottoms and tops; a figure that cannot be decided is a note.

    band_low_reach is the highest band whose fine 0 runs at or below low, so a band_min up to it
    still reaches low. band_ceiling is the highest band whose fine 63 stays under ceiling, so a
    band_max up to it keeps the DCO there.
    """
    check_values(lows, "bottom")
    check_values(highs, "top")
    figures, notes = {}, []
    if 0 in lows:
        figures["fmin_mhz"] = lows[0] / 1e6
        figures["fmin_margin_mhz"] = (low - lows[0]) / 1e6
    if BANDS - 1 in highs:
        figures["fmax_mhz"] = highs[BANDS - 1] / 1e6
        figures["fmax_margin_mhz"] = (highs[BANDS - 1] - high) / 1e6
    try:
        figures["overlap_min_pct"] = window_overlap_pct(lows, highs, low, high)
    except DcoError as error:
        notes.append(f"overlap_min_pct not printed: {error}")
    for name, top, inside in (("band_low_reach", False, lambda f: f <= low),
                              ("band_ceiling", True, lambda f: f < ceiling)):
        try:
            band = highest_band(lows, highs, top, inside)
        except DcoError as error:
            notes.append(f"{name} not printed: {error}")
            continue
        if band is None:
            notes.append(f"{name} not printed: no band at fine {FINE_MAX if top else 0} "
                         f"{'stays under' if top else 'reaches'} {(ceiling if top else low) / 1e6:g} MHz")
        else:
            figures[name] = band
    for b in range(BANDS):
        if b in lows:
            figures[f"band{b}_low_mhz"] = lows[b] / 1e6
        if b in highs:
            figures[f"band{b}_high_mhz"] = highs[b] / 1e6
    return figures, notes


def reset_figures(measure, lows, highs, limits=CURVE_LIMITS):
    """Frequencies (MHz) at band_min's lowest code and band_max's highest code at reset.

    measure(code, floor) returns Hz, where floor is a lower bound on the frequency. band_min's
    lowest code is fine 0 with prop_dn, band_max's highest is fine 63 with prop_up.
    """
    band_min, band_max = limits
    if not 0 <= band_min <= band_max < BANDS:
        raise DcoError(f"band limits {limits!r} do not nest within 0 to {BANDS - 1}")
    low_floor = RANGE_MARGIN * lows.get(band_min, FIRST_FLOOR * BAND_BOTTOM[band_min])
    high_floor = RANGE_MARGIN * highs.get(band_max, FINE_SPAN * FIRST_FLOOR * BAND_BOTTOM[band_max])
    return {"band_min_low_mhz": measure(Code(band_min, 0, prop_dn=1), low_floor) / 1e6,
            "band_max_high_mhz": measure(Code(band_max, FINE_MAX, prop_up=1), high_floor) / 1e6}


def range_part(session):
    lows, highs, stopped = window_ends(session)
    figures, notes = window_figures(lows, highs)
    try:
        figures.update(reset_figures(lambda code, floor: short_measure(session, code, floor), lows, highs))
    except TooFewEdges as error:
        notes.append(f"band_min_low_mhz and band_max_high_mhz not printed: {error}")
    figures["range_codes"] = len(lows) + len(highs)
    figures["stopped_codes"] = len(stopped)
    notes += [f"did not oscillate: {text}" for _, text in stopped]
    return lows, highs, figures, notes


def centre_part(session, lows, highs):
    """Centre code, proportional steps and the fine carry in the band that holds 625 MHz nearest its middle.

    All four are short runs of equal length, so their settling bias cancels in the steps. The
    centre run also gives the phase figures, and its frequency reads about 500 ppm above that of
    a run with the full settle (641.64 against 641.33 MHz at typical).
    """
    vdd = session.vdd
    ends = {b: (lows[b], highs[b]) for b in lows if b in highs}
    if not ends:
        return {}, ["no band oscillated at both ends, so the centre-code figures are not printed"]
    band, fine = choose_band(ends, F_NOMINAL), CENTRE[1]
    low, high = ends[band]
    floor = ESTIMATE_MARGIN * (low + (high - low) * (fine - 1) / FINE_MAX)
    t, waves = run_code(session, Code(band, fine), run_stop(max(floor, F_FLOOR), SHORT_CYCLES, SHORT_SETTLE),
                        [f"v(ck{k})" for k in range(8)])
    centre = frequency(t, waves["v(ck0)"], vdd, t_from=ENABLE_AT + SHORT_SETTLE, cycles=SHORT_CYCLES)
    edge, spacing = phase_figures(t, waves, vdd)
    up, down, below = (short_measure(session, code, floor) for code in
                       (Code(band, fine, prop_up=1), Code(band, fine, prop_dn=1), Code(band, fine - 1)))
    return {"centre_band": band,
            "f_centre_mhz": centre / 1e6,
            "lsb_pct": (high - low) / FINE_MAX / centre * 100,
            "carry_step_pct": (centre - below) / centre * 100,
            "prop_up_pct": (up - centre) / centre * 100,
            "prop_dn_pct": (down - centre) / centre * 100,
            "prop_dn_step_pct": (centre - down) / centre * 100,
            "edge_ps": edge * 1e12,
            "spacing_error_ps": spacing * 1e12}, []


def printed_value(text, name):
    """The last value ngspice printed for name (\"name = value\") in text."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise DcoError(f"ngspice printed no value of {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise DcoError(f"ngspice printed {found[-1]!r} for {name}") from None
    if not np.isfinite(value):
        raise DcoError(f"ngspice printed {value} for {name}")
    return value


def alone_current(session):
    """The current the bench mirror delivers into the DCO's ibn at the operating point (A).

    A current off the table's by more than IBN_TOLERANCE stops the bench, since the table was
    taken on another DCO or kit.
    """
    try:
        session.send(["op", "print i(vibn)"])
    except spice.SpiceError as error:
        raise DcoError(f"operating point: {error}") from error
    current = printed_value(Path(session.log_path).read_text(errors="replace"), "i(vibn)")
    if abs(current / session.delivered - 1) > IBN_TOLERANCE:
        raise DcoError(f"the bench mirror delivers {current * 1e6:.2f} uA into ibn, the bias block "
                       f"{session.delivered * 1e6:.2f} uA; the reference table needs taking again")
    return current


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m naklock.dco")
    parser.add_argument("--alone", action="store_true",
                        help="the drawn DCO alone on a bench mirror and the buffers' inputs, range figures only")
    args = parser.parse_args(argv)
    env = environment()

    if args.alone:
        with open_alone_session(env) as session:
            current = alone_current(session)
            _, _, figures, notes = range_part(session)
            figures["ibn_ua"] = current * 1e6
            figures["reference_ua"] = session.reference * 1e6
    else:
        if not has_bias_cell(env["netlist"]):
            print("note: no bias cell in the netlist, ibn fed from a bench mirror", file=sys.stderr)
        with open_session(env["dir"], env["header"], env["netlist"], env["vdd"], "dco") as session:
            lows, highs, figures, notes = range_part(session)
            centre, centre_notes = centre_part(session, lows, highs)
            figures.update(centre)
            notes += centre_notes

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + time.process_time()
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for note in notes:
        print(f"note: {note}", file=sys.stderr)

if __name__ == "__main__":
    try:
        main()
    except (DcoError, spice.SpiceError, wave.MeasureError, measure.MeasureError, OSError) as error:
        print(f"dco bench: {error}", file=sys.stderr)
        sys.exit(1)
