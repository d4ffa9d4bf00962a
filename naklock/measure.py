from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from naklock.wave import MeasureError


# INPUT CHECKS

def _series(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"time and {name} must be one-dimensional")
    if len(t) != len(v):
        raise MeasureError(f"time has {len(t)} points and {name} has {len(v)}")
    if len(t) < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError(f"{name}: NaN or infinite value")
    if (np.diff(t) <= 0).any():
        raise MeasureError(f"{name}: time does not increase")
    return t, v


def _window(t, t_from, t_to):
    try:
        t_from, t_to = float(t_from), float(t_to)
    except (TypeError, ValueError):
        raise MeasureError(f"window bounds {t_from!r} and {t_to!r} are not numbers") from None
    if not (np.isfinite(t_from) and np.isfinite(t_to)) or t_to <= t_from:
        raise MeasureError(f"window [{t_from:.6g}, {t_to:.6g}] s is empty")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"window [{t_from:.6g}, {t_to:.6g}] s is outside the waveform [{t[0]:.6g}, {t[-1]:.6g}] s")


def _integral(t, y, t_from, t_to):
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, y)], y[inside], [np.interp(t_to, t, y)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def _bits(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError(f"{name}: empty or not a bit list")
    if not np.isin(values, (0, 1)).all():
        raise MeasureError(f"{name}: values other than 0 and 1")
    return values.astype(int)


# CLOCKS

def edges(t, v, level, rising=True):
    """Times where v crosses level, linearly interpolated between samples."""
    t, v = _series(t, v)
    before, after = v[:-1], v[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def period(t, v, level, t_from):
    """Mean period of a clock from its rising edges at or after t_from."""
    rise = edges(t, v, level)
    rise = rise[rise >= t_from]
    if len(rise) < 8:
        raise MeasureError(f"{len(rise)} rising edges after {t_from:.6g} s, need at least 8")
    return float((rise[-1] - rise[0]) / (len(rise) - 1))


def period_fit(t, v, level, t_from, t_to):
    """Period of a clock from a least-squares line through its rising edges in [t_from, t_to].

    A line through every edge averages the simulator's edge-to-edge jitter, where the first and
    last edges alone carry it whole.
    """
    rise = edges(t, v, level)
    rise = rise[(rise >= t_from) & (rise <= t_to)]
    if len(rise) < 4:
        raise MeasureError(f"{len(rise)} rising edges in [{t_from:.6g}, {t_to:.6g}] s, need at least 4")
    index = np.arange(len(rise))
    slope, _ = np.polyfit(index, rise, 1)
    return float(slope)


def frequency_error_ppm(period, ui):
    """Frequency error of the half-rate DCO against the bit rate, in ppm.

    The error is (2*ui - period) / period, so it is positive when the DCO is
    fast (its period shorter than two bit times).
    """
    if not (period > 0 and ui > 0 and np.isfinite(period) and np.isfinite(ui)):
        raise MeasureError(f"period {period!r} and ui {ui!r} must be positive")
    return (2 * ui - period) / period * 1e6


def predicted_drift_ui(ppm, bits):
    """Sampling drift in UI that a frequency error builds up over a run of bits."""
    if not np.isfinite(ppm) or not bits > 0:
        raise MeasureError(f"ppm {ppm!r} must be finite and bits {bits!r} positive")
    return abs(ppm) * 1e-6 * bits


# LEVELS AND SUPPLY

def mean_differential(t, v, t_from, t_to):
    """Time average of a differential voltage over [t_from, t_to] (trapezoid rule)."""
    t, v = _series(t, v)
    _window(t, t_from, t_to)
    return _integral(t, v, t_from, t_to) / (t_to - t_from)


def flag_offset(mean, limit=5e-3):
    """True when the mean differential exceeds the limit in either direction."""
    if not np.isfinite(mean):
        raise MeasureError(f"mean {mean!r} is not a number")
    return bool(abs(mean) > limit)


def energy_per_bit_pj(t, i, v, t_from, t_to, bits):
    """Energy drawn from a supply over the window, per bit, in pJ.

    i is ngspice's i(vsource), the current into the source's + terminal, so a
    supply that delivers current reads negative.  The power drawn is -v*i,
    which makes the energy positive for a load.  v is the supply voltage, a
    number or an array on the same time axis.
    """
    t, i = _series(t, i, "i")
    if np.ndim(v) == 0:
        v = np.full_like(i, float(v))
    t, v = _series(t, v)
    _window(t, t_from, t_to)
    if not bits > 0:
        raise MeasureError(f"bits {bits!r} must be positive")
    return _integral(t, -v * i, t_from, t_to) / bits * 1e12


def supply_power(t, i, v, t_from, t_to):
    """Mean power drawn from a supply over the window, in W, with i signed as in energy_per_bit_pj."""
    t, i = _series(t, i, "i")
    if np.ndim(v) == 0:
        v = np.full_like(i, float(v))
    t, v = _series(t, v)
    _window(t, t_from, t_to)
    return _integral(t, -v * i, t_from, t_to) / (t_to - t_from)


# CROSSINGS

def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError(f"{name}: no times")
    if not np.isfinite(values).all():
        raise MeasureError(f"{name}: NaN or infinite time")
    if (np.diff(values) <= 0).any():
        raise MeasureError(f"{name}: times do not increase")
    return values


def crossings(t, v, level=0.0):
    """Times where v crosses level in either direction, in order."""
    both = np.concatenate((edges(t, v, level), edges(t, v, level, rising=False)))
    return np.sort(both)


def transitions(bits, t_first, ui):
    """Driver times of the bit boundaries where the value changes (bit k starts at t_first + k*ui)."""
    bits = _bits(bits, "bits")
    if not ui > 0:
        raise MeasureError(f"ui {ui!r} must be positive")
    index = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    return t_first + index * ui


def matched_crossings(found, sent, rough, ui):
    """For each sent transition, the crossing nearest its rough arrival (rough must be within ui/2
    of the true delay, as estimate_delay is). A transition with no crossing within ui/2 fails."""
    found = _times(found, "crossings")
    sent = _times(sent, "transitions")
    if not (ui > 0 and np.isfinite(rough)):
        raise MeasureError(f"ui {ui!r} and rough delay {rough!r} must be numbers, ui positive")
    expected = sent + rough
    index = np.searchsorted(found, expected)
    before = found[np.clip(index - 1, 0, len(found) - 1)]
    after = found[np.clip(index, 0, len(found) - 1)]
    nearest = np.where(np.abs(before - expected) <= np.abs(after - expected), before, after)
    miss = np.abs(nearest - expected) >= ui / 2
    if miss.any():
        raise MeasureError(f"{int(miss.sum())} of {len(sent)} transitions have no crossing within half a UI")
    return nearest


def crossing_delay(found, sent, rough, ui, least=5):
    """Median delay from sent transitions to the slicer crossings they cause."""
    sent = _times(sent, "transitions")
    if len(sent) < least:
        raise MeasureError(f"{len(sent)} transitions, need at least {least}")
    return float(np.median(matched_crossings(found, sent, rough, ui) - sent))


def crossing_offset(found, instants, t_from, t_to):
    """Median over the crossings in [t_from, t_to] of the crossing minus the nearest instant.

    Positive means the data crosses after the sampler decides. Every crossing in the window must
    have an instant on each side.
    """
    found = _times(found, "crossings")
    instants = _times(instants, "instants")
    if not t_to > t_from:
        raise MeasureError(f"window [{t_from:.6g}, {t_to:.6g}] s is empty")
    inside = found[(found >= t_from) & (found <= t_to)]
    if len(inside) == 0:
        raise MeasureError(f"no crossing in [{t_from:.6g}, {t_to:.6g}] s")
    if inside[0] < instants[0] or inside[-1] > instants[-1]:
        raise MeasureError("the instants do not bracket every crossing in the window")
    index = np.clip(np.searchsorted(instants, inside), 1, len(instants) - 1)
    before = inside - instants[index - 1]
    after = inside - instants[index]
    offsets = np.where(np.abs(before) <= np.abs(after), before, after)
    return float(np.median(offsets))


def sampling_margins(found, instants, t_from, t_to):
    """Least time from an instant in [t_from, t_to] back to the crossing before it, and the
    least time forward to the next crossing, as (early, late) in seconds."""
    found = _times(found, "crossings")
    instants = _times(instants, "instants")
    if not t_to > t_from:
        raise MeasureError(f"window [{t_from:.6g}, {t_to:.6g}] s is empty")
    inside = instants[(instants >= t_from) & (instants <= t_to)]
    if len(inside) == 0:
        raise MeasureError(f"no instant in [{t_from:.6g}, {t_to:.6g}] s")
    index = np.searchsorted(found, inside)
    if index[0] == 0 or index[-1] == len(found):
        raise MeasureError("an instant in the window has no crossing before or after it")
    return float((inside - found[index - 1]).min()), float((found[index] - inside).min())


# BIT RESPONSE

class BitResponse(NamedTuple):
    ui: float
    first_tap: int
    offset: np.ndarray     # per phase within the UI
    taps: np.ndarray       # phases x taps, the response to bit k - first_tap - n at phase p


def _levels(bits, start, stop):
    """+-1 for the bits, 0 before the first one (the driver rests at its common mode)."""
    index = np.arange(start, stop)
    levels = np.zeros(len(index))
    inside = (index >= 0) & (index < len(bits))
    levels[inside] = 2.0 * bits[index[inside]] - 1.0
    if (index >= len(bits)).any():
        raise MeasureError("the bit stream ends before the waveform")
    return levels


def fit_bit_response(t, v, bits, t_first, ui, first_tap, last_tap, t_from, t_to, phases=80):
    """Least-squares linear response of v to a +-1 bit stream whose bit k starts at t_first + k*ui.

    At phase p of UI m, v is modelled as offset[p] + sum over n of taps[p, n] * level[m - first_tap - n]
    for taps first_tap to last_tap - 1. The fit uses the samples in [t_from, t_to].
    """
    t, v = _series(t, v)
    _window(t, t_from, t_to)
    bits = _bits(bits, "bits")
    if not (ui > 0 and 0 <= first_tap < last_tap and phases >= 1):
        raise MeasureError(f"ui {ui!r}, taps {first_tap} to {last_tap} and {phases} phases do not make a fit")
    count = last_tap - first_tap
    offset = np.zeros(phases)
    taps = np.zeros((phases, count))
    for phase in range(phases):
        shift = phase / phases * ui
        first = int(np.ceil((t_from - t_first - shift) / ui))
        last = int(np.floor((t_to - t_first - shift) / ui))
        rows = np.arange(first, last + 1)
        if len(rows) < 2 * (count + 1):
            raise MeasureError(f"{len(rows)} samples a phase in the window, need {2 * (count + 1)}")
        columns = [np.ones(len(rows))]
        columns += [_levels(bits, first - first_tap - n, last + 1 - first_tap - n) for n in range(count)]
        values = np.interp(t_first + rows * ui + shift, t, v)
        solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
        if rank < count + 1:
            raise MeasureError("the bits in the window do not determine every tap")
        offset[phase], taps[phase] = solution[0], solution[1:]
    return BitResponse(float(ui), int(first_tap), offset, taps)


def bit_response_wave(response, bits, t_first, uis):
    """The waveform the response gives for the bits over the first uis UI, as (t, v)."""
    bits = _bits(bits, "bits")
    phases, count = response.taps.shape
    rows = np.arange(uis)
    v = np.tile(response.offset, (uis, 1))
    for n in range(count):
        v += _levels(bits, -response.first_tap - n, uis - response.first_tap - n)[:, None] * response.taps[:, n]
    t = t_first + (rows[:, None] + np.arange(phases)[None, :] / phases) * response.ui
    return t.ravel(), v.ravel()


# BITS

def sample_streams(t, waves, strobe_times, level):
    """Logic value (1 above level) of each waveform at each strobe time."""
    strobe_times = np.asarray(strobe_times, dtype=float)
    if strobe_times.ndim != 1 or len(strobe_times) == 0:
        raise MeasureError("no strobe times")
    if not waves:
        raise MeasureError("no waveforms to sample")
    streams = {}
    for name, v in waves.items():
        time, v = _series(t, v, name)
        if strobe_times.min() < time[0] or strobe_times.max() > time[-1]:
            raise MeasureError(f"{name}: strobe outside the waveform [{time[0]:.6g}, {time[-1]:.6g}] s")
        streams[name] = (np.interp(strobe_times, time, v) > level).astype(int)
    return streams


class Comparison(NamedTuple):
    errors: int
    bits: int
    offset: int


def prbs_compare(received, sent, fill, bits=None, max_offset=64):
    """Align received bits on the sent ones and count errors.

    received[j] is compared with sent[j + offset] for the offset in
    [-max_offset, max_offset] that gives the fewest errors.  The first fill
    sent bits are skipped and the next bits (default, all the rest) are
    compared, so an offset qualifies only when the received list covers them.
    No inversion is tried.
    """
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if fill < 0 or fill >= len(sent):
        raise MeasureError(f"fill {fill} leaves no sent bit to compare")
    if bits is None:
        bits = len(sent) - fill
    if bits < 1 or fill + bits > len(sent):
        raise MeasureError(f"{bits} bits after {fill} of fill, but only {len(sent)} were sent")
    target = sent[fill:fill + bits]

    best = None
    for offset in range(-max_offset, max_offset + 1):
        start = fill - offset
        if start < 0 or start + bits > len(received):
            continue
        errors = int(np.count_nonzero(received[start:start + bits] != target))
        if best is None or errors < best.errors:
            best = Comparison(errors, bits, offset)
    if best is None:
        raise MeasureError(f"{len(received)} received bits cannot cover {bits} sent bits after {fill} of fill at any offset within {max_offset}")
    return best


# EYE

@dataclass
class Eye:
    height_mv: float
    width_ui: float
    centre_ui: float       # phase of the best bin within the UI
    centre_v: float        # midway between the rails at the best bin
    opening_mv: np.ndarray


def _fold(t, v, ui, t_first_bit, bits, t_from, t_to, bins, points=4):
    count = len(bits)
    phase = (np.arange(bins * points) + 0.5) / (bins * points)
    times = t_first_bit + (np.arange(count)[:, None] + phase[None, :]) * ui
    keep = (times >= t_from) & (times <= t_to)
    values = np.interp(times, t, v)
    return values, keep


def _run(good, index):
    """Bins before and after index that continue its run of True, across the wrap."""
    count = len(good)
    if good.all():
        return 0, count - 1
    before = after = 0
    while good[(index - before - 1) % count]:
        before += 1
    while good[(index + after + 1) % count]:
        after += 1
    return before, after


def eye(t, v, ui, t_first_bit, bits, t_from, t_to, mask_mv=120, bins=64):
    """Differential eye folded on the driver's bit clock.

    Bit k occupies [t_first_bit + k*ui, t_first_bit + (k+1)*ui) at the slicer
    input.  The opening of a phase bin is the lowest 1-bit sample minus the
    highest 0-bit sample.  The height is the largest opening, and the width
    is the run of bins around the best one whose opening reaches mask_mv,
    continued across the UI boundary.  The best bin is the middle of the
    flat top (within 2 % of the height), which is also the reported centre.
    """
    t, v = _series(t, v)
    _window(t, t_from, t_to)
    bits = _bits(bits, "bits")
    if not (ui > 0 and bins >= 4):
        raise MeasureError(f"ui {ui!r} must be positive and bins {bins!r} at least 4")

    points = 4
    values, keep = _fold(t, v, ui, t_first_bit, bits, t_from, t_to, bins, points)
    ones = np.where(keep & (bits[:, None] == 1), values, np.inf)
    zeros = np.where(keep & (bits[:, None] == 0), values, -np.inf)
    low = ones.reshape(len(bits), bins, points).min(axis=(0, 2))
    high = zeros.reshape(len(bits), bins, points).max(axis=(0, 2))
    if not (np.isfinite(low).all() and np.isfinite(high).all()):
        raise MeasureError("window holds no 1-bit or no 0-bit in some phase bin")
    opening = (low - high) * 1e3

    # centre of the flat top, so a wide plateau does not pull the centre to its edge
    peak = int(np.argmax(opening))
    before, after = _run(opening >= opening[peak] - 0.02 * abs(opening[peak]), peak)
    best = (peak + (after - before) // 2) % bins

    before, after = _run(opening >= mask_mv, best)
    return Eye(
        height_mv=float(opening[peak]),
        width_ui=(before + after + 1) / bins if opening[best] >= mask_mv else 0.0,
        centre_ui=(best + 0.5) / bins,
        centre_v=float(0.5 * (low[best] + high[best])),
        opening_mv=opening,
    )


def estimate_delay(t, v, ui, t_start_sent, bits, max_delay_ui=20, steps=64, t_from=None):
    """Delay from the driver's bit clock to the slicer input, in seconds.

    Every delay from 0 to max_delay_ui in steps of ui/steps is tried by
    sampling each bit at its middle.  The answer is the middle of the run of
    delays within 2 % of the widest opening, so that eye() with
    t_first_bit = t_start_sent + delay finds the eye centred in the UI.
    """
    t, v = _series(t, v)
    bits = _bits(bits, "bits")
    if not (ui > 0 and max_delay_ui > 0 and steps >= 1):
        raise MeasureError("ui, max_delay_ui and steps must be positive")
    if t_from is None:
        t_from = t[0]

    delay = np.arange(int(round(max_delay_ui * steps)) + 1) * ui / steps
    middle = t_start_sent + (np.arange(len(bits)) + 0.5) * ui
    usable = (middle >= t_from) & (middle >= t[0]) & (middle + delay[-1] <= t[-1])
    used = bits[usable]
    if len(used) < 8 or used.min() == used.max():
        raise MeasureError(f"{len(used)} bits fit the waveform at every delay, need 8 or more of both values")
    values = np.interp(middle[usable][None, :] + delay[:, None], t, v)
    opening = np.where(used == 1, values, np.inf).min(axis=1) - np.where(used == 0, values, -np.inf).max(axis=1)

    best = int(np.argmax(opening))
    floor = opening[best] - 0.02 * abs(opening[best])
    first = last = best
    while first > 0 and opening[first - 1] >= floor:
        first -= 1
    while last < len(delay) - 1 and opening[last + 1] >= floor:
        last += 1
    return float(0.5 * (delay[first] + delay[last]))


def eye_plot(path, t, v, ui, t_first_bit, bits, t_from, t_to, mask_mv=120, mask_ui=0.55, bins=64):
    """Write a PNG of the folded eye, centred on its best phase, with the mask."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.patches import Rectangle

    result = eye(t, v, ui, t_first_bit, bits, t_from, t_to, mask_mv, bins)
    t, v = _series(t, v)

    # two UI around the eye centre for every bit in the window
    centre = t_first_bit + result.centre_ui * ui
    x = np.linspace(-1.0, 1.0, 8 * bins + 1)
    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for k in range(len(bits)):
        times = centre + (k + x) * ui
        if times[0] < t_from or times[-1] > t_to:
            continue
        axes.plot(x, np.interp(times, t, v) * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)

    axes.add_patch(Rectangle((-mask_ui / 2, result.centre_v * 1e3 - mask_mv / 2), mask_ui, mask_mv,
                             fill=False, edgecolor="tab:red", linewidth=1.5))
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(f"eye {result.height_mv:.0f} mV x {result.width_ui:.2f} UI, mask {mask_mv:.0f} mV x {mask_ui:.2f} UI")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    return result
