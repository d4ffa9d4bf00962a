import argparse
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from naklock import driver, measure, prbs, spice, termination
from naklock.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "channel.spice"

UI = 800e-12
STEP = 20e-12               # pulse sample step, UI/40
DRIVER_VCM = 0.9
FIRST_BIT = 0.5e-9
PEAK_CODE = 0               # the lane's CTLE code
BIAS_LOAD = "sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16"  # a consumer's diode

# PULSE RUN
PULSE_BITS = 100
PULSE_UI = 24               # channel delay of about 5.3 UI and the CTLE's slow tail
PULSE_MAX_STEP = 20e-12     # no DCO in this deck, so the 7 ps cap of the DCO decks is not needed
LA_FROM_UI = 12             # skip the first bits when timing the limiting amplifier

# OFFSET SEARCH
# The offset bench's ramp (0.5 mV a clock cycle, up and down), cut to +-20 mV about each
# sampler's threshold from a coarse bisection, which halves the run. The ramp must span the
# hysteresis, which reaches 20 mV at fast.
COARSE_RANGE = 0.064
COARSE_RESOLUTION = 1e-3
RAMP_MV = 20.0
RAMP_START = 5e-9
RAMP_TIME = 128e-9
RAMP_TURN = 5e-9
CLOCK_PERIOD = 1.6e-9
CLOCK_FIRST = 0.4e-9
CLOCK_EDGE = 50e-12
SAMPLERS = ("d0", "e90", "d180", "e270", "scan")

# SAMPLING INSTANT
INSTANT_SWING = 0.4         # slicer eye at typical, V ppd
INSTANT_RAMP = 500e-12      # full-swing ramp, about 300 ps from 20 to 80 %, as the CTLE's edges
INSTANT_DATA = 4e-9
INSTANT_EDGES = 3           # clock edges a run, the last one read
INSTANT_WINDOW = 250e-12    # search range of the clock source each side of the data crossing
INSTANT_RESOLUTION = 1e-12
READ_AFTER = 650e-12        # decision read this long after the last clock edge


class BlockError(RuntimeError):
    pass


# PULSE FIT

@dataclass
class PulseFit:
    pulse: np.ndarray       # response to one +1 bit, index 0 at the driver's bit start
    step: float
    offset: float           # constant term of the fit
    residual_rms: float
    residual_max: float
    peak: float
    peak_time: float


def fit_pulse(t, v, bits, t_first, ui=UI, step=STEP, length_ui=PULSE_UI, t_to=None):
    """Least-squares pulse response of a waveform driven by +1/-1 bits.

    Bit k starts at t_first + k*ui, and the driver holds zero before the first bit and the
    last bit's level after the list. The fit is v(t) = offset + sum_k b_k p(t - t_first - k*ui)
    over [t_first, t_to), sampled every step (ui must be a whole number of steps).
    """
    t, v = measure._series(t, v)
    bits = measure._bits(bits, "bits")
    if not (ui > 0 and step > 0 and length_ui >= 1):
        raise MeasureError(f"ui {ui!r}, step {step!r} and length {length_ui!r} must be positive")
    phases = int(round(ui / step))
    if abs(phases * step - ui) > 1e-6 * ui:
        raise MeasureError(f"ui {ui:.6g} s is not a whole number of {step:.6g} s steps")
    if t_to is None:
        t_to = t_first + len(bits) * ui
    rows = int(np.floor((t_to - t_first) / ui + 1e-9))
    if t_first < t[0] or t_first + rows * ui > t[-1] + 1e-15:
        raise MeasureError(f"fit window [{t_first:.6g}, {t_first + rows * ui:.6g}] s is outside the "
                           f"waveform [{t[0]:.6g}, {t[-1]:.6g}] s")
    if rows < 3 * length_ui:
        raise MeasureError(f"{rows} bits of waveform for a pulse of {length_ui} UI, "
                           f"need at least {3 * length_ui}")
    if bits.min() == bits.max():
        raise MeasureError("bits never change, so the pulse cannot be told from the offset")

    # bit matrix: row m is the bit interval, column q the pulse tap
    signed = 2.0 * bits - 1.0
    lag = np.arange(rows)[:, None] - np.arange(length_ui)[None, :]
    index = np.clip(lag, 0, len(bits) - 1)
    matrix = np.where(lag >= 0, signed[index], 0.0)
    matrix = np.hstack([matrix, np.ones((rows, 1))])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the bit pattern does not determine every pulse tap")

    grid = t_first + np.arange(rows * phases) * step
    samples = np.interp(grid, t, v).reshape(rows, phases)
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    pulse = solution[:length_ui].reshape(-1)
    offset = float(solution[length_ui].mean())
    residual = samples - matrix @ solution
    peak_index = int(np.argmax(np.abs(pulse)))
    return PulseFit(pulse=pulse, step=step, offset=offset,
                    residual_rms=float(np.sqrt(np.mean(residual ** 2))),
                    residual_max=float(np.abs(residual).max()),
                    peak=float(pulse[peak_index]), peak_time=peak_index * step)


def convolve_bits(bits, pulse, step, ui=UI, count=None):
    """Waveform of +1/-1 bits through a pulse, on the pulse's own step, from the first bit."""
    bits = measure._bits(bits, "bits")
    phases = int(round(ui / step))
    samples = len(bits) * phases if count is None else count
    impulses = np.zeros(samples)
    starts = np.arange(len(bits)) * phases
    keep = starts < samples
    impulses[starts[keep]] = 2.0 * bits[keep] - 1.0
    return np.convolve(impulses, pulse)[:samples]


# CROSSINGS

def crossing_delays(t, slicer, output, level, t_from, inverting=False, quiet=2 * UI):
    """Delay from each zero crossing of slicer to the output's crossing of level that answers it.

    Pairing starts at the first slicer crossing after t_from that follows at least quiet of no
    crossing, so every earlier crossing has been answered by then. From there the k-th slicer
    crossing is paired with the k-th output crossing, and each pair must run the same way (a
    rising slicer input gives a rising output unless inverting). Only the last crossing may go
    unanswered, at the end of the run. Returns (rising, falling) arrays of delays, rising
    meaning the slicer input's direction.
    """
    t, slicer = measure._series(t, slicer, "slicer")
    t, output = measure._series(t, output, "output")
    events = sorted([(time, True) for time in measure.edges(t, slicer, 0.0)]
                    + [(time, False) for time in measure.edges(t, slicer, 0.0, rising=False)])
    start = next((index for index in range(1, len(events))
                  if events[index][0] >= t_from and events[index][0] - events[index - 1][0] >= quiet), None)
    if start is None or len(events) - start < 3:
        raise MeasureError(f"fewer than 3 slicer crossings after a quiet stretch of {quiet:.3g} s past "
                           f"{t_from:.6g} s")
    events = events[start:]
    answers = sorted([(time, True) for time in measure.edges(t, output, level)]
                     + [(time, False) for time in measure.edges(t, output, level, rising=False)])
    answers = [answer for answer in answers if answer[0] > events[0][0]]
    if not len(events) - 1 <= len(answers) <= len(events):
        raise MeasureError(f"{len(answers)} output crossings for {len(events)} slicer crossings")

    rising, falling = [], []
    for (time, direction), (answer, answer_rises) in zip(events, answers):
        if answer_rises != (direction != inverting):
            raise MeasureError(f"slicer crossing at {time:.6g} s is answered the wrong way at {answer:.6g} s")
        (rising if direction else falling).append(answer - time)
    if not rising or not falling:
        raise MeasureError("no crossing in one of the two directions")
    return np.array(rising), np.array(falling)


def correlated_delay(t, slicer, output, level, t_from, max_delay=2 * UI, step=1e-12, least=0.75):
    """Lag at which the output's logic level best agrees with the slicer input's sign.

    This stands in for crossing_delays where a small eye leaves crossings unanswered, so a
    closed eye still gives a delay. Returns (delay, agreement), agreement being the share of
    time the two agree at that lag; below least the output does not follow the input and the
    measurement fails.
    """
    t, slicer = measure._series(t, slicer, "slicer")
    t, output = measure._series(t, output, "output")
    if not (max_delay > 0 and step > 0) or t_from + max_delay >= t[-1]:
        raise MeasureError(f"no room for lags up to {max_delay:.3g} s after {t_from:.6g} s")
    grid = np.arange(t_from, t[-1] - max_delay, step)
    if len(grid) < 100:
        raise MeasureError("too short a waveform for the correlation")
    sign = np.interp(grid, t, slicer) > 0
    lags = np.arange(0.0, max_delay, step)
    agreement = np.array([np.mean(sign == (np.interp(grid + lag, t, output) > level)) for lag in lags])
    best = int(np.argmax(agreement))
    if agreement[best] < least:
        raise MeasureError(f"the output agrees with the slicer input {agreement[best]:.2f} of the time at best")

    # unequal rise and fall delays give a flat top between them, whose middle is their mean
    top = agreement >= agreement[best] - 2e-3
    first = last = best
    while first > 0 and top[first - 1]:
        first -= 1
    while last < len(lags) - 1 and top[last + 1]:
        last += 1
    return float(0.5 * (lags[first] + lags[last])), float(agreement[best])


# OFFSET

def ramp_offset(t, q, level, start=RAMP_START, span=RAMP_TIME, turn=RAMP_TURN, ramp_mv=RAMP_MV):
    """Input offset and hysteresis in mV from the time q spends high on an up and a down ramp.

    The differential input rises from -ramp_mv to +ramp_mv over [start, start + span], holds
    for turn and falls back over the same span. A resolve delay shifts both thresholds the same
    time in opposite directions, so their mean cancels it.
    """
    t, q = measure._series(t, q, "q")
    up_from, up_to = start, start + span
    down_from, down_to = up_to + turn, up_to + turn + span
    measure._window(t, up_from, down_to)
    high = (q > level).astype(float)
    high_up = measure._integral(t, high, up_from, up_to)
    high_down = measure._integral(t, high, down_from, down_to)
    if high_up <= 0 or high_up >= span or high_down <= 0 or high_down >= span:
        raise MeasureError(f"q never crosses on one ramp (high {high_up:.3g} s rising, "
                           f"{high_down:.3g} s falling of {span:.3g} s): offset beyond +-{ramp_mv} mV")
    threshold_up = -ramp_mv + 2 * ramp_mv * (span - high_up) / span
    threshold_down = ramp_mv - 2 * ramp_mv * high_down / span
    return 0.5 * (threshold_up + threshold_down), threshold_up - threshold_down


# BISECTION

def flip_points(decide, lows, highs, resolution):
    """Bisect several searches at once for the value where each decision changes.

    decide(xs) runs once for a list of positions and returns one (decision, measured) pair for
    each, where measured is the quantity that x only aims at (a clock position read back from
    the run). Every search must decide differently at its two ends. Returns, for each search,
    the mean of the measured values of the last bracketing pair and that bracket's width.
    """
    lows = [float(x) for x in lows]
    highs = [float(x) for x in highs]
    if not lows or len(lows) != len(highs) or not resolution > 0:
        raise MeasureError("give one low and one high for each search and a positive resolution")
    if any(not high > low for low, high in zip(lows, highs)):
        raise MeasureError(f"empty search range in {list(zip(lows, highs))}")
    low_results = _decide(decide, lows)
    high_results = _decide(decide, highs)
    for index, (low, high) in enumerate(zip(low_results, high_results)):
        if low[0] == high[0]:
            raise MeasureError(f"search {index}: the decision is {low[0]} at both ends of "
                               f"[{lows[index]:.4g}, {highs[index]:.4g}]")
    while max(high - low for low, high in zip(lows, highs)) > resolution:
        middles = [0.5 * (low + high) for low, high in zip(lows, highs)]
        for index, result in enumerate(_decide(decide, middles)):
            if result[0] == low_results[index][0]:
                lows[index], low_results[index] = middles[index], result
            else:
                highs[index], high_results[index] = middles[index], result
    return [(0.5 * (low[1] + high[1]), abs(high[1] - low[1]))
            for low, high in zip(low_results, high_results)]


def _decide(decide, positions):
    results = list(decide(list(positions)))
    if len(results) != len(positions):
        raise MeasureError(f"{len(results)} decisions for {len(positions)} positions")
    return [(bool(decision), float(measured)) for decision, measured in results]


# DECKS

def _subckt_ports(netlist, name):
    text = Path(netlist).read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{name}\s+((?:.*\n\+.*)*.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BlockError(f"{netlist}: no subcircuit {name}")
    return match.group(1).replace("\n+", " ").split()


def _termination(env):
    ports = _subckt_ports(env["netlist"], "termination")
    if ports != ["inp", "inn", "vcm", "trim0", "trim1", "trim2", "vdd", "vss"]:
        raise BlockError(f"termination ports {' '.join(ports)} are not the ones this deck wires")
    code, ohms = termination.choose_trim(env)
    lines = ["Xterm rxp rxn vcm trim0 trim1 trim2 vdd 0 termination"]
    for bit in range(3):
        lines.append(f"Vtrim{bit} trim{bit} 0 {env['vdd'] * ((code >> bit) & 1):.4f}")
    return lines, (code, ohms)


def _header(env, title):
    return [f"naklock blocks, {title}, corner {env['corner']}",
            f".include {env['header']}",
            f".include {env['netlist']}"]


def _pwl_points(text):
    return " ".join(line.strip().lstrip("+") for line in text.splitlines())


def front_end_deck(env, pwl, title):
    """Driver, channel, pads, termination and CTLE with the lane's loads on its outputs.

    The sampler clocks sit low (precharge), so their kickback is not in the run, and so do the
    data pins of the flops on the limiting amplifier's output.
    """
    terminator, trim = _termination(env)
    lines = _header(env, title) + [
        f".include {CHANNEL}",
        "",
        "* SUPPLY",
        f"Vdd vdd 0 {env['vdd']}",
        "",
        "* DRIVER",
        f"Vtxp txp_src 0 PWL({_pwl_points(pwl[0])})",
        "Rsrcp txp_src txp 50",
        f"Vtxn txn_src 0 PWL({_pwl_points(pwl[1])})",
        "Rsrcn txn_src txn 50",
        "Xchannel txp txn rxp rxn channel",
        "",
        "* FRONT END"]
    lines += terminator
    lines += ["Xbias ibn_ctle ibn_la ibn_dco ibn_scan vdd 0 bias",
              # stands for the DCO's mirror input, which the bias would otherwise pull to ground
              f"XMload_dco ibn_dco ibn_dco vdd vdd {BIAS_LOAD}",
              "Xctle rxp rxn eqp eqn " + " ".join(f"peak{k}" for k in range(3)) + " ibn_ctle vdd 0 ctle"]
    lines += [f"Vpeak{k} peak{k} 0 {env['vdd'] * ((PEAK_CODE >> k) & 1):.4f}" for k in range(3)]
    lines += ["Cw_eqp eqp 0 40f", "Cw_eqn eqn 0 40f", "", "* SAMPLERS"]
    for name in SAMPLERS:
        if name == "scan":
            lines.append("Xs_scan eqp eqn 0 0 0 0 0 0 0 0 q_scan qb_scan ibn_scan vdd 0 scan_sampler")
        else:
            lines.append(f"Xs_{name} eqp eqn 0 q_{name} qb_{name} vdd 0 sampler")
        lines += [f"Cw_q_{name} q_{name} 0 12f", f"Cw_qb_{name} qb_{name} 0 12f"]  # demux pin and wire
    lines += ["", "* LIMITING AMPLIFIER AND DETECTOR FLOPS",
              "Xla eqp eqn lad ibn_la vdd 0 limiting_amp",
              "Cw_lad lad 0 20f"]
    for tap in (0, 45, 90, 135):
        lines += [f"Xdet{tap} 0 lad q{tap} vdd 0 det_flop", f"Cw_q{tap} q{tap} 0 10f"]
    lines += ["", spice.OPTIONS, ".end"]
    return "\n".join(lines) + "\n", trim


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# PULSE RESPONSE

def pulse_response(env, figures=None):
    """(pulse_v, step_s, la_delay_s) at the slicer input from a PRBS7 run of the bench driver."""
    figures = {} if figures is None else figures
    began = _cpu()
    bits = prbs.prbs7(PULSE_BITS)
    pwl, _ = driver.driver_pwl(bits, FIRST_BIT, vcm=DRIVER_VCM)
    deck, trim = front_end_deck(env, pwl, "pulse response")
    t_stop = FIRST_BIT + len(bits) * UI
    probes = ["v(eqp)", "v(eqn)", "v(lad)"]
    try:
        with spice.Session(env["dir"], deck, "blocks_pulse") as session:
            t, waves = session.transient(t_stop, probes, max_step=PULSE_MAX_STEP)
    except spice.SpiceError as error:
        raise BlockError(f"pulse run: {error}") from error
    slicer = waves["v(eqp)"] - waves["v(eqn)"]

    fit = fit_pulse(t, slicer, bits, FIRST_BIT)
    la_from = FIRST_BIT + LA_FROM_UI * UI
    try:
        rising, falling = crossing_delays(t, slicer, waves["v(lad)"], env["vdd"] / 2, la_from)
        la_delay = 0.5 * (float(np.mean(rising)) + float(np.mean(falling)))
        figures.update(la_delay_rise_ps=float(np.mean(rising)) * 1e12,
                       la_delay_fall_ps=float(np.mean(falling)) * 1e12,
                       la_delay_spread_ps=float(np.ptp(np.concatenate([rising, falling]))) * 1e12)
    except MeasureError as error:
        # A nearly closed eye leaves slicer crossings that the limiting amplifier never answers.
        # The model still needs a delay, so it comes from the lag of best agreement.
        la_delay, agreement = correlated_delay(t, slicer, waves["v(lad)"], env["vdd"] / 2, la_from)
        print(f"note: limiting amplifier delay from correlation ({agreement:.2f} agreement), "
              f"because {error}", file=sys.stderr)
        figures.update(la_delay_correlated_ps=la_delay * 1e12, la_delay_agreement=agreement)

    figures.update(termination_trim=trim[0], termination_ohm=trim[1],
                   pulse_peak_mv=fit.peak * 1e3, pulse_peak_ps=fit.peak_time * 1e12,
                   pulse_offset_mv=fit.offset * 1e3, pulse_residual_rms_mv=fit.residual_rms * 1e3,
                   pulse_residual_max_mv=fit.residual_max * 1e3,
                   ctle_cm_v=float(0.5 * (waves["v(eqp)"][0] + waves["v(eqn)"][0])),
                   pulse_cpu_s=_cpu() - began)
    return fit.pulse, fit.step, la_delay



# SAMPLER OFFSETS

def _ramp_points(centre, sign):
    """PWL points of one side of a sampler's differential input: the fine ramp about centre."""
    low, high = centre - RAMP_MV / 1e3, centre + RAMP_MV / 1e3
    top = RAMP_START + RAMP_TIME
    points = [(0.0, low), (RAMP_START, low), (top, high), (top + RAMP_TURN, high),
              (top + RAMP_TURN + RAMP_TIME, low)]
    return " ".join(f"{t:.6e} {sign * v / 2:.7f}" for t, v in points)


def mismatch_header(env):
    """The corner's header with the kit's mismatch switched on.

    The kit draws every device's mismatch with AGAUSS when MC_MM_SWITCH is 1, once for each
    instance. The header's .option seed fixes ngspice's random generator, so a run repeated under
    the same ngspice start-up settings (signoff's) draws the same mismatch.
    """
    text = Path(env["header"]).read_text(errors="replace")
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$", re.IGNORECASE | re.MULTILINE)
    if len(switch.findall(text)) != 1:
        raise BlockError(f"{env['header']}: no single .param MC_MM_SWITCH line to switch mismatch on")
    if not re.search(r"^\.option\s+seed\s*=\s*\d+", text, re.IGNORECASE | re.MULTILINE):
        raise BlockError(f"{env['header']}: no .option seed line, so the mismatch would not repeat")
    path = Path(env["dir"]) / "blocks_mismatch_header.spice"
    path.write_text(switch.sub(".param MC_MM_SWITCH=1", text))
    return path


def common_mode_lines(loaded):
    """Termination, bias and CTLE that set the samplers' input common mode, the named bias
    outputs sunk into their consumers' diodes."""
    # the trim legs carry no DC current, so the code does not move the common mode
    lines = ["* CTLE FOR THE COMMON MODE",
             "Xterm rxp rxn vcm 0 0 0 vdd 0 termination",
             "Xbias ibn_ctle ibn_la ibn_dco ibn_scan vdd 0 bias"]
    lines += [f"XMload_{name} ibn_{name} ibn_{name} vdd vdd {BIAS_LOAD}" for name in loaded]
    return lines + ["Xctle rxp rxn eqp eqn 0 0 0 ibn_ctle vdd 0 ctle"]


def offset_deck(env, header):
    vdd = env["vdd"]
    lines = [f"naklock blocks, sampler offsets, corner {env['corner']}",
             f".include {header}",
             f".include {env['netlist']}",
             "",
             "* SUPPLY",
             f"Vdd vdd 0 {vdd}",
             ""] + common_mode_lines(("la", "dco")) + [
             "",
             "* CLOCK",
             f"Vck cksrc 0 pulse(0 {vdd} {CLOCK_FIRST:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
             f"{CLOCK_PERIOD / 2 - CLOCK_EDGE:.4e} {CLOCK_PERIOD:.4e})",
             "",
             "* SAMPLERS",
             "Vcm cm 0 1.2"]
    for name in SAMPLERS:
        lines += [f"Vinp_{name} sp_{name} cm PWL(0 0 1 0)",
                  f"Vinn_{name} sn_{name} cm PWL(0 0 1 0)",
                  f"XRinp_{name} sp_{name} inp_{name} sky130_fd_pr__res_generic_po w=1 l=14.5",
                  f"XRinn_{name} sn_{name} inn_{name} sky130_fd_pr__res_generic_po w=1 l=14.5",
                  f"Cw_inp_{name} inp_{name} 0 40f",
                  f"Cw_inn_{name} inn_{name} 0 40f",
                  f"Xcb_{name} cksrc ck_{name} vdd 0 clock_buffer",
                  f"Cw_ck_{name} ck_{name} 0 30f"]
        if name == "scan":
            lines.append("Xs_scan inp_scan inn_scan ck_scan 0 0 0 0 0 0 0 q_scan qb_scan ibn_scan vdd 0 "
                         "scan_sampler")
        else:
            lines.append(f"Xs_{name} inp_{name} inn_{name} ck_{name} q_{name} qb_{name} vdd 0 sampler")
        lines += [f"Cpin_q_{name} q_{name} 0 1.7f", f"Cpin_qb_{name} qb_{name} 0 1.7f",
                  f"Cw_q_{name} q_{name} 0 10f", f"Cw_qb_{name} qb_{name} 0 10f"]
    lines += ["", spice.OPTIONS, ".end"]
    return "\n".join(lines) + "\n"


def sampler_offsets(env, figures=None):
    """Input-referred offsets in volts of the lane's five samplers from one mismatch run."""
    figures = {} if figures is None else figures
    began = _cpu()
    deck = offset_deck(env, mismatch_header(env))
    probes = [f"v(q_{name})" for name in SAMPLERS]
    level = env["vdd"] / 2
    try:
        with spice.Session(env["dir"], deck, "blocks_offsets") as session:
            session.send(["op", "let common = (v(eqp) + v(eqn))/2", "alter vcm dc = $&common",
                          "print common", "destroy all"])

            # COARSE SEARCH
            # One decision from a fresh operating point a trial, all five samplers at once. It
            # only places the fine ramp, which gives the figure.
            def decide(levels):
                for name, value in zip(SAMPLERS, levels):
                    session.alter_pwl(f"vinp_{name}", f"0 {value / 2:.7f} 1 {value / 2:.7f}")
                    session.alter_pwl(f"vinn_{name}", f"0 {-value / 2:.7f} 1 {-value / 2:.7f}")
                t, waves = session.transient(CLOCK_FIRST + 0.7e-9, probes, step=10e-12)
                return [(waves[probe][-1] > level, value) for probe, value in zip(probes, levels)]

            count = len(SAMPLERS)
            coarse = flip_points(decide, [-COARSE_RANGE] * count, [COARSE_RANGE] * count,
                                 COARSE_RESOLUTION)

            # FINE RAMP
            for name, (centre, _) in zip(SAMPLERS, coarse):
                session.alter_pwl(f"vinp_{name}", _ramp_points(centre, 1))
                session.alter_pwl(f"vinn_{name}", _ramp_points(centre, -1))
            t_stop = RAMP_START + 2 * RAMP_TIME + RAMP_TURN
            t, waves = session.transient(t_stop, probes + ["v(cm)"], step=100e-12, max_step=200e-12)
    except spice.SpiceError as error:
        raise BlockError(f"offset run: {error}") from error

    offsets = {}
    for name, (centre, _) in zip(SAMPLERS, coarse):
        offset, hysteresis = ramp_offset(t, waves[f"v(q_{name})"], level)
        offsets[name] = centre + offset * 1e-3
        figures[f"hysteresis_{name}_mv"] = hysteresis
    figures.update(offset_cm_v=float(waves["v(cm)"][0]), offsets_cpu_s=_cpu() - began)
    return offsets


# SAMPLING INSTANT

def _edge_points(t_mid, ramp, before, after):
    return [(0.0, before), (t_mid - ramp / 2, before), (t_mid + ramp / 2, after)]


def _clock_points(last_edge, vdd):
    points = [(0.0, 0.0)]
    for k in range(INSTANT_EDGES - 1, -1, -1):
        rise = last_edge - k * CLOCK_PERIOD
        points += [(rise - CLOCK_EDGE / 2, 0.0), (rise + CLOCK_EDGE / 2, vdd),
                   (rise + CLOCK_PERIOD / 2 - CLOCK_EDGE / 2, vdd),
                   (rise + CLOCK_PERIOD / 2 + CLOCK_EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def _data_points(direction, sign):
    """One side of a differential step between -INSTANT_SWING/2 and +INSTANT_SWING/2."""
    before = sign * INSTANT_SWING / 4 * (-1 if direction == "rise" else 1)
    points = _edge_points(INSTANT_DATA, INSTANT_RAMP, before, -before)
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)


def instant_deck(env):
    vdd = env["vdd"]
    lines = _header(env, "sampling instant") + [
        "",
        "* SUPPLY",
        f"Vdd vdd 0 {vdd}",
        ""] + common_mode_lines(("la", "dco", "scan")) + [
        "",
        "* SAMPLERS, ONE FOR EACH DATA DIRECTION",
        "Vcm cm 0 1.2"]
    for direction in ("rise", "fall"):
        lines += [f"Vinp_{direction} sp_{direction} cm PWL({_data_points(direction, 1)})",
                  f"Vinn_{direction} sn_{direction} cm PWL({_data_points(direction, -1)})",
                  # poly resistor for the CTLE's 480 ohm load and its wire
                  f"XRinp_{direction} sp_{direction} inp_{direction} sky130_fd_pr__res_generic_po w=1 l=14.5",
                  f"XRinn_{direction} sn_{direction} inn_{direction} sky130_fd_pr__res_generic_po w=1 l=14.5",
                  f"Cw_inp_{direction} inp_{direction} 0 40f",
                  f"Cw_inn_{direction} inn_{direction} 0 40f",
                  f"Vck_{direction} cksrc_{direction} 0 PWL(0 0 1 0)",
                  f"Xcb_{direction} cksrc_{direction} ck_{direction} vdd 0 clock_buffer",
                  f"Cw_ck_{direction} ck_{direction} 0 30f",
                  f"Xs_{direction} inp_{direction} inn_{direction} ck_{direction} q_{direction} "
                  f"qb_{direction} vdd 0 sampler",
                  f"Cpin_q_{direction} q_{direction} 0 1.7f", f"Cpin_qb_{direction} qb_{direction} 0 1.7f",
                  f"Cw_q_{direction} q_{direction} 0 10f", f"Cw_qb_{direction} qb_{direction} 0 10f"]
    lines += ["", spice.OPTIONS, ".end"]
    return "\n".join(lines) + "\n"


def sampling_instant(env, figures=None):
    """Data-transition time against the clock pin's mid-rail crossing at which the decision flips.

    Positive means the sampler takes its decision after its clock pin crosses mid-rail. The
    mean of a rising and a falling transition is returned.
    """
    figures = {} if figures is None else figures
    began = _cpu()
    vdd = env["vdd"]
    directions = ("rise", "fall")
    probes = [f"v({kind}_{direction})" for direction in directions for kind in ("inp", "inn", "ck", "q")]
    t_stop = INSTANT_DATA + INSTANT_WINDOW + 0.3e-9 + READ_AFTER
    try:
        with spice.Session(env["dir"], instant_deck(env), "blocks_instant") as session:
            session.send(["op", "let common = (v(eqp) + v(eqn))/2", "alter vcm dc = $&common",
                          "print common", "destroy all"])

            seen = {}

            def decide(offsets):
                for direction, offset in zip(directions, offsets):
                    session.alter_pwl(f"vck_{direction}", _clock_points(INSTANT_DATA + offset, vdd))
                t, waves = session.transient(t_stop, probes + ["v(cm)"], step=2e-12, max_step=20e-12)
                results = []
                for direction in directions:
                    data = waves[f"v(inp_{direction})"] - waves[f"v(inn_{direction})"]
                    crossing = measure.edges(t, data, 0.0, rising=direction == "rise")
                    pin = measure.edges(t, waves[f"v(ck_{direction})"], vdd / 2)
                    if len(crossing) != 1 or len(pin) != INSTANT_EDGES:
                        raise MeasureError(f"{direction}: {len(crossing)} data crossings and {len(pin)} "
                                           f"clock edges, expected 1 and {INSTANT_EDGES}")
                    q = np.interp(pin[-1] + READ_AFTER, t, waves[f"v(q_{direction})"])
                    results.append(((q > vdd / 2) == (direction == "rise"), crossing[0] - pin[-1]))
                seen["common"] = float(waves["v(cm)"][0])
                return results

            found = flip_points(decide, [-INSTANT_WINDOW] * 2, [INSTANT_WINDOW] * 2, INSTANT_RESOLUTION)
    except spice.SpiceError as error:
        raise BlockError(f"instant run: {error}") from error

    (rise, rise_bracket), (fall, fall_bracket) = found
    figures.update(instant_rise_ps=rise * 1e12, instant_fall_ps=fall * 1e12,
                   instant_bracket_ps=max(rise_bracket, fall_bracket) * 1e12,
                   instant_cm_v=seen["common"], instant_cpu_s=_cpu() - began)
    return 0.5 * (rise + fall)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m naklock.blocks")
    parts = ("pulse", "offsets", "instant")
    parser.add_argument("parts", nargs="*", help=f"runs to make out of {', '.join(parts)} (default: all)")
    args = parser.parse_args(argv)
    unknown = set(args.parts) - set(parts)
    if unknown:
        parser.error(f"unknown run(s): {', '.join(sorted(unknown))}")
    args.parts = args.parts or parts
    env = spice.environment(BlockError)
    figures = {}
    if "pulse" in args.parts:
        pulse, step, la_delay = pulse_response(env, figures)
        np.savetxt(env["dir"] / "pulse.txt", np.column_stack([np.arange(len(pulse)) * step, pulse]),
                   header="time_s pulse_v")
        figures["la_delay_ps"] = la_delay * 1e12
    if "offsets" in args.parts:
        for name, value in sampler_offsets(env, figures).items():
            figures[f"offset_{name}_mv"] = value * 1e3
    if "instant" in args.parts:
        figures["instant_ps"] = sampling_instant(env, figures) * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, MeasureError, spice.SpiceError, termination.TrimError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
