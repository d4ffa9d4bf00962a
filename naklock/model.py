import math
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from naklock import detector, measure, prbs

UI = 800e-12
BIT_RATE = 1.0 / UI
F_TARGET = BIT_RATE / 2
FINE_CODES = 64
SCAN_FULL_SCALE_V = 0.1829        # code 63 at typical, scan_offset bench on the schematic
SCAN_CODES = 63
SAMPLERS = ("d0", "e90", "d180", "e270", "scan")
PATTERNS = ("prbs7", "prbs31", "zeros", "ones", "idle", "noise")
CHUNK_BITS = 2048
NOISE_POINTS_PER_UI = 4
NOISE_RMS_V = 0.1
GRID_PER_UI = 8
GRID_S = UI / GRID_PER_UI
CROSSING_BISECTIONS = 9
EVALUATION_BLOCK = 65536
TRIM_EVERY_UI = 4 * CHUNK_BITS
TRIM_MARGIN_UI = 64
TRIM_LEVEL = 1e-3


class ModelError(ValueError):
    pass


# PARAMETERS

@dataclass
class Params:
    pulse_v: np.ndarray          # slicer-input response to one bit of 1 UI, volts
    pulse_step_s: float
    la_delay_s: float            # zero crossing to DET flop clock
    instant_s: float             # clock edge to effective sampling instant
    offsets_v: dict              # input-referred, per sampler in SAMPLERS
    f_hz: np.ndarray             # bands x 64, fine code 0 first
    prop_up_frac: float
    prop_dn_frac: float
    band_width: int = 4
    provenance: dict = field(default_factory=dict)

    def __post_init__(self):
        pulse = np.asarray(self.pulse_v, dtype=float)
        if pulse.ndim != 1 or len(pulse) == 0:
            raise ModelError("pulse_v must be a non-empty list of volts")
        if not np.isfinite(pulse).all():
            raise ModelError("pulse_v holds NaN or infinite values")
        if not np.any(pulse):
            raise ModelError("pulse_v is zero everywhere")
        self.pulse_v = pulse
        for name in ("pulse_step_s", "la_delay_s", "instant_s", "prop_up_frac", "prop_dn_frac"):
            value = getattr(self, name)
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise ModelError(f"{name} {value!r} is not a number") from None
            if not np.isfinite(value):
                raise ModelError(f"{name} is not finite")
            setattr(self, name, value)
        if self.pulse_step_s <= 0:
            raise ModelError(f"pulse_step_s {self.pulse_step_s!r} must be positive")
        if not (0 <= self.prop_up_frac < 0.1 and 0 <= self.prop_dn_frac < 0.1):
            raise ModelError("proportional steps must lie between 0 and 10 %")

        if self.band_width not in (3, 4):
            raise ModelError(f"band_width {self.band_width!r} must be 3 or 4")
        f_hz = np.asarray(self.f_hz, dtype=float)
        bands = 1 << self.band_width
        if f_hz.shape != (bands, FINE_CODES):
            raise ModelError(f"f_hz has shape {f_hz.shape}, need ({bands}, {FINE_CODES})")
        if not (np.isfinite(f_hz).all() and (f_hz > 0).all()):
            raise ModelError("f_hz must hold positive finite frequencies")
        self.f_hz = f_hz

        missing = [name for name in SAMPLERS if name not in self.offsets_v]
        if missing:
            raise ModelError(f"offsets_v misses {', '.join(missing)}")
        offsets = {}
        for name in SAMPLERS:
            try:
                value = float(self.offsets_v[name])
            except (TypeError, ValueError):
                raise ModelError(f"offset of {name} {self.offsets_v[name]!r} is not a number") from None
            if not np.isfinite(value):
                raise ModelError(f"offset of {name} is not finite")
            offsets[name] = value
        self.offsets_v = offsets

    @property
    def bands(self):
        return 1 << self.band_width

    @classmethod
    def nominal(cls, band_width=4):
        """Block parameters typed from the plan and the first lane, not from a run."""
        if band_width == 3:
            bottom, band_step, fine_range = 480e6, 1.072, 0.126
        elif band_width == 4:
            # band 8 starts where band 3 of the eight-band DCO did at typical
            bottom, band_step, fine_range = 596.38e6 / 1.06 ** 8, 1.06, 0.10
        else:
            raise ModelError(f"band_width {band_width!r} must be 3 or 4")
        bands = np.arange(1 << band_width)
        fine = np.arange(FINE_CODES)
        f_hz = bottom * band_step ** bands[:, None] * (1 + fine_range * fine[None, :] / (FINE_CODES - 1))
        step = 5e-12
        pulse = nominal_pulse(step)
        return cls(
            pulse_v=pulse, pulse_step_s=step, la_delay_s=100e-12, instant_s=30e-12,
            offsets_v={name: 0.0 for name in SAMPLERS}, f_hz=f_hz,
            prop_up_frac=0.002, prop_dn_frac=0.002, band_width=band_width,
            provenance={
                "pulse": "nominal: channel S21 (board capacitors shorted) through a CTLE of one zero and "
                         "two poles, 10.4 dB of peaking at 625 MHz and 0.81 of DC gain, 800 mVppd launched",
                "f_hz": f"nominal: {1 << band_width} bands from {bottom / 1e6:.0f} MHz, band step "
                        f"{(band_step - 1) * 100:.1f} %, fine range {fine_range * 100:.1f} %, linear in the code",
                "prop": "nominal: 0.2 % up and down",
                "offsets": "nominal: zero",
                "instant": "nominal: 30 ps after the clock edge",
                "la_delay": "nominal: 100 ps",
            })


# Nominal CTLE: zero at 170 MHz, poles at 1.2 and 3 GHz, which peaks 10.4 dB at 625 MHz.
# The gain puts the eye near the first transistor lane's 396 mV at typical.
CTLE_ZERO_HZ = 170e6
CTLE_POLES_HZ = (1.2e9, 3.0e9)
CTLE_DC_GAIN = 0.81
LAUNCH_V = 0.4


def ctle_response(frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    poles = np.prod([1 + s / (2 * np.pi * pole) for pole in CTLE_POLES_HZ], axis=0)
    return CTLE_DC_GAIN * (1 + s / (2 * np.pi * CTLE_ZERO_HZ)) / poles


def nominal_pulse(step=5e-12, points=16384):
    """Slicer-input pulse of one bit through the channel and the nominal CTLE.

    The board capacitors are shorted because their 10 us time constant would
    never let the pulse settle inside the transform window.
    """
    from naklock import channel

    time = np.arange(points) * step
    bit = np.where(time < UI, LAUNCH_V, 0.0)
    frequency = np.fft.rfftfreq(points, step)
    frequency[0] = 1.0
    response = channel.s21(frequency, coupling=False) * ctle_response(frequency)
    pulse = np.fft.irfft(np.fft.rfft(bit) * response, points)
    return trim(pulse)


def trim(pulse, level=TRIM_LEVEL, guard=8):
    """Drop the leading and trailing samples below level times the peak."""
    pulse = np.asarray(pulse, dtype=float)
    above = np.flatnonzero(np.abs(pulse) > level * np.max(np.abs(pulse)))
    first = max(above[0] - guard, 0)
    last = min(above[-1] + guard, len(pulse) - 1)
    return pulse[first:last + 1]


# STEP RESPONSE
# The lane works from the step response s(t), with s(t) - s(t - UI) = p(t), so
# that jitter can move every data edge on its own.  With r(t) = s(t) - s_final
# the slicer input is
#   v(t) = s_final b(t) + sum over k of (b[k] - b[k-1]) r(t - t[k])
# where b(t) is the bit on the line at t.  The first HEAD_UI of r take the
# jittered edge times.  The slow tail beyond them is convolved once on a grid
# of the jitter-free bit times, because a few ps of jitter do not move it.

HEAD_UI = 12
TAIL_POINTS_PER_UI = 16


class StepResponse:
    def __init__(self, pulse_v, pulse_step_s):
        pulse = np.asarray(pulse_v, dtype=float)
        peak = np.max(np.abs(pulse))
        # leading samples are pure delay, and dropping them shifts every bit alike
        first = int(np.flatnonzero(np.abs(pulse) > TRIM_LEVEL * peak)[0])
        first = max(first - 2, 0)
        pulse = pulse[first:]

        # s(t) = sum over m >= 0 of p(t - m UI).  Sample j stands for the middle of
        # [j, j + 1) steps, linear in between and held to the ends, so that one
        # sample of 1 UI is a clean NRZ bit.
        length = len(pulse) * pulse_step_s
        centres = (np.arange(len(pulse)) + 0.5) * pulse_step_s
        self.step_s = min(pulse_step_s, UI / 64)
        self.length_s = length + UI
        grid = np.arange(int(np.ceil(self.length_s / self.step_s)) + 1) * self.step_s
        total = np.zeros_like(grid)
        for m in range(int(np.ceil(length / UI)) + 2):
            shifted = grid - m * UI
            inside = (shifted >= 0) & (shifted < length - 1e-6 * pulse_step_s)
            total[inside] += np.interp(shifted[inside], centres, pulse)
        self.values = total
        self.final = float(np.mean(total[grid >= grid[-1] - UI]))
        if abs(self.final) <= 0:
            raise ModelError("the pulse has no area, so the step response never settles")
        self.residual = total - self.final
        self.residual[-1] = 0.0
        self.head_s = min(HEAD_UI * UI, grid[-1])
        self.head = self.residual[:int(np.ceil(self.head_s / self.step_s)) + 2]
        self.head_slope = np.diff(self.head, append=self.head[-1])
        self.head_last = len(self.head) - 1.000001

        # 50 % point of the step and the eye centre half a UI after it
        crossing = np.flatnonzero(np.sign(self.final) * total >= 0.5 * abs(self.final))
        self.crossing_s = float(grid[crossing[0]])
        self.centre_s = self.crossing_s + UI / 2

    def r(self, t, head=True):
        """r(t) on its first head_s (head) or beyond it (not head), zero elsewhere."""
        position = np.asarray(t, dtype=float) / self.step_s
        index = np.clip(np.floor(position).astype(int), 0, len(self.values) - 2)
        fraction = position - index
        value = self.residual[index] + fraction * (self.residual[index + 1] - self.residual[index])
        if head:
            inside = (position >= 0) & (position < self.head_s / self.step_s)
        else:
            inside = (position >= self.head_s / self.step_s) & (index < len(self.values) - 2)
        return np.where(inside, value, 0.0)


# WORDS

SAMPLE_POSITIONS = np.array([slot + quarter for slot in range(4) for quarter in (0.0, 0.25, 0.5, 0.75)]
                            + [0.0, 1.0, 2.0, 3.0])
SCAN_SLOTS = np.array([0.0] * 16 + [1.0] * 4)
# The capture mux retimes scan phases 6 and 7 on ck4, which takes them from the slot before
SCAN_POSITIONS = np.arange(8) / 8 - (np.arange(8) >= 6)
DATA_INDEX = np.array([0, 2, 4, 6, 8, 10, 12, 14])
E90_INDEX = np.array([1, 5, 9, 13])
E270_INDEX = np.array([3, 7, 11, 15])
RETIME_POSITIONS = np.arange(8) / 2
POWERS = 1 << np.arange(16)
STATE_WEIGHTS = 4 ** np.arange(8)
EDGE_WEIGHTS = np.zeros(20, dtype=np.int64)
EDGE_WEIGHTS[E90_INDEX] = 1 << (2 * np.arange(4) + 1)
EDGE_WEIGHTS[E270_INDEX[:3]] = 1 << (2 * np.arange(1, 4))
SCAN_WEIGHTS = np.concatenate((np.zeros(16, dtype=np.int64), 1 << np.arange(4)))
LAST_E270_WEIGHTS = np.zeros(20, dtype=np.int64)
LAST_E270_WEIGHTS[E270_INDEX[3]] = 1
PACK_WEIGHTS = np.stack((np.zeros(20, dtype=np.int64), EDGE_WEIGHTS, SCAN_WEIGHTS, LAST_E270_WEIGHTS), axis=1)
PACK_WEIGHTS[DATA_INDEX, 0] = POWERS[:8]
DATA_BITS = [[(value >> k) & 1 for k in range(8)] for value in range(256)]


def state_codes():
    """s0 + 2 s1 of the DET flops for an edge in each eighth of the DCO cycle (detector.phase_samples)."""
    middle = (np.arange(8) + 0.5) / 8
    pairs = detector.lane_states(*detector.phase_samples(middle, 1.0))
    return np.array([s0 + 2 * s1 for s0, s1 in pairs])


STATE_CODES = state_codes()
STATE_CODE_LIST = STATE_CODES.tolist()
HELD_STATE_WORDS = [int(np.full(8, code) @ STATE_WEIGHTS) for code in range(4)]
SPAN_INDEX = np.arange(256)[None, :]


def interpolate(values, position):
    """Linear interpolation of a uniformly sampled array at fractional indices."""
    position = np.minimum(np.maximum(position, 0.0), len(values) - 1.000001)
    index = position.astype(np.intp)
    low = values[index]
    return low + (position - index) * (values[index + 1] - low)


class Word(NamedTuple):
    data: int
    edge: int
    state: int
    scan: int


def unpack(value, width):
    return [(value >> k) & 1 for k in range(width)]


class GrowingArray:
    """A 1-D array appended to in chunks and dropped from the front; view is the filled part."""

    def __init__(self):
        self.store = np.zeros(4096)
        self.size = 0
        self.view = self.store[:0]

    def append(self, values):
        end = self.size + len(values)
        if end > len(self.store):
            store = np.zeros(max(end, 2 * len(self.store)))
            store[:self.size] = self.store[:self.size]
            self.store = store
        self.store[self.size:end] = values
        self.size = end
        self.view = self.store[:end]
        return self.view

    def drop(self, first, count):
        """Remove entries first to first + count - 1."""
        self.store[first:self.size - count] = self.store[first + count:self.size]
        self.size -= count
        self.view = self.store[:self.size]
        return self.view


class Geometry(NamedTuple):
    period: float
    duration: float              # four DCO cycles
    offsets: np.ndarray          # sample instants after the word start, SAMPLE_POSITIONS order
    tail_offsets: np.ndarray     # the same in tail points
    data_offsets: np.ndarray
    retime_offsets: list


# LANE

class LaneModel:
    def __init__(self, params, pattern="prbs7", ppm=0.0, sj_uipp=0.0, sj_hz=2e6, rj_ui_rms=0.0,
                 seed=1, start_phase_ui=0.0):
        if not isinstance(params, Params):
            raise ModelError("params must be a Params")
        if pattern not in PATTERNS:
            raise ModelError(f"unknown pattern {pattern!r}, use one of {', '.join(PATTERNS)}")
        for name, value in (("ppm", ppm), ("sj_uipp", sj_uipp), ("sj_hz", sj_hz),
                            ("rj_ui_rms", rj_ui_rms), ("start_phase_ui", start_phase_ui)):
            if not np.isfinite(value):
                raise ModelError(f"{name} {value!r} is not finite")
        if sj_uipp < 0 or rj_ui_rms < 0 or sj_hz <= 0:
            raise ModelError("jitter amplitudes must not be negative and sj_hz must be positive")
        self.params = params
        self.pattern = pattern
        self.ui = UI / (1 + ppm * 1e-6)
        self.sj_amplitude_s = sj_uipp / 2 * UI
        self.sj_hz = sj_hz
        self.rj_s = rj_ui_rms * UI
        self.step = StepResponse(params.pulse_v, params.pulse_step_s)
        self.jitter_rng = np.random.default_rng([seed, 1])
        self.noise_rng = np.random.default_rng([seed, 2])
        self.sj_phase = float(np.random.default_rng([seed, 3]).uniform(0, 2 * np.pi))

        # bits start early enough that the channel is full at t = 0
        self.history_bits = int(np.ceil(self.step.head_s / self.ui)) + 2
        self.t_first = start_phase_ui * UI - self.history_bits * self.ui
        self.bit_count = 0
        self.last_level = None
        self.last_edge_s = -np.inf
        self.change_history = np.zeros(0)
        self.tail_spacing = self.ui / TAIL_POINTS_PER_UI
        self.tail_kernel = None
        self.tail_store = GrowingArray()
        self.tail = self.tail_store.view
        self.tail_dropped = 0                   # tail points before tail[0]
        self.tail_index = np.zeros(0)
        self.prbs_seed = None
        self.sent = []
        self.noise_store = GrowingArray()

        # Bits that differ from the one before. Entry 0 stands before them all, with no
        # change and the level before the first kept transition.
        self.transition_time_store = GrowingArray()
        self.transition_change_store = GrowingArray()
        self.transition_level_store = GrowingArray()
        self.transition_times = self.transition_time_store.view
        self.transition_levels = self.transition_level_store.view
        self.shortest_gap_s = np.inf
        self.window = SPAN_INDEX[:, :1]
        self.kept_from_s = -np.inf              # evaluate() holds no bits before this
        self.next_trim_s = TRIM_EVERY_UI * UI

        # zero crossings of the slicer input, searched on a coarse grid
        self.grid_time = -2 * UI
        self.crossings = np.zeros(0)

        self.time_s = 0.0
        self.received = []
        self.sampled_list = []
        self.pending_bases = []                 # (start + instant, data offsets) of words not in sampled_list
        self.pending = Word(0, 0, 0, 0)
        offsets = params.offsets_v
        self.thresholds = np.array([offsets["d0"], offsets["e90"], offsets["d180"], offsets["e270"]] * 4
                                   + [offsets["scan"]] * 4)
        self.scan_code = (0, 0)
        self.geometries = {}
        self.last_e270 = 0
        self.last_state = 0                     # s0 + 2 s1

    # SLICER INPUT

    def _pattern_bits(self, count):
        if self.pattern in ("prbs7", "prbs31"):
            order = 7 if self.pattern == "prbs7" else 31
            bits = prbs.prbs(order, count, self.prbs_seed)
            self.prbs_seed = sum(bit << k for k, bit in enumerate(reversed(bits[-order:])))
            return bits
        return [1 if self.pattern == "ones" else 0] * count

    def _add_bits(self):
        start = self.bit_count
        bits = self._pattern_bits(CHUNK_BITS)
        self.sent.extend(bits)
        nominal = self.t_first + np.arange(start, start + CHUNK_BITS) * self.ui
        times = nominal + self.sj_amplitude_s * np.sin(2 * np.pi * self.sj_hz * nominal + self.sj_phase)
        if self.rj_s > 0:
            times = times + self.jitter_rng.normal(0.0, self.rj_s, CHUNK_BITS)
        levels = 2.0 * np.asarray(bits) - 1.0
        if start == 0:
            self.last_level = levels[0]
            self.transition_times = self.transition_time_store.append([-np.inf])
            self.transition_change_store.append([0.0])
            self.transition_levels = self.transition_level_store.append(levels[:1])
        changes = np.diff(levels, prepend=self.last_level)
        self.bit_count += CHUNK_BITS
        self.last_level = levels[-1]
        self.last_edge_s = times[-1]

        moved = np.flatnonzero(changes)
        if len(moved):
            previous = self.transition_times[-1]
            gaps = np.diff(times[moved], prepend=previous)
            self.shortest_gap_s = min(self.shortest_gap_s, float(gaps.min()))
            if self.shortest_gap_s <= 0:
                raise ModelError("the random jitter puts a data edge before the one it follows")
            # most transitions one head can hold, so a fixed window of them covers every sample
            width = int(self.step.head_s / self.shortest_gap_s) + 2
            if width > SPAN_INDEX.shape[1]:
                raise ModelError(f"the random jitter crowds {width} data edges into one step response")
            self.window = SPAN_INDEX[:, :width]
        self.transition_times = self.transition_time_store.append(times[moved])
        self.transition_change_store.append(changes[moved])
        self.transition_levels = self.transition_level_store.append(levels[moved])
        self._extend_tail(changes)

    def _extend_tail(self, changes):
        """Tail of r convolved with the bit changes on the jitter-free grid, one polyphase branch a point."""
        points = TAIL_POINTS_PER_UI
        if self.tail_kernel is None:
            kernel = self.step.r(np.arange(int(np.ceil(self.step.length_s / self.tail_spacing)) + points)
                                 * self.tail_spacing, head=False)
            taps = int(np.ceil(len(kernel) / points))
            kernel = np.concatenate((kernel, np.zeros(taps * points - len(kernel))))
            self.tail_kernel = kernel.reshape(taps, points)
        kernel = self.tail_kernel
        history = self.change_history[-len(kernel):]
        changes = np.concatenate((history, changes))
        self.change_history = changes
        block = np.empty((len(changes) - len(history), points))
        for phase in range(points):
            block[:, phase] = np.convolve(changes, kernel[:, phase])[len(history):len(changes)]
        self.tail = self.tail_store.append(block.ravel())
        if len(self.tail_index) < len(self.tail):
            self.tail_index = np.arange(2 * len(self.tail), dtype=float)

    def _trim(self, before_s):
        """Drop the transitions and tail points that no time from before_s on can reach."""
        step = self.step
        old = int(self.transition_times.searchsorted(before_s - step.head_s - TRIM_MARGIN_UI * UI)) - 1
        if old > 0:
            level = self.transition_levels[old]
            for store in (self.transition_time_store, self.transition_change_store,
                          self.transition_level_store):
                store.drop(1, old)
            self.transition_level_store.store[0] = level
            self.transition_times = self.transition_time_store.view
            self.transition_levels = self.transition_level_store.view
        kept_from = before_s - TRIM_MARGIN_UI * UI
        points = int((kept_from - self.t_first) / self.tail_spacing) - 1 - self.tail_dropped
        if points > 0:
            self.tail = self.tail_store.drop(0, points)
            self.tail_dropped += points
        self.kept_from_s = kept_from

    def evaluate(self, t):
        """Slicer input at times t from the bits, with no grid in between."""
        t = np.atleast_1d(np.asarray(t, dtype=float))
        if len(t) and t.min() < self.kept_from_s:
            raise ModelError(f"the lane has dropped the bits before {self.kept_from_s * 1e9:.3f} ns")
        if self.pattern == "idle":
            return np.zeros_like(t)
        if self.pattern == "noise":
            while self.noise_store.size * UI / NOISE_POINTS_PER_UI < t.max() + UI:
                self.noise_store.append(
                    self.noise_rng.normal(0.0, NOISE_RMS_V, CHUNK_BITS * NOISE_POINTS_PER_UI))
            return interpolate(self.noise_store.view, t / (UI / NOISE_POINTS_PER_UI))
        while self.last_edge_s < t.max() + 2 * self.ui:
            self._add_bits()

        # Only the transitions are summed. Entry 0 (no change) stands in for those past t.
        step = self.step
        times = self.transition_times
        latest = times.searchsorted(t, side="right")
        recent = times.searchsorted(t - step.head_s, side="right")
        level = self.transition_levels[latest - 1] * step.final
        span = int((latest - recent).max()) if len(t) else 0
        block = max(EVALUATION_BLOCK // max(span, 1), 1)
        for first in range(0, len(t) if span else 0, block):
            part = slice(first, first + block)
            index = recent[part, None] + SPAN_INDEX[:, :span]
            index[index >= latest[part, None]] = 0
            position = np.minimum((t[part, None] - times[index]) / step.step_s, step.head_last)
            base = position.astype(np.intp)
            head = step.head[base] + (position - base) * step.head_slope[base]
            level[part] += (self.transition_change_store.view[index] * head).sum(axis=1)
        position = (t - self.t_first) / self.tail_spacing - self.tail_dropped
        return level + interpolate(self.tail, position)

    def _grid_values(self, t):
        """evaluate() at sorted times, such as the crossing search's grid.

        Each transition adds its head to the times it reaches, which costs about half as
        much as gathering the transitions of every time.
        """
        if self.pattern in ("idle", "noise"):
            return self.evaluate(t)
        if t[0] < self.kept_from_s:
            raise ModelError(f"the lane has dropped the bits before {self.kept_from_s * 1e9:.3f} ns")
        while self.last_edge_s < t[-1] + 2 * self.ui:
            self._add_bits()

        step = self.step
        times = self.transition_times
        first = times.searchsorted(t[0] - step.head_s, side="right")
        last = times.searchsorted(t[-1], side="right")
        edges = times[first:last]
        lows = t.searchsorted(edges)
        highs = (t - step.head_s).searchsorted(edges)
        reach = SPAN_INDEX[:, :int((highs - lows).max())] if len(edges) else SPAN_INDEX[:, :0]
        index = lows[:, None] + reach
        inside = index < highs[:, None]
        index = np.minimum(index, highs[:, None] - 1)
        position = np.minimum((t[index] - edges[:, None]) / step.step_s, step.head_last)
        base = position.astype(np.intp)
        head = step.head[base] + (position - base) * step.head_slope[base]
        weights = head * (self.transition_change_store.view[first:last, None] * inside)
        total = np.bincount(index.ravel(), weights.ravel(), minlength=len(t))
        level = self.transition_levels[times.searchsorted(t, side="right") - 1] * step.final + total
        return level + interpolate(self.tail, (t - self.t_first) / self.tail_spacing - self.tail_dropped)

    def _bisect(self, low_t, high_t, rising):
        """Narrow each interval that holds a crossing, CROSSING_BISECTIONS times."""
        if self.pattern in ("idle", "noise"):
            for _ in range(CROSSING_BISECTIONS):
                middle = 0.5 * (low_t + high_t)
                after = (self.evaluate(middle) > 0) == rising
                high_t = np.where(after, middle, high_t)
                low_t = np.where(after, low_t, middle)
            return low_t, high_t

        # every transition that one interval can reach, gathered once for all the steps
        step = self.step
        times = self.transition_times
        first = times.searchsorted(low_t - step.head_s, side="right")
        count = times.searchsorted(high_t, side="right") - first
        reach = SPAN_INDEX[:, :int(count.max())]
        index = np.minimum(first[:, None] + reach, (first + count - 1)[:, None])
        edges = times[index]
        changes = self.transition_change_store.view[index] * (reach < count[:, None])
        before = self.transition_levels[first - 1]
        for _ in range(CROSSING_BISECTIONS):
            middle = 0.5 * (low_t + high_t)
            passed = edges <= middle[:, None]
            live = passed & (edges > (middle - step.head_s)[:, None])
            position = np.minimum((middle[:, None] - edges) / step.step_s, step.head_last)
            base = position.astype(np.intp)
            head = step.head[base] + (position - base) * step.head_slope[base]
            level = (before + (changes * passed).sum(axis=1)) * step.final
            tail = np.interp((middle - self.t_first) / self.tail_spacing - self.tail_dropped,
                             self.tail_index[:len(self.tail)], self.tail)
            after = (level + (changes * live * head).sum(axis=1) + tail > 0) == rising
            high_t = np.where(after, middle, high_t)
            low_t = np.where(after, low_t, middle)
        return low_t, high_t

    def _extend(self, t_until):
        """Find the zero crossings of the slicer input up to past t_until, a chunk at a time."""
        while self.grid_time < t_until:
            times = self.grid_time + np.arange(CHUNK_BITS * GRID_PER_UI + 1) * GRID_S
            values = self._grid_values(times)
            self.grid_time = times[-1]

            # the limiting amplifier flips where the signal crosses zero, found by bisection
            # on the signal itself because a grid step is too coarse for an ideal pulse
            high = values > 0
            where = np.flatnonzero(high[:-1] != high[1:])
            low_t, high_t = times[where], times[where + 1]
            rising = high[where + 1]
            if len(where):
                low_t, high_t = self._bisect(low_t, high_t, rising)
            found = 0.5 * (low_t + high_t) + self.params.la_delay_s
            kept = self.crossings[np.searchsorted(self.crossings, self.time_s - 4 * UI):]
            self.crossings = np.concatenate((kept, found))

    def _samples(self, t, tail_position):
        """evaluate() for the few sample times of one word, once the bits reach past them."""
        step = self.step
        times = self.transition_times
        latest = times.searchsorted(t, side="right")
        index = times.searchsorted(t - step.head_s, side="right")[:, None] + self.window
        index[index >= latest[:, None]] = 0
        position = np.minimum((t[:, None] - times[index]) / step.step_s, step.head_last)
        base = position.astype(np.intp)
        head = step.head[base] + (position - base) * step.head_slope[base]
        tail = np.interp(tail_position, self.tail_index[:len(self.tail)], self.tail)
        return (self.transition_levels[latest - 1] * step.final
                + np.vecdot(self.transition_change_store.view[index], head) + tail)

    # DCO

    def frequency_hz(self, band, fine, prop_up=0, prop_dn=0):
        params = self.params
        if not (0 <= int(band) < params.bands and 0 <= int(fine) < FINE_CODES):
            raise ModelError(f"band {band} fine {fine} is outside the DCO's codes")
        if prop_up not in (0, 1) or prop_dn not in (0, 1):
            raise ModelError("prop_up and prop_dn must be 0 or 1")
        return float(params.f_hz[int(band), int(fine)]
                     * (1 + prop_up * params.prop_up_frac - prop_dn * params.prop_dn_frac))

    def _geometry(self, band, fine, prop_up, prop_dn, scan_sel):
        period = 1.0 / self.frequency_hz(band, fine, prop_up, prop_dn)
        offsets = (SAMPLE_POSITIONS + SCAN_SLOTS * SCAN_POSITIONS[scan_sel]) * period
        geometry = Geometry(period, 4 * period, offsets, offsets / self.tail_spacing, offsets[DATA_INDEX],
                            (RETIME_POSITIONS * period).tolist())
        self.geometries[band, fine, prop_up, prop_dn, scan_sel] = geometry
        return geometry

    # WORD

    def word(self, band, fine, prop_up=0, prop_dn=0, scan_sel=0, scan_offset=0, scan_offsign=0):
        if not (0 <= scan_sel < 8 and 0 <= scan_offset <= SCAN_CODES and scan_offsign in (0, 1)):
            raise ModelError(f"scan code {scan_sel}, {scan_offset}, {scan_offsign} is out of range")
        geometry = self.geometries.get((band, fine, prop_up, prop_dn, scan_sel))
        if geometry is None:
            geometry = self._geometry(band, fine, prop_up, prop_dn, scan_sel)
        period = geometry.period
        start = self.time_s
        end = start + geometry.duration
        if start > self.next_trim_s:
            self._trim(start)
            self.next_trim_s = start + TRIM_EVERY_UI * UI

        # samplers: D0, E90, D180, E270 of each slot, then the scan sampler
        instant = self.params.instant_s
        if self.grid_time < end + instant + GRID_S:
            self._extend(end + instant + GRID_S)
        base = start + instant
        times = base + geometry.offsets
        if self.pattern in ("idle", "noise"):
            values = self.evaluate(times)
        else:
            values = self._samples(times, geometry.tail_offsets + ((base - self.t_first) / self.tail_spacing
                                                                   - self.tail_dropped))
        if (scan_offset, scan_offsign) != self.scan_code:
            self.scan_code = (scan_offset, scan_offsign)
            self.thresholds[16:] = self.params.offsets_v["scan"] + (
                -1 if scan_offsign else 1) * SCAN_FULL_SCALE_V * scan_offset / SCAN_CODES
        data, edge, scan, last_e270 = ((values > self.thresholds) @ PACK_WEIGHTS).tolist()
        edge |= self.last_e270
        self.last_e270 = last_e270

        # DET flops on every crossing in this word, retimed on ck0 and ck4
        crossings = self.crossings
        first = crossings.searchsorted(start)
        last = crossings.searchsorted(end)
        if last > first:
            state = self.last_state
            found = crossings[first:last].tolist()
            count = len(found)
            next_crossing = 0
            retimed = 0
            for slot, offset in enumerate(geometry.retime_offsets):
                retime_s = start + offset
                while next_crossing < count and found[next_crossing] < retime_s:
                    state = STATE_CODE_LIST[math.floor((found[next_crossing] - start) / period * 8) % 8]
                    next_crossing += 1
                retimed |= state << (2 * slot)
            self.last_state = STATE_CODE_LIST[math.floor((found[-1] - start) / period * 8) % 8]
        else:
            retimed = HELD_STATE_WORDS[self.last_state]

        self.received.extend(DATA_BITS[data])
        self.pending_bases.append((base, geometry.data_offsets))
        self.time_s = end
        returned, self.pending = self.pending, Word(data, edge, retimed, scan)
        return returned

    @property
    def sampled(self):
        """Sent-bit index under each received bit."""
        if self.pending_bases:
            bases = np.array([base for base, _ in self.pending_bases])
            offsets = np.array([offsets for _, offsets in self.pending_bases])
            times = bases[:, None] + offsets
            position = (times - self.t_first - self.step.crossing_s) / self.ui
            self.sampled_list.extend(np.floor(position).astype(np.intp).ravel().tolist())
            self.pending_bases = []
        return self.sampled_list

    def bit_errors(self, first, count):
        """Received bits first to first + count that differ from the sent bit each one sampled.

        A received bit belongs to the sent bit whose jitter-free interval, delayed to the
        step's 50 % point, holds its sampling instant, so a slip of the recovered clock
        is counted where it happens and no alignment search is needed.
        """
        if not (0 <= first and count > 0 and first + count <= len(self.received)):
            raise ModelError(f"bits {first} to {first + count} lie outside the {len(self.received)} received")
        index = np.asarray(self.sampled[first:first + count])
        if self.pattern not in ("prbs7", "prbs31", "zeros", "ones") or index.min() < 0 \
                or index.max() >= len(self.sent):
            raise ModelError("the received bits have no sent bits to compare with")
        sent = np.asarray(self.sent)[index]
        return int(np.count_nonzero(np.asarray(self.received[first:first + count]) != sent))

    @property
    def sent_bits(self):
        return list(self.sent)

    @property
    def received_bits(self):
        return list(self.received)

    def states_of(self, word):
        bits = unpack(word.state, 16)
        return [(bits[2 * k], bits[2 * k + 1]) for k in range(8)]


# EYE

EYE_PERIODS = 3


def eye(params, pattern="prbs7", mask_mv=120, bins=64):
    """Slicer-input eye of the model, folded on the bit clock as the lane bench folds its own.

    The waveform carries no jitter, no frequency offset and no sampler offset,
    and the first period of the pattern fills the channel before the fold.
    """
    lane = LaneModel(params, pattern=pattern)
    period = 127 if pattern == "prbs7" else 1024
    first = lane.history_bits + period
    count = EYE_PERIODS * period
    step = UI / bins / 4
    t_start = lane.t_first + lane.history_bits * UI
    t = t_start + np.arange(int((first + count + 2 - lane.history_bits) * UI / step)) * step
    v = lane.evaluate(t)
    bits = lane.sent[lane.history_bits:first + count]
    delay = measure.estimate_delay(t, v, UI, t_start, bits, max_delay_ui=HEAD_UI)
    t_from = t_start + (first - lane.history_bits) * UI + delay
    t_to = t_from + (count - 8) * UI
    return measure.eye(t, v, UI, t_start + delay, bits, t_from, t_to, mask_mv=mask_mv, bins=bins)


# FREQUENCY ACQUISITION
# The first-order loop of section III of "A Four State Rotational Frequency
# Detector for Fast Frequency Acquisition": the fine pull-in on one band from a
# set offset, both detectors at the same gain a pulse, with no band move and no
# phase loop.  The fine code is the integrator through a first-order
# sigma-delta, as in the RTL, so that the error can fall below one fine step.

WINDOW_WORDS = 320
PULSES_PER_WINDOW = 4 * 8 * WINDOW_WORDS      # four-state pulses a window for a unit frequency error
WINDOW_GAIN = 0.1
ACQUIRE_WINDOWS = 1000                        # about 2 ms, far past training's time-outs
ACQUIRED_FRACTION = 0.002
FIT_FROM = 0.8
FIT_TO = 0.05
FIT_POINTS = 3
START_OFFSETS = {"plus1": 0.01, "minus3": -0.03, "plus3": 0.03}
INTEGRATOR_TOP = FINE_CODES - 1 + 4095 / 4096
BAND_SEARCH_NET_LIMIT = 12                    # reset value of the RTL's NET_LIMIT
DETECTORS = {"four_state": detector.four_state, "two_state": detector.two_state}


def fine_frequency_hz(params, band, code):
    """Mean frequency of a fractional fine code, linear between codes."""
    return float(np.interp(code, np.arange(FINE_CODES), params.f_hz[band]))


def acquisition_band(params):
    """The band whose mid fine code lies nearest half the data rate."""
    return int(np.argmin(np.abs(params.f_hz[:, FINE_CODES // 2] - F_TARGET)))


def fine_step(params, band):
    """Mean fractional frequency step of one fine code across a band."""
    return float((params.f_hz[band, -1] / params.f_hz[band, 0]) ** (1 / (FINE_CODES - 1)) - 1)


def acquisition_gain(params, band, window_gain=WINDOW_GAIN):
    """Fine codes a net pulse that take window_gain of the frequency error off in one four-state window."""
    step = fine_step(params, band)
    if not step > 0:
        raise ModelError(f"band {band} does not rise with the fine code")
    return window_gain / (PULSES_PER_WINDOW * step)


def acquisition_starts(params, band, offsets=START_OFFSETS):
    """Start fine codes: the code nearest each offset from the rate, and the band's edge.

    The edge is fine code 0 or 63, whichever lies farther from the rate.
    """
    row = params.f_hz[band]
    starts = {name: int(np.argmin(np.abs(row - F_TARGET * (1 + offset)))) for name, offset in offsets.items()}
    starts["edge"] = 0 if abs(row[0] / F_TARGET - 1) > abs(row[-1] / F_TARGET - 1) else FINE_CODES - 1
    return starts


def error_trace(times, errors):
    try:
        times = np.asarray(times, dtype=float)
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("a trace must hold numbers") from None
    if times.ndim != 1 or errors.ndim != 1 or len(times) != len(errors) or len(times) < 2:
        raise ModelError("a trace needs at least two times and as many frequency errors")
    if not (np.isfinite(times).all() and np.isfinite(errors).all()):
        raise ModelError("the trace holds a value that is not finite")
    if (np.diff(times) <= 0).any():
        raise ModelError("the trace's times do not increase")
    if errors[0] == 0:
        raise ModelError("the trace starts with no frequency error")
    return times, errors


def fit_time_constant(times, errors, fit_from=FIT_FROM, fit_to=FIT_TO):
    """Time constant of a decaying frequency error, in the units of times.

    log |error| is fitted by least squares against time from the first point at or
    below fit_from of the start error to the first at or below fit_to, both included.
    """
    times, errors = error_trace(times, errors)
    ratio = np.abs(errors) / abs(errors[0])
    below_from = np.flatnonzero(ratio <= fit_from)
    below_to = np.flatnonzero(ratio <= fit_to)
    if not len(below_to):
        raise ModelError(f"the error never falls to {fit_to:g} of its start")
    first, last = int(below_from[0]), int(below_to[0])
    if last - first + 1 < FIT_POINTS:
        raise ModelError(f"{last - first + 1} points between {fit_from:g} and {fit_to:g} of the start error, "
                         f"need {FIT_POINTS}")
    span = ratio[first:last + 1]
    if not (span > 0).all():
        raise ModelError("the error passes through zero inside the fit")
    slope = np.polyfit(times[first:last + 1], np.log(span), 1)[0]
    if not slope < 0:
        raise ModelError("the error does not decay over the fit")
    return float(-1 / slope)


def entry_time(times, errors, fraction=ACQUIRED_FRACTION):
    """First time at which |error| lies within fraction, or None."""
    times, errors = error_trace(times, errors)
    inside = np.flatnonzero(np.abs(errors) < fraction)
    return float(times[inside[0]]) if len(inside) else None


class PullIn(NamedTuple):
    acquired: bool
    time_constant_s: float   # NaN when not acquired
    entry_s: float           # NaN when not acquired
    trace: list              # (time_s, integrator, error, net) at each window boundary, start first


def pull_in(params, detector_name, band, start_fine, gain, ppm=0.0, seed=1, window_words=WINDOW_WORDS,
            max_windows=ACQUIRE_WINDOWS, pattern="prbs7"):
    """Fine pull-in on one band; acquired once the error has reached both FIT_TO of its start and
    ACQUIRED_FRACTION within max_windows."""
    if detector_name not in DETECTORS:
        raise ModelError(f"unknown detector {detector_name!r}, use one of {', '.join(DETECTORS)}")
    if not (0 <= band < params.bands and 0 <= start_fine < FINE_CODES):
        raise ModelError(f"band {band} fine {start_fine} is outside the DCO's codes")
    count = DETECTORS[detector_name]
    lane = LaneModel(params, pattern=pattern, ppm=ppm, seed=seed)
    target = F_TARGET * (1 + ppm * 1e-6)
    integrator = float(start_fine)
    modulator = 0.0
    start_error = fine_frequency_hz(params, band, integrator) / target - 1
    if start_error == 0:
        raise ModelError("the start code lies on the rate")

    # the first word returned is the lane's empty pipeline
    lane.word(band, int(start_fine))
    start_s = lane.time_s
    trace = [(0.0, integrator, start_error, 0)]
    states = []
    for _ in range(max_windows):
        for _ in range(window_words):
            whole = int(integrator)
            modulator += integrator - whole
            carry = int(modulator >= 1)
            modulator -= carry
            states += lane.states_of(lane.word(band, min(whole + carry, FINE_CODES - 1)))
        net = count(states)[2]
        states = states[-1:]
        integrator = min(max(integrator + gain * net, 0.0), INTEGRATOR_TOP)
        error = fine_frequency_hz(params, band, integrator) / target - 1
        trace.append((lane.time_s - start_s, integrator, error, net))
        if abs(error) <= FIT_TO * abs(start_error) and abs(error) < ACQUIRED_FRACTION:
            break

    times = [row[0] for row in trace]
    errors = [row[2] for row in trace]
    entry = entry_time(times, errors)
    if entry is None or not (np.abs(errors) <= FIT_TO * abs(start_error)).any():
        return PullIn(False, math.nan, math.nan, trace)
    return PullIn(True, fit_time_constant(times, errors), entry, trace)


class BandSearch(NamedTuple):
    band: int
    time_s: float
    settled: bool            # False when the search ran out of windows
    trace: list              # (time_s, band, net) at the end of each window


def band_search(params, start_band, start_fine, ppm=0.0, seed=1, window_words=WINDOW_WORDS,
                net_limit=BAND_SEARCH_NET_LIMIT, pattern="prbs7"):
    """The RTL's band search on the model's four-state count.

    One window a band at the start fine code, then a step towards the rate on the
    count's sign. The search stops where the count falls below net_limit, where it
    changes sign (the band of the smaller count is kept) or at a band limit.
    """
    lane = LaneModel(params, pattern=pattern, ppm=ppm, seed=seed)
    band = int(start_band)
    lane.word(band, int(start_fine))
    start_s = lane.time_s
    states = []
    previous = None
    trace = []
    for _ in range(params.bands):
        for _ in range(window_words):
            states += lane.states_of(lane.word(band, int(start_fine)))
        net = detector.four_state(states)[2]
        states = states[-1:]
        time_s = lane.time_s - start_s
        trace.append((time_s, band, net))
        up = net >= 0
        if abs(net) < net_limit:
            return BandSearch(band, time_s, True, trace)
        if previous is not None and up != previous[1]:
            if previous[2] < abs(net):
                band = previous[0]
            return BandSearch(band, time_s, True, trace)
        step = 1 if up else -1
        if not 0 <= band + step < params.bands:
            return BandSearch(band, time_s, True, trace)
        previous = (band, up, abs(net))
        band += step
    return BandSearch(band, lane.time_s - start_s, False, trace)


def nearest_code(params, frequency_hz):
    """(band, fine) whose frequency is nearest the given one."""
    index = int(np.argmin(np.abs(params.f_hz - frequency_hz)))
    return divmod(index, FINE_CODES)


def read_curve(path):
    """f(band, fine) in Hz from a text file of one band a row, commas between codes, # comments."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the curve {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        try:
            rows.append([float(value) for value in line.split(",")])
        except ValueError:
            raise ModelError(f"line {number} of {path} is not a list of numbers") from None
    if len(rows) not in (8, 16) or any(len(row) != FINE_CODES for row in rows):
        raise ModelError(f"{path} must hold 8 or 16 rows of {FINE_CODES} codes")
    f_hz = np.array(rows)
    if not (np.isfinite(f_hz).all() and (f_hz > 0).all()):
        raise ModelError(f"{path} holds a frequency that is not positive and finite")
    return f_hz


# NET COUNT AGAINST OFFSET

SWEEP_WORDS = 160
SWEEP_FINE = (0, 16, 32, 48, 63)
SWEEP_DEAD_ZONE = 0.005      # offsets this close to the rate are not judged
SWEEP_RANGE = 0.30


class SweepPoint(NamedTuple):
    band: int
    fine: int
    offset: float            # DCO frequency over half the data rate, minus 1
    net: int


def count_sweep(params, ppm=0.0, fine_codes=SWEEP_FINE, words=SWEEP_WORDS, seed=1,
                detector_name="four_state", span=SWEEP_RANGE):
    """Net count of one window at each code whose offset lies within span."""
    target = F_TARGET * (1 + ppm * 1e-6)
    points = []
    for band in range(params.bands):
        for fine in fine_codes:
            offset = params.f_hz[band, fine] / target - 1
            if abs(offset) > span:
                continue
            lane = LaneModel(params, ppm=ppm, seed=seed)
            lane.word(band, fine)
            states = []
            for _ in range(words):
                states += lane.states_of(lane.word(band, fine))
            points.append(SweepPoint(band, fine, float(offset), DETECTORS[detector_name](states)[2]))
    return points


def sweep_margin(points, dead_zone=SWEEP_DEAD_ZONE):
    """The judged point with the least count in the right direction, and whether all are right.

    A slow DCO (offset below zero) must count up and a fast one down.
    """
    judged = [point for point in points if abs(point.offset) >= dead_zone]
    if not judged:
        raise ModelError("no sweep point lies outside the dead zone")
    worst = min(judged, key=lambda point: -np.sign(point.offset) * point.net)
    return worst, bool(-np.sign(worst.offset) * worst.net > 0)


# BATHTUB
# BER against the sampling phase, estimated from the pulse: every bit of one
# PRBS7 period is sampled with the whole waveform moved by the jitter, the sum
# of a Gaussian (random jitter) and the arcsine density of a sinusoid (the
# sinusoidal jitter's peak).  The sampler's offset shifts the threshold.  No
# amplitude noise and no wander of the recovered clock are included.

BATHTUB_PHASES = 64
JITTER_POINTS_PER_UI = 512


def jitter_density(rj_ui_rms, sj_uipp, spacing=1 / JITTER_POINTS_PER_UI, sigmas=12):
    """Offsets in UI and their probabilities for random plus sinusoidal jitter."""
    half = sj_uipp / 2
    reach = half + sigmas * rj_ui_rms + spacing
    offsets = np.arange(-np.ceil(reach / spacing), np.ceil(reach / spacing) + 1) * spacing
    if half > 0:
        phase = (np.arange(1024) + 0.5) / 1024 * 2 * np.pi
        sinusoid = np.histogram(half * np.sin(phase), bins=len(offsets),
                                range=(offsets[0] - spacing / 2, offsets[-1] + spacing / 2))[0].astype(float)
    else:
        sinusoid = (np.abs(offsets) < spacing / 2).astype(float)
    sinusoid /= sinusoid.sum()
    if rj_ui_rms > 0:
        gaussian = np.exp(-0.5 * (offsets / rj_ui_rms) ** 2)
        density = np.convolve(sinusoid, gaussian / gaussian.sum(), mode="same")
    else:
        density = sinusoid
    return offsets, density / density.sum()


def bathtub(params, rj_ui_rms=0.02, sj_uipp=0.2, phases=BATHTUB_PHASES, samplers=("d0", "d180")):
    """(phase in UI from the eye centre, {sampler: BER}) over one PRBS7 period.

    One UI of phases is taken, so it can be rotated.  The centre is the middle
    of the run of phases at which a sampler without offset has its least BER
    (within a factor of ten, or below 1e-12).
    """
    lane = LaneModel(params, pattern="prbs7")
    first = lane.history_bits + 127
    lane.evaluate([lane.t_first + (first + 130) * UI])
    bits = np.asarray(lane.sent[first:first + 127])
    jitter, weight = jitter_density(rj_ui_rms, sj_uipp)
    phase = (np.arange(phases) + 0.5) / phases - 0.5
    centre = lane.t_first + np.arange(first, first + 127) * UI + lane.step.centre_s
    times = centre[:, None, None] + (phase[None, :, None] + jitter[None, None, :]) * UI
    values = lane.evaluate(times.ravel()).reshape(times.shape)

    def error_rate(threshold):
        wrong = np.where(bits[:, None, None] == 1, values <= threshold, values > threshold)
        return (wrong * weight[None, None, :]).sum(axis=2).mean(axis=0)

    reference = error_rate(0.0)
    good = reference <= max(10 * reference.min(), 1e-12)
    best = int(np.argmin(reference))
    before = after = 0
    while not good.all() and good[(best - before - 1) % phases]:
        before += 1
    while not good.all() and good[(best + after + 1) % phases]:
        after += 1
    shift = int(round((phases - 1) / 2 - (best + (after - before) / 2)))
    return phase, {name: np.roll(error_rate(params.offsets_v[name]), shift) for name in samplers}
