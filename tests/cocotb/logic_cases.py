import dataclasses
import json
import os
from pathlib import Path

import cocotb
import numpy as np

from naklock import cosim, eye_scan, model, prbs
from naklock.cosim import Harness

NOTES_ENV = "NAKLOCK_RTL_NOTES"
CURVE = Path(__file__).resolve().parent.parent / "cases" / "dco_curve" / "typical16.csv"
LOCK_LIMIT_US = 100.0
MAX_WINDOWS = cosim.MAX_WINDOWS
NOISE_SEEDS = 20
CLOCKWISE = [(0, 0), (0, 1), (1, 1), (1, 0)]    # quadrant order of a slow DCO, Freq_Up
PROPORTIONAL_LATENCY = 2                         # ck_div4 cycles from the word at the pins to prop_up
COUNT_LATENCY = 40                               # ck_div4 cycles past the second window, beyond the net count's 30


def note(case, **values):
    """Append one result line for the bench to print."""
    path = os.environ.get(NOTES_ENV)
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": case, **values}) + "\n")


def nominal():
    return dataclasses.replace(model.Params.nominal(band_width=4), f_hz=model.read_curve(CURVE))


def state_word(states):
    value = 0
    for slot, (s0, s1) in enumerate(states):
        value |= (s0 << (2 * slot)) | (s1 << (2 * slot + 1))
    return value


def nearest_code(params, target_hz):
    band, fine = np.unravel_index(np.argmin(np.abs(params.f_hz - target_hz)), params.f_hz.shape)
    return int(band), int(fine)


def ppm_for_offset(params, band, fine, offset):
    """Data-rate ppm that puts the DCO at (band, fine) `offset` above half the data rate."""
    rate = 2 * params.f_hz[band, fine] / (1 + offset)
    return (rate * model.UI - 1) * 1e6


async def window_counts(dut, states):
    """Up, down, net and jump counts of the second full window of a repeated state word."""
    word = state_word(states)
    harness = Harness(dut, source=lambda cycle: (0, 0, word, 0))
    await harness.reset()
    await harness.write(cosim.CONTROL, cosim.KP_ENABLE | cosim.RESTART)
    await harness.cycle(2 * cosim.WINDOW + COUNT_LATENCY)
    return {"up": await harness.read(cosim.UP), "down": await harness.read(cosim.DOWN),
            "net": cosim.signed16(await harness.read(cosim.NET)), "jumps": await harness.read(cosim.JUMPS)}


async def train_on(dut, params, max_windows=MAX_WINDOWS, start_band=None, start_fine=None, **lane):
    harness = Harness(dut, model.LaneModel(params, **lane))
    await harness.reset()
    result = await harness.train(start_band, start_fine, max_windows, lock_window=False)
    return harness, result


# ROTATION DETECTOR

@cocotb.test()
async def rotation_clockwise(dut):
    counts = await window_counts(dut, CLOCKWISE * 2)
    note("rotation_clockwise", **counts)
    assert counts == {"up": 8 * cosim.WINDOW, "down": 0, "net": 8 * cosim.WINDOW, "jumps": 0}, counts


@cocotb.test()
async def rotation_counter_clockwise(dut):
    counts = await window_counts(dut, CLOCKWISE[::-1] * 2)
    note("rotation_counter_clockwise", **counts)
    assert counts == {"up": 0, "down": 8 * cosim.WINDOW, "net": -8 * cosim.WINDOW, "jumps": 0}, counts


@cocotb.test()
async def rotation_quadrant_steps(dut):
    # Each pair of neighbouring quadrants alternates, so every word holds four steps each way
    expected = {"up": 4 * cosim.WINDOW, "down": 4 * cosim.WINDOW, "net": 0, "jumps": 0}
    misses = []
    for quadrant in range(4):
        here, after = CLOCKWISE[quadrant], CLOCKWISE[(quadrant + 1) % 4]
        counts = await window_counts(dut, [here, after] * 4)
        note("rotation_quadrant_steps", step=f"{here}->{after}", **counts)
        if counts != expected:
            misses.append((here, after, counts))
    assert not misses, misses


@cocotb.test()
async def rotation_opposite_jump(dut):
    misses = []
    for first, second in (((0, 0), (1, 1)), ((0, 1), (1, 0))):
        counts = await window_counts(dut, [first, second] * 4)
        note("rotation_opposite_jump", jump=f"{first}<->{second}", **counts)
        if counts != {"up": 0, "down": 0, "net": 0, "jumps": 8 * cosim.WINDOW}:
            misses.append((first, second, counts))
    assert not misses, misses


# IDLE AND NOISE

@cocotb.test()
async def idle_constant_bits(dut):
    misses = []
    for pattern in ("zeros", "ones"):
        harness, result = await train_on(dut, nominal(), pattern=pattern)
        note("idle_constant_bits", pattern=pattern, locked=result["locked"], failed=result["failed"],
             cause=result["cause"], elapsed_us=round(result["elapsed_us"], 2))
        if result["locked"] or not result["failed"] or result["cause"] != "idle":
            misses.append((pattern, result["locked"], result["cause"]))
    assert not misses, misses


@cocotb.test()
async def idle_opposite_offsets(dut):
    params = dataclasses.replace(nominal(), offsets_v={"d0": 0.01, "e90": 0.0, "d180": -0.01,
                                                       "e270": 0.0, "scan": 0.0})
    lane = model.LaneModel(params, pattern="idle")
    harness = Harness(dut, lane)
    await harness.reset()
    result = await harness.train(max_windows=MAX_WINDOWS, lock_window=False)
    stream = "".join(str(bit) for bit in lane.received_bits[:16])
    note("idle_opposite_offsets", stream=stream, locked=result["locked"], failed=result["failed"],
         cause=result["cause"])
    assert stream in ("01" * 8, "10" * 8), f"the samplers read {stream}, not a 1010 pattern"
    assert not result["locked"] and result["failed"] and result["cause"] == "idle", result


@cocotb.test()
async def noise_never_locks(dut):
    locked = []
    causes = {}
    for seed in range(1, NOISE_SEEDS + 1):
        _, result = await train_on(dut, nominal(), pattern="noise", seed=seed)
        if result["locked"]:
            locked.append(seed)
        causes[result["cause"]] = causes.get(result["cause"], 0) + 1
    note("noise_never_locks", seeds=NOISE_SEEDS, locked=len(locked), locked_seeds=locked, causes=causes)
    assert not locked, f"{len(locked)} of {NOISE_SEEDS} noise seeds locked: {locked}"


# LIVE PRBS7

@cocotb.test()
async def prbs7_small_offsets_lock(dut):
    params = nominal()
    band, fine = 8, 32
    misses = []
    for offset in (0.0, 1e-4, 5e-4, 5e-3):
        ppm = ppm_for_offset(params, band, fine, offset)
        _, result = await train_on(dut, params, pattern="prbs7", ppm=ppm, start_band=band, start_fine=fine)
        note("prbs7_small_offsets_lock", dco_offset_pct=offset * 100, ppm=round(ppm, 1),
             locked=result["locked"], failed=result["failed"], cause=result["cause"],
             lock_time_us=round(result["lock_time_us"], 2) if result["locked"] else None)
        if not result["locked"] or result["failed"]:
            misses.append((offset, result["cause"]))
    assert not misses, misses


@cocotb.test()
async def calibration_out_of_reach(dut):
    # Half the data rate sits 10 % below the lowest code of the curve
    params = nominal()
    ppm = round((2 * 0.9 * params.f_hz.min() * model.UI - 1) * 1e6)
    _, result = await train_on(dut, params, pattern="prbs7", ppm=ppm)
    note("calibration_out_of_reach", ppm=ppm, locked=result["locked"], failed=result["failed"],
         cause=result["cause"], band=result["band"], fine=result["fine"],
         elapsed_us=round(result["elapsed_us"], 2))
    assert not result["locked"] and result["failed"], result
    assert result["cause"].endswith("time-out"), result["cause"]


class BandRecord:
    """A lane that lists the band of every word."""

    def __init__(self, lane):
        self.lane = lane
        self.bands = []

    def word(self, band, *rest):
        self.bands.append(band)
        return self.lane.word(band, *rest)

    def __getattr__(self, name):
        return getattr(self.lane, name)


@cocotb.test()
async def band_limits_stop_search(dut):
    # The rate lies in band 8, above a band_max of 5 and below a band_min of 11
    params = nominal()
    misses = []
    for name, start_band, limit in (("band_max", 3, 5), ("band_min", 13, 11)):
        address = cosim.BAND_MAX if name == "band_max" else cosim.BAND_MIN
        lane = BandRecord(model.LaneModel(params, pattern="prbs7"))
        harness = Harness(dut, lane)
        await harness.reset()
        result = await harness.train(start_band, 32, MAX_WINDOWS, lock_window=False, settings={address: limit})

        # The reset band holds until training loads the start band
        trained = lane.bands[lane.bands.index(start_band):] if start_band in lane.bands else []
        seen = (min(trained), max(trained)) if trained else None
        note("band_limits_stop_search", limit=name, value=limit, start_band=start_band, bands_seen=seen,
             locked=result["locked"], failed=result["failed"], cause=result["cause"], band=result["band"],
             fine=result["fine"], elapsed_us=round(result["elapsed_us"], 2))
        beyond = seen is None or (seen[1] > limit if name == "band_max" else seen[0] < limit)
        if result["locked"] or not result["failed"] or beyond or result["band"] != limit:
            misses.append((name, seen, result["band"], result["cause"]))
    assert not misses, misses


@cocotb.test()
async def lock_from_ten_percent_starts(dut):
    params = nominal()
    misses = []
    for name, target in (("low", 562.5e6), ("high", 687.5e6)):
        band, fine = nearest_code(params, target)
        _, result = await train_on(dut, params, pattern="prbs7", start_band=band, start_fine=fine)
        note("lock_from_ten_percent_starts", start=name, start_mhz=round(params.f_hz[band, fine] / 1e6, 2),
             start_band=band, start_fine=fine, locked=result["locked"], cause=result["cause"],
             lock_time_us=round(result["lock_time_us"], 2) if result["locked"] else None,
             band=result["band"], fine=result["fine"])
        if not result["locked"] or not result["lock_time_us"] <= LOCK_LIMIT_US:
            misses.append((name, result["locked"], result["lock_time_us"]))
    assert not misses, misses


@cocotb.test()
async def search_from_reset_codes(dut):
    # Curves 25 % slower and 35 % faster put the rate five bands above and below the reset band
    misses = []
    for scale in (0.75, 1.35):
        base = nominal()
        params = dataclasses.replace(base, f_hz=base.f_hz * scale)
        target = nearest_code(params, model.F_TARGET)
        _, result = await train_on(dut, params, pattern="prbs7")
        note("search_from_reset_codes", scale=scale, target=list(target), locked=result["locked"],
             cause=result["cause"], band=result["band"], fine=result["fine"],
             lock_time_us=round(result["lock_time_us"], 2) if result["locked"] else None)
        if not result["locked"] or not result["lock_time_us"] <= LOCK_LIMIT_US \
                or abs(result["band"] - target[0]) > 1:
            misses.append((scale, result["locked"], result["band"], result["cause"]))
    assert not misses, misses


@cocotb.test()
async def first_window_on_start_codes(dut):
    params = nominal()
    band, fine = nearest_code(params, 562.5e6)
    harness = Harness(dut, model.LaneModel(params, pattern="prbs7"))
    await harness.reset()
    result = await harness.train(band, fine, max_windows=1, lock_window=False)
    note("first_window_on_start_codes", start=[band, fine], seen=result["first_window_codes"])
    assert result["first_window_codes"] == [(band, fine)], result["first_window_codes"]


# PRBS CHECKER

async def injected_errors(dut, order, injected):
    # Errors come in threes 5 bits apart, so words hold one to three of them and every stage
    # of the checker's popcount sees more than one
    bits = np.array(prbs.prbs(order, 8 * 6000), dtype=int)
    start = 8 * 2000
    clusters = np.arange(injected) // 3
    positions = start + 160 * clusters + 5 * (np.arange(injected) % 3) + clusters % 7
    bits[positions] ^= 1
    harness = Harness(dut, source=lambda cycle: (int(np.packbits(bits[8 * cycle:8 * cycle + 8], bitorder="little")[0]), 0, 0, 0))
    await harness.reset()
    control = cosim.KP_ENABLE | (cosim.PRBS31 if order == 31 else 0)
    await harness.write(cosim.CONTROL, control)
    await harness.cycle(8 * 100)
    locked = (await harness.status())["prbs_lock"]
    await harness.write(cosim.CONTROL, control | cosim.ERROR_CLEAR)
    clean = await harness.read(cosim.ERRORS)
    while harness.cycles < 4000:
        await harness.cycle(64)
    counted = await harness.read(cosim.ERRORS)
    return locked, clean, counted


@cocotb.test()
async def prbs7_injected_errors(dut):
    locked, clean, counted = await injected_errors(dut, 7, 25)
    note("prbs7_injected_errors", injected=25, counted=counted, before=clean, checker_locked=locked)
    assert locked and clean == 0 and counted == 25, (locked, clean, counted)


@cocotb.test()
async def prbs31_injected_errors(dut):
    locked, clean, counted = await injected_errors(dut, 31, 37)
    note("prbs31_injected_errors", injected=37, counted=counted, before=clean, checker_locked=locked)
    assert locked and clean == 0 and counted == 37, (locked, clean, counted)


# DESERIALISER

@cocotb.test()
async def first_bit_in_word_zero(dut):
    bits = np.random.default_rng(7).integers(0, 2, 8 * 200)
    harness = Harness(dut, source=lambda cycle: (int(np.packbits(bits[8 * cycle:8 * cycle + 8], bitorder="little")[0]) if cycle < 200 else 0, 0, 0, 0))
    words = []
    harness.observers = [lambda h: words.append(int(h.dut.word.value)) if h.cycles % 2 == 0 else None]
    await harness.reset()
    await harness.cycle(150)
    stream = "".join(str(int(bit)) for bit in bits)
    received = "".join("".join(str((word >> k) & 1) for k in range(16)) for word in words[-40:])
    note("first_bit_in_word_zero", found=received in stream)
    assert received in stream, "the words do not read the stream with word[0] first"


# LOOP DIRECTIONS

def directed_word(bits, last_bit, vote):
    """Data from bits with every edge sample voting early (clock early) or late."""
    data = 0
    edges = 0
    previous = last_bit
    for k, bit in enumerate(bits):
        data |= int(bit) << k
        edge = previous if vote == "early" else bit
        edges |= int(edge) << k
        previous = bit
    return data, edges


class DirectedStream:
    """PRBS7 data with a chosen vote each word and a chosen rotation of the state words."""

    def __init__(self):
        self.bits = prbs.prbs7(8 * 40000)
        self.last_bit = 0
        self.vote = lambda cycle: "early" if cycle % 2 else "late"
        self.states = lambda cycle: state_word([CLOCKWISE[0]] * 8)

    def __call__(self, cycle):
        bits = self.bits[8 * cycle:8 * cycle + 8]
        data, edges = directed_word(bits, self.last_bit, self.vote(cycle))
        self.last_bit = bits[-1]
        return data, edges, self.states(cycle), 0


@cocotb.test()
async def proportional_path_latency(dut):
    stream = DirectedStream()
    harness = Harness(dut, source=stream)
    await harness.reset()
    await harness.write(cosim.CONTROL, cosim.KP_ENABLE | cosim.RESTART)
    await harness.cycle(8 * cosim.WINDOW)
    status = await harness.status()

    # Words from cycle `probe` on vote late, the ten before early
    probe = harness.cycles + 10
    stream.vote = lambda cycle: "late" if cycle >= probe else "early"
    seen = {}
    harness.observers = [lambda h: seen.__setitem__(h.cycles, h.codes[2:])]
    await harness.cycle(20)
    harness.observers = []
    latency = next((cycle - probe for cycle in sorted(seen) if cycle >= probe and seen[cycle] == (1, 0)), None)
    before = seen.get(probe + PROPORTIONAL_LATENCY - 1)
    run = [seen.get(probe + PROPORTIONAL_LATENCY + k) for k in range(8)]
    note("proportional_path_latency", step=status["step"], latency_cycles=latency,
         prop_before=before, prop_run=run)
    assert status["step"] in ("phase lock", "locked"), status
    assert before == (0, 1), f"an early word gave prop_up, prop_dn = {before}"
    assert latency == PROPORTIONAL_LATENCY, f"prop_up {latency} cycles after the word"

    # The first six votes of a new sign fire alternately, later ones every word
    fired, idle = (1, 0), (0, 0)
    assert run == [fired, idle] * 3 + [fired] * 2, f"prop_up, prop_dn over the late run {run}"

    # With PROP cleared every vote fires
    await harness.write(cosim.PROP, 0)
    second = harness.cycles + 10
    stream.vote = lambda cycle: "early" if cycle >= second else "late"
    seen.clear()
    harness.observers = [lambda h: seen.__setitem__(h.cycles, h.codes[2:])]
    await harness.cycle(20)
    harness.observers = []
    full = [seen.get(second + PROPORTIONAL_LATENCY + k) for k in range(8)]
    note("proportional_path_latency", prop_full_run=full)
    assert full == [(0, 1)] * 8, f"prop_up, prop_dn over the early run at full gain {full}"


@cocotb.test()
async def fine_rail_moves_band(dut):
    stream = DirectedStream()
    stream.vote = lambda cycle: "early" if cycle % 2 else "late"
    harness = Harness(dut, source=stream)
    await harness.reset()
    start = await harness.read(cosim.START_BAND)

    # Up below the band above the start and down from it, so the fine code rails in both bands
    stream.states = lambda cycle: state_word((CLOCKWISE if harness.codes[0] <= start else CLOCKWISE[::-1]) * 2)
    codes = []
    harness.observers = [lambda h: codes.append(h.codes[:2])]
    await harness.write(cosim.CONTROL, cosim.KP_ENABLE | cosim.RESTART)
    await harness.cycle(12 * cosim.WINDOW)
    harness.observers = []
    moves = [(before, after) for before, after in zip(codes[:-1], codes[1:]) if before[0] != after[0]]
    late_moves = moves[1:]
    note("fine_rail_moves_band", moves=moves[:8])
    assert moves and moves[0][0][0] == start and moves[0][1][0] == start + 1, moves[:2]
    assert len(late_moves) >= 2, f"only {len(late_moves)} band moves after the band search"
    for before, after in late_moves:
        assert abs(after[0] - before[0]) == 1, (before, after)
        assert before[1] in (0, 63), f"band moved from fine {before[1]}, not at a rail"


# EYE SCAN

EYE_LEVEL_V = 0.09
EYE_RAMP_UI = 0.25
SCAN_OFFSET_V = 0.032          # between two codes, so no code sits on an eye edge
SCAN_WORDS_A_POINT = 32
SCAN_DEADLINE_WORDS = 64       # settling, polling, reading and releasing a point


def known_eye():
    """Clean NRZ of +-90 mV with edges that ramp linearly over a quarter of a UI.

    Its eye is 1 UI wide at zero threshold and flat over 180 mV (63 offset codes) for 0.75 UI,
    which holds the scan phases next to each data sample once the phase mux delay moves them
    0.14 UI early and 0.11 UI late. The scan sampler sits 32 mV high, so the eye centre is
    11.2 codes down.
    """
    base = nominal()
    step = model.UI / 64
    time = (np.arange(3 * 64) + 0.5) * step

    def rise(t):
        return EYE_LEVEL_V * np.clip(t / (EYE_RAMP_UI * model.UI), 0.0, 1.0)

    offsets = {name: 0.0 for name in model.SAMPLERS}
    offsets["scan"] = SCAN_OFFSET_V
    return dataclasses.replace(base, pulse_v=rise(time) - rise(time - model.UI), pulse_step_s=step,
                               offsets_v=offsets)


class DelayedScanLane(model.LaneModel):
    """The model lane with the phase mux's delay on the scan sampler, as the transistor lane has it.

    The model samples the scan bit at the nominal phase, which the logic's compared-bit table no
    longer assumes, so the scan offsets of each geometry are moved by that delay here.
    """

    def _geometry(self, band, fine, prop_up, prop_dn, scan_sel):
        geometry = super()._geometry(band, fine, prop_up, prop_dn, scan_sel)
        offsets = geometry.offsets + model.SCAN_SLOTS * eye_scan.MUX_DELAY_UI * model.UI
        geometry = geometry._replace(offsets=offsets, tail_offsets=offsets / self.tail_spacing)
        self.geometries[band, fine, prop_up, prop_dn, scan_sel] = geometry
        return geometry


async def scan_status(harness):
    return eye_scan.scan_status(await harness.read(eye_scan.SCAN_STATUS))


async def run_scan(harness, first, step, points, words, control=cosim.KP_ENABLE):
    """Run one scan, reading each point's count while the sequencer holds it, one row an offset code."""
    await harness.write(eye_scan.SCAN_WORDS, words)
    await harness.write(eye_scan.SCAN_RANGE, eye_scan.range_word(first, step, points))
    await harness.write(cosim.CONTROL, control | eye_scan.SCAN_START)
    total = eye_scan.PHASES * points
    deadline = harness.cycles + total * (words + SCAN_DEADLINE_WORDS)

    sequence = []
    while len(sequence) < total:
        if harness.cycles > deadline:
            raise AssertionError(f"the scan had held {len(sequence)} of {total} points after {deadline} cycles")
        status = await scan_status(harness)
        if status["ready"]:
            assert status["active"] and status["point"] == len(sequence), (len(sequence), status)
            sequence.append(await harness.read(eye_scan.SCAN_COUNT))
            await harness.write(eye_scan.SCAN_COUNT, 0)
        else:
            assert status["active"], f"the scan ended after {len(sequence)} of {total} points: {status}"

    status = await scan_status(harness)
    assert status["done"] and not status["active"] and not status["ready"] and status["point"] == total, status
    return eye_scan.count_map(sequence, points), eye_scan.offset_codes(first, step, points)


@cocotb.test()
async def eye_scan_known_eye(dut):
    params = known_eye()
    band, fine = 8, 32
    lane = DelayedScanLane(params, pattern="prbs7", ppm=ppm_for_offset(params, band, fine, 0.0))
    harness = Harness(dut, lane)
    await harness.reset()
    result = await harness.train(band, fine, MAX_WINDOWS, lock_window=False)
    assert result["locked"], result

    # five scans of sixteen codes cover -48 to 31 in single codes
    counts, codes = [], []
    for first in range(-48, 32, 16):
        part, part_codes = await run_scan(harness, first, 1, eye_scan.OFFSET_POINTS, SCAN_WORDS_A_POINT)
        counts += part
        codes += part_codes
    eyes = {name: eye_scan.scan_eye(counts, codes, name) for name in ("d0", "d180")}
    expected_height = 2 * EYE_LEVEL_V * 1e3 / eye_scan.OFFSET_LSB_MV
    expected_centre = -SCAN_OFFSET_V * 1e3 / eye_scan.OFFSET_LSB_MV
    note("eye_scan_known_eye", bits_a_point=4 * SCAN_WORDS_A_POINT, still_locked=bool(harness.lock),
         expected_height_codes=round(expected_height, 1), expected_centre_code=round(expected_centre, 1),
         expected_width_ui=1.0, **{f"{name}_{key}": value for name, eye in eyes.items()
                                   for key, value in eye._asdict().items() if key != "eye"})

    misses = []
    for name, eye in eyes.items():
        if abs(eye.width_ui - 1.0) > eye_scan.STEP_UI:
            misses.append(f"{name} width {eye.width_ui} UI")
        if abs(eye.height_codes - expected_height) > 3:
            misses.append(f"{name} height {eye.height_codes} codes")
        if abs(eye.centre_code - expected_centre) > 3:
            misses.append(f"{name} centre code {eye.centre_code}")
    if eyes["d0"].open_phases != (5, 6, 7, 0) or eyes["d180"].open_phases != (1, 2, 3, 4):
        misses.append(f"open phases {eyes['d0'].open_phases} and {eyes['d180'].open_phases}")
    assert not misses, misses


class ScanSource:
    """Random data with scan bits that disagree with their data bits a set number of times a word."""

    def __init__(self, dut):
        self.rng = np.random.default_rng(11)
        self.following = int(self.rng.integers(0, 256))
        self.scan_sel = dut.scan_sel
        self.scan_offset = dut.scan_offset
        self.scan_offsign = dut.scan_offsign

    @staticmethod
    def wrong(scan_sel, code):
        return (scan_sel + code // 4) % 5

    def __call__(self, cycle):
        # phase 5 compares its last slot with bit 0 of the next word, so data are drawn a word ahead
        data = self.following
        self.following = int(self.rng.integers(0, 256))
        stream = data | self.following << 8
        scan_sel = int(self.scan_sel.value)
        code = -int(self.scan_offset.value) if int(self.scan_offsign.value) else int(self.scan_offset.value)
        wrong = self.wrong(scan_sel, code)
        scan = 0
        for slot in range(4):
            bit = (stream >> eye_scan.compared_bit(scan_sel, slot)) & 1
            scan |= (bit ^ (slot < wrong)) << slot
        return data, 0, 0, scan


@cocotb.test()
async def eye_scan_directed_counts(dut):
    source = ScanSource(dut)
    harness = Harness(dut, source=source)
    await harness.reset()
    await harness.write(cosim.SCAN_SEL, 5)
    await harness.write(cosim.SCAN_OFFSET, 0x40 | 17)
    manual = (await harness.read(cosim.SCAN_SEL), await harness.read(cosim.SCAN_OFFSET))
    seen = set()
    harness.observers = [lambda h: seen.add((int(h.dut.scan_sel.value), int(h.dut.scan_cap.value),
                                             int(h.dut.scan_offset.value), int(h.dut.scan_offsign.value)))]
    misses = [] if manual == (5, 0x40 | 17) else [f"manual registers read back {manual}"]

    # counts, the compared bits and the code steps, clamped at -63
    words = 20
    counts, codes = await run_scan(harness, -64, 15, 3, words)
    expected = [[min(ScanSource.wrong(phase, code) * words, eye_scan.COUNT_FULL) for phase in range(8)]
                for code in codes]
    note("eye_scan_directed_counts", codes=codes, counts=counts)
    if codes != [-63, -48, -33] or counts != expected:
        misses.append(f"counts {counts} at codes {codes}, expected {expected}")

    # saturation and the positive end
    counts, codes = await run_scan(harness, 60, 15, 2, 100)
    expected = [[min(ScanSource.wrong(phase, code) * 100, eye_scan.COUNT_FULL) for phase in range(8)]
                for code in codes]
    if codes != [60, 63] or counts != expected:
        misses.append(f"saturated counts {counts} at codes {codes}, expected {expected}")

    swept = {(entry[0], entry[1]) for entry in seen}
    offsets = {-entry[2] if entry[3] else entry[2] for entry in seen}
    if swept != {(phase, int(eye_scan.captured_on_ck4(phase))) for phase in range(8)}:
        misses.append(f"phases and capture selects seen {sorted(swept)}")
    if offsets != {-63, -48, -33, 60, 63, -17}:
        misses.append(f"offset codes seen {sorted(offsets)}")

    # an odd word count ends each point on the earlier demux word of a pair
    counts, codes = await run_scan(harness, 0, 1, 1, 3)
    expected = [[ScanSource.wrong(phase, 0) * 3 for phase in range(8)]]
    note("eye_scan_directed_counts", odd_words_counts=counts)
    if counts != expected:
        misses.append(f"counts {counts} over 3 words, expected {expected}")

    # manual codes come back after a scan and after a stop
    manual = (int(dut.scan_sel.value), int(dut.scan_offset.value), int(dut.scan_offsign.value))
    if manual != (5, 17, 1):
        misses.append(f"manual codes {manual} after the scan")
    await harness.write(eye_scan.SCAN_WORDS, 1000)
    await harness.write(cosim.CONTROL, cosim.KP_ENABLE | eye_scan.SCAN_START)
    await harness.cycle(200)
    running = await scan_status(harness)
    await harness.write(cosim.CONTROL, cosim.KP_ENABLE | eye_scan.SCAN_STOP)
    await harness.cycle(4)
    stopped = await scan_status(harness)
    manual = (int(dut.scan_sel.value), int(dut.scan_offset.value), int(dut.scan_offsign.value))
    note("eye_scan_directed_counts", running=running, stopped=stopped, manual_after_stop=manual)
    if not running["active"] or stopped["active"] or stopped["done"] or manual != (5, 17, 1):
        misses.append(f"stop: running {running}, stopped {stopped}, manual {manual}")
    assert not misses, misses


# COUNTS AGAINST THE MODEL

COUNT_OFFSETS = (0.05, -0.05, 0.20)
STRETCH_WORDS = 120
STRETCH_LEAD = 100             # held words between the window start and the stretch


def word_states(word):
    return [((word >> (2 * slot)) & 1, (word >> (2 * slot + 1)) & 1) for slot in range(8)]


def lane_state_words(params, offset, words):
    """State words of the model lane with the DCO `offset` above half the data rate."""
    band, fine = nearest_code(params, model.F_TARGET)
    lane = model.LaneModel(params, pattern="prbs7", ppm=ppm_for_offset(params, band, fine, offset))
    lane.word(band, fine)
    return [lane.word(band, fine).state for _ in range(words)]


def model_counts(words):
    from naklock import detector

    states = [state for word in words for state in word_states(word)]
    up, down, net = detector.four_state(states)
    return {"up": up, "down": down, "net": net, "jumps": detector.opposite_jumps(states)}


class StretchSource:
    """Held words, the stretch from cycle `first` on, then held words again."""

    def __init__(self, stretch):
        self.stretch = stretch
        self.before = state_word(word_states(stretch[0])[:1] * 8)
        self.after = state_word(word_states(stretch[-1])[-1:] * 8)
        self.first = None

    def __call__(self, cycle):
        if self.first is None or cycle < self.first:
            return 0, 0, self.before, 0
        if cycle < self.first + len(self.stretch):
            return 0, 0, self.stretch[cycle - self.first], 0
        return 0, 0, self.after, 0


@cocotb.test()
async def rotation_counts_match_model(dut):
    # The frame holds the stretch's own first and last states, so it adds no pulse and no jump.
    # The stretch sits STRETCH_LEAD words into the second window after the restart, which holds
    # it whatever the latency of the counters, and the counts are read in the third.
    params = nominal()
    misses = []
    for offset in COUNT_OFFSETS:
        source = StretchSource(lane_state_words(params, offset, STRETCH_WORDS))
        harness = Harness(dut, source=source)
        await harness.reset()
        await harness.write(cosim.CONTROL, cosim.KP_ENABLE | cosim.RESTART)
        source.first = harness.cycles + cosim.WINDOW + STRETCH_LEAD
        await harness.cycle(2 * cosim.WINDOW + STRETCH_LEAD)
        counts = {"up": await harness.read(cosim.UP), "down": await harness.read(cosim.DOWN),
                  "net": cosim.signed16(await harness.read(cosim.NET)), "jumps": await harness.read(cosim.JUMPS)}

        trailing = cosim.WINDOW - STRETCH_LEAD - STRETCH_WORDS
        expected = model_counts([source.before] * STRETCH_LEAD + source.stretch + [source.after] * trailing)
        note("rotation_counts_match_model", dco_offset_pct=offset * 100, rtl=counts, model=expected)
        if counts != expected:
            misses.append((offset, counts, expected))
        if expected["up"] + expected["down"] == 0:
            misses.append((offset, "the stretch holds no pulse"))
    assert not misses, misses
