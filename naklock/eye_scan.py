from typing import NamedTuple

import numpy as np

PHASES = 8
STEP_UI = 0.25
OFFSET_CODES = 63
OFFSET_FULL_SCALE_MV = 182.9      # code 63 at typical, scan_offset bench on the schematic
OFFSET_LSB_MV = OFFSET_FULL_SCALE_MV / OFFSET_CODES
OFFSET_POINTS = 16
COUNT_FULL = 255

# REGISTERS

SCAN_WORDS = 0x0D
SCAN_RANGE = 0x0E
SCAN_STATUS = 0x1E
SCAN_COUNT = 0x1F              # a write releases the held point
SCAN_START = 1 << 4
SCAN_STOP = 1 << 5

# LANE ALIGNMENT
# The phase mux delays ck_scan by about 0.36 UI (290 ps at typical), so each scan bit is compared
# with the data bit whose sample is nearest the delayed one, not the nominal one. DATA_LAG[k] is
# the compared bit's place in the data stream past data[2j], for scan[j] at scan_sel k. Lag 2 of
# slot 3 reaches bit 0 of the next demux word. scan_cap retimes phases 6, 7, 0 and 1 on ck4, which
# takes 6 and 7 from the slot before, so they line up with data[2j] again.
MUX_DELAY_UI = 0.36
DATA_LAG = (0, 1, 1, 1, 1, 2, 0, 0)
CAPTURE_ON_CK4 = (1, 1, 0, 0, 0, 0, 1, 1)
SCAN_POSITION_UI = {phase: phase * STEP_UI + MUX_DELAY_UI - 2 * (phase >= 6) for phase in range(PHASES)}
EYE_PHASES = {"d0": (5, 6, 7, 0), "d180": (1, 2, 3, 4)}    # in the order of their samples
EYE_CENTRES = {"d0": 7, "d180": 3}


class EyeScanError(ValueError):
    pass


def _phase(scan_sel):
    if isinstance(scan_sel, bool) or not isinstance(scan_sel, (int, np.integer)) or not 0 <= scan_sel < PHASES:
        raise EyeScanError(f"phase {scan_sel!r} is not one of 0 to {PHASES - 1}")
    return int(scan_sel)


def captured_on_ck4(scan_sel):
    """The capture mux's select (scan_cap) for a phase."""
    return bool(CAPTURE_ON_CK4[_phase(scan_sel)])


def data_lag(scan_sel):
    return DATA_LAG[_phase(scan_sel)]


def compared_bit(scan_sel, slot):
    """Index in the data stream, from data[0] of the scan bit's own word, of the bit that
    scan[slot] is compared with (8 is bit 0 of the next word)."""
    if isinstance(slot, bool) or slot not in range(4):
        raise EyeScanError(f"slot {slot!r} is out of range")
    return 2 * slot + data_lag(scan_sel)


def range_word(first, step, points):
    """SCAN_RANGE value for offset codes first, first + step, ... over `points` codes."""
    if not (-64 <= first <= 63 and 0 <= step <= 15 and 1 <= points <= OFFSET_POINTS):
        raise EyeScanError(f"offset range {first}, {step}, {points} cannot be set")
    return ((points - 1) << 12) | (step << 8) | (first & 0x7F)


def scan_status(value):
    """Fields of a SCAN_STATUS value."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= 0xFFFF:
        raise EyeScanError(f"SCAN_STATUS value {value!r} is not a 16-bit word")
    if value & 0xF8:
        raise EyeScanError(f"SCAN_STATUS value {value:#06x} sets reserved bits")
    return {"active": value & 1, "done": (value >> 1) & 1, "ready": (value >> 2) & 1, "point": value >> 8}


def offset_codes(first, step, points):
    """Offset codes that the sequencer steps through, held at the DAC's ends."""
    range_word(first, step, points)
    codes = []
    code = max(first, -OFFSET_CODES)
    for _ in range(points):
        codes.append(code)
        code = min(code + step, OFFSET_CODES)
    return codes


# COUNT MAP

def count_map(sequence, points):
    """Counts in the order the sequencer holds its points, as one row an offset code."""
    total = PHASES * points
    if not 1 <= points <= OFFSET_POINTS:
        raise EyeScanError(f"{points} offset points cannot be scanned")
    if len(sequence) != total:
        raise EyeScanError(f"{len(sequence)} counts for {total} points")
    for count in sequence:
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or not 0 <= count <= COUNT_FULL:
            raise EyeScanError(f"count {count!r} must be a whole number from 0 to {COUNT_FULL}")
    return [[int(count) for count in sequence[row * PHASES:(row + 1) * PHASES]] for row in range(points)]


class Eye(NamedTuple):
    eye: str
    centre_phase: int
    low_code: int
    high_code: int
    height_codes: int
    height_mv: float
    centre_code: float
    row_code: int
    open_phases: tuple
    width_steps: int
    width_ui: float


def check_map(counts, codes):
    counts = np.asarray(counts)
    codes = np.asarray(codes)
    if counts.ndim != 2 or counts.shape[1] != PHASES:
        raise EyeScanError(f"the count map has shape {counts.shape}, need (offsets, {PHASES})")
    if codes.ndim != 1 or len(codes) != counts.shape[0] or len(codes) == 0:
        raise EyeScanError(f"{len(np.atleast_1d(codes))} offset codes for {counts.shape[0]} rows")
    for name, values in (("counts", counts), ("codes", codes)):
        if values.dtype.kind not in "iu":
            if values.dtype.kind != "f" or not np.isfinite(values).all() or (values != np.round(values)).any():
                raise EyeScanError(f"{name} must be whole numbers")
    counts = counts.astype(np.int64)
    codes = codes.astype(np.int64)
    if (counts < 0).any() or (counts > COUNT_FULL).any():
        raise EyeScanError(f"counts must lie between 0 and {COUNT_FULL}")
    if (np.abs(codes) > OFFSET_CODES).any():
        raise EyeScanError(f"offset codes must lie within +-{OFFSET_CODES}")
    steps = np.diff(codes)
    if len(codes) > 1 and (steps[0] <= 0 or (steps != steps[0]).any()):
        raise EyeScanError("offset codes must rise in equal steps")
    return counts, codes


def longest_run(flags):
    """First index and length of the longest run of True, the earliest among equals."""
    best = (0, 0)
    start = None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best[1]:
                best = (start, index - start)
            start = None
    return best


def scan_eye(counts, codes, eye="d0", limit=0):
    """Height at the tallest phase of one eye and width at that column's middle code.

    A point is open when its count is at most `limit`. The height is the longest run of
    open codes in the column, each code standing for one code step. The width is the
    longest run of open phases, in the order of their samples, at the offset code nearest
    the middle of that run.
    """
    counts, codes = check_map(counts, codes)
    if eye not in EYE_PHASES:
        raise EyeScanError(f"eye {eye!r} must be one of {', '.join(EYE_PHASES)}")
    if limit < 0 or limit >= COUNT_FULL:
        raise EyeScanError(f"limit {limit} must lie between 0 and {COUNT_FULL - 1}")
    code_step = int(codes[1] - codes[0]) if len(codes) > 1 else 1
    phases = EYE_PHASES[eye]
    open_points = counts <= limit

    # tallest column, the data phase among equals
    runs = {phase: longest_run(open_points[:, phase]) for phase in phases}
    tallest = max(run[1] for run in runs.values())
    candidates = [phase for phase in phases if runs[phase][1] == tallest]
    centre_phase = EYE_CENTRES[eye] if EYE_CENTRES[eye] in candidates else candidates[0]
    first, length = runs[centre_phase]
    if length == 0:
        return Eye(eye, centre_phase, 0, 0, 0, 0.0, float("nan"), 0, (), 0, 0.0)
    low, high = int(codes[first]), int(codes[first + length - 1])
    height_codes = high - low + code_step
    centre_code = (low + high) / 2

    row = first + (length - 1) // 2
    row_open = [bool(open_points[row, phase]) for phase in phases]
    start, width = longest_run(row_open)
    return Eye(eye, centre_phase, low, high, height_codes, height_codes * OFFSET_LSB_MV, centre_code,
               int(codes[row]), tuple(phases[start:start + width]), width, width * STEP_UI)
