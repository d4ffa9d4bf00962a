import math
import os
import pickle
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb_tools.runner import get_runner

from naklock import model

ROOT = Path(__file__).resolve().parent.parent
RTL_DIR = ROOT / "rtl"
TOPLEVEL = "naklock_logic"
WINDOW = 320                  # ck_div4 cycles in a training window
PERIOD_PS = 6400              # any fixed period: the model keeps its own time
HALF_PS = PERIOD_PS // 2
READ_EDGES = 5                # rising edges of ck_div8 that a register read waits
MAX_WINDOWS = 56              # above the sum of the three step time-outs of training
REQUESTS_ENV = "NAKLOCK_COSIM_REQUESTS"
ALIGN_PROBE_BITS = 256

# REGISTER MAP

CONTROL = 0x00
START_BAND = 0x01
START_FINE = 0x02
BAND_MIN = 0x03
BAND_MAX = 0x04
TERM_TRIM = 0x05
PEAK = 0x06
KI = 0x07
FREQ_SHIFT = 0x08
NET_LIMIT = 0x09
SCAN_SEL = 0x0A
SCAN_OFFSET = 0x0B
PROP = 0x0C
STATUS = 0x10
CODES = 0x11
ERRORS = 0x12
NET = 0x13
JUMPS = 0x14
EARLY = 0x15
LATE = 0x16
D0_TRANSITIONS = 0x17
D180_TRANSITIONS = 0x18
INTEGRATOR = 0x19
UP = 0x1A
DOWN = 0x1B
D0_D180_TRANSITIONS = 0x1C
D180_D0_TRANSITIONS = 0x1D

RESTART = 1 << 0
KP_ENABLE = 1 << 1
PRBS31 = 1 << 2
ERROR_CLEAR = 1 << 3

STEPS = {0: "start", 1: "band search", 2: "frequency lock", 3: "phase lock", 4: "locked", 5: "failed"}
CAUSES = {0: "none", 1: "idle", 2: "band search time-out", 3: "frequency lock time-out",
          4: "phase lock time-out", 5: "noise"}


class CosimError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted(RTL_DIR.glob("*.sv"))
    if not any(path.stem == TOPLEVEL for path in sources):
        raise CosimError(f"no {TOPLEVEL}.sv among the RTL sources")
    return sources


def signed16(value):
    value &= 0xFFFF
    return value - 0x10000 if value & 0x8000 else value


# ERROR COUNT CROSS-CHECK

def probe_mismatches(sent, probe):
    """Mismatches between probe and sent[p:p + len(probe)] for every p, by FFT correlation."""
    length = len(sent) + len(probe)
    size = 1 << int(np.ceil(np.log2(length)))
    polar_sent = 1.0 - 2.0 * sent
    polar_probe = 1.0 - 2.0 * probe[::-1]
    correlation = np.fft.irfft(np.fft.rfft(polar_sent, size) * np.fft.rfft(polar_probe, size), size)
    agree = np.rint(correlation[len(probe) - 1:len(sent)]).astype(np.int64)
    return (len(probe) - agree) // 2


def count_errors(sent, received, start, count, search=None, probe=ALIGN_PROBE_BITS):
    """Bit errors in received[start:start + count] against the sent bits.

    The received segment is aligned on the sent stream by its first `probe` bits, at the
    sent position with the fewest mismatches over the whole stream (or within `search`
    bits of `start` either way), the one nearest `start` among equals. Returns
    (errors, offset), where received bit k matches sent bit k + offset.
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.ndim != 1 or received.ndim != 1:
        raise CosimError("sent and received must be bit lists")
    if not (np.isin(sent, (0, 1)).all() and np.isin(received, (0, 1)).all()):
        raise CosimError("sent and received must hold only 0 and 1")
    if count <= 0 or start < 0 or start + count > len(received):
        raise CosimError(f"segment {start}..{start + count} lies outside {len(received)} received bits")
    if len(sent) < count:
        raise CosimError(f"{len(sent)} sent bits are too few to align {count} received bits")
    sent = sent.astype(np.int64)
    segment = received[start:start + count].astype(np.int64)
    probe = min(probe, count)

    first, last = 0, len(sent) - count
    if search is not None:
        first, last = max(first, start - search), min(last, start + search)
        if last < first:
            raise CosimError(f"no sent position within {search} bits of {start} holds {count} bits")
    mismatches = probe_mismatches(sent[first:last + probe], segment[:probe])[:last - first + 1]
    candidates = first + np.flatnonzero(mismatches == mismatches.min())
    position = int(candidates[np.argmin(np.abs(candidates - start))])
    errors = int(np.count_nonzero(sent[position:position + count] != segment))
    return errors, position - start


# HARNESS (runs inside cocotb)

RUNNING_CLOCKS = []


def stop_clocks():
    while RUNNING_CLOCKS:
        RUNNING_CLOCKS.pop().stop()


def integer_reader(handle):
    """A call that returns the signal as an integer.

    Verilator holds no X or Z, so its raw integer read replaces int(handle.value), which
    builds a LogicArray and costs about ten times as much.
    """
    raw = getattr(handle, "_handle", None)
    if cocotb.SIM_NAME and cocotb.SIM_NAME.lower().startswith("verilator") \
            and hasattr(raw, "get_signal_val_long"):
        return raw.get_signal_val_long
    return lambda: int(handle.value)


def integer_writer(handle):
    """A call that deposits an integer on the signal.

    Under Verilator the raw write (action 0, cocotb's deposit) takes effect at once rather
    than at the next read-write phase. The harness drives the data inputs only under reset
    or at falling edges of ck_div4, where nothing samples them, so both give the same cycle.
    """
    raw = getattr(handle, "_handle", None)
    if cocotb.SIM_NAME and cocotb.SIM_NAME.lower().startswith("verilator") \
            and hasattr(raw, "set_signal_val_int"):
        return lambda value: raw.set_signal_val_int(0, value)

    def write(value):
        handle.value = value
    return write


class Harness:
    """Clocks the RTL and feeds it from a LaneModel, or from a directed word source.

    ck_div4 and ck_div8 come from cocotb's clock in the simulator, which reset() starts, so
    reset() must come before any cycle. Every cycle ends at the falling edge of ck_div4,
    where the outputs are read and the next inputs driven, so writes never meet a rising
    edge. The clocks run on their own: a caller that waits on its own timer for more than
    a few picoseconds lets cycles pass uncounted.
    """

    def __init__(self, dut, lane=None, source=None):
        self.dut = dut
        self.lane = lane
        self.source = source
        self.cycles = 0
        self.codes = (0, 0, 0, 0)
        self.lock = 0
        self.fail = 0
        self.observers = []
        self.falling = FallingEdge(dut.ck_div4)
        self.outputs = [integer_reader(getattr(dut, name)) for name in
                        ("band", "fine", "prop_up", "prop_dn", "lock", "fail", "scan_sel", "scan_offset",
                         "scan_offsign")]
        self.inputs = [integer_writer(getattr(dut, name)) for name in
                       ("data_in", "edge_in", "state_in", "scan_in")]

    def drive(self, word):
        data_in, edge_in, state_in, scan_in = self.inputs
        data, edge, state, scan = word
        data_in(data)
        edge_in(edge)
        state_in(state)
        scan_in(scan)

    async def reset(self, cycles=8):
        dut = self.dut
        stop_clocks()
        dut.rst_n.value = 0
        dut.ck_div4.value = 0
        dut.ck_div8.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        self.drive((0, 0, 0, 0))
        await Timer(HALF_PS, "ps")

        # ck_div8 rises with the rising edges of ck_div4 in cycles of even count
        for signal, period, high in ((dut.ck_div4, PERIOD_PS, True),
                                     (dut.ck_div8, 2 * PERIOD_PS, self.cycles % 2 == 0)):
            clock = Clock(signal, period, "ps", impl="gpi")
            clock.start(start_high=high)
            RUNNING_CLOCKS.append(clock)
        await self.cycle(cycles)
        dut.rst_n.value = 1
        await self.cycle(cycles)

    async def cycle(self, count=1):
        band, fine, prop_up, prop_dn, lock, fail, scan_sel, scan_offset, scan_offsign = self.outputs
        lane = self.lane
        for _ in range(count):
            await self.falling
            self.codes = codes = (band(), fine(), prop_up(), prop_dn())
            self.lock = lock()
            self.fail = fail()
            if lane is not None:
                self.drive(lane.word(*codes, scan_sel(), scan_offset(), scan_offsign()))
            elif self.source is not None:
                self.drive(self.source(self.cycles))
            for observer in self.observers:
                observer(self)
            self.cycles += 1

    async def write(self, address, value):
        # the strobe must see exactly one rising edge of ck_div8
        if self.cycles % 2:
            await self.cycle()
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        self.dut.reg_write.value = 1
        await self.cycle(2)
        self.dut.reg_write.value = 0

    async def read(self, address):
        # The port and read_data are registered, and the PRBS error count trails its compare by
        # four word-clock cycles. Five edges of ck_div8 return a count that holds every word
        # compared before the call, and any register as it stood after the call.
        self.dut.reg_addr.value = address
        await self.cycle(2 * READ_EDGES)
        return int(self.dut.reg_rdata.value)

    async def status(self):
        value = await self.read(STATUS)
        return {"lock": value & 1, "fail": (value >> 1) & 1, "step": STEPS.get((value >> 2) & 7, "unknown"),
                "cause": CAUSES.get((value >> 5) & 7, "unknown"), "prbs_lock": (value >> 8) & 1}

    async def train(self, start_band=None, start_fine=None, max_windows=MAX_WINDOWS, kp_enable=True,
                    lock_window=True, settings=None):
        """Restart training and run until lock or failure, at most max_windows windows."""
        if self.lane is None:
            raise CosimError("training needs a lane model")
        for address, value in (settings or {}).items():
            await self.write(address, value)
        if start_band is not None:
            await self.write(START_BAND, start_band)
        if start_fine is not None:
            await self.write(START_FINE, start_fine)
        control = KP_ENABLE if kp_enable else 0

        first_window = []
        self.observers = [lambda harness: first_window.append(harness.codes[:2])]
        await self.write(CONTROL, control | RESTART)
        start_s = self.lane.time_s
        start_cycle = self.cycles
        failed_seen = False
        limit = max_windows * WINDOW
        while self.cycles - start_cycle < limit and not self.lock:
            await self.cycle()
            if len(first_window) >= WINDOW:
                self.observers = []
            if self.fail:
                failed_seen = True
                break
        self.observers = []
        locked = bool(self.lock)
        result = {
            "locked": locked,
            "failed": failed_seen,
            "lock_time_us": (self.lane.time_s - start_s) * 1e6 if locked else math.nan,
            "elapsed_us": (self.lane.time_s - start_s) * 1e6,
            "cycles": self.cycles - start_cycle,
            "first_window_codes": sorted(set(first_window[4:WINDOW])),
        }
        result.update(await self.status())
        codes = await self.read(CODES)
        result["band"] = (codes >> 8) & 0xF
        result["fine"] = codes & 0x3F
        result["band_min"] = await self.read(BAND_MIN)
        result["band_max"] = await self.read(BAND_MAX)
        if locked and lock_window:
            sequence = []
            self.observers = [lambda harness: sequence.append(harness.codes)]
            await self.cycle(WINDOW)
            self.observers = []
            result["window_band"] = [code[0] for code in sequence]
            result["window_fine"] = [code[1] for code in sequence]
            result["window_prop_up"] = [code[2] for code in sequence]
            result["window_prop_dn"] = [code[3] for code in sequence]
            result["window_fine_mean"] = float(np.mean(result["window_fine"]))
            result["window_frequency_hz"] = float(np.mean(
                [self.lane.frequency_hz(*code) for code in sequence]))
            result["still_locked"] = bool(self.lock)
        return result

    async def ber(self, bits, prbs31=False, kp_enable=True, seed_cycles=64 * 8):
        """Errors in `bits` received bits, counted by the PRBS checker and against the model."""
        if self.lane is None:
            raise CosimError("a BER run needs a lane model")
        control = (KP_ENABLE if kp_enable else 0) | (PRBS31 if prbs31 else 0)
        await self.write(CONTROL, control)
        waited = 0
        while not (await self.status())["prbs_lock"] and waited < seed_cycles:
            await self.cycle(16)
            waited += 16
        checker_locked = bool((await self.status())["prbs_lock"])
        await self.write(CONTROL, control | ERROR_CLEAR)
        before = len(self.lane.received_bits)
        lock_drops = 0
        cycles = math.ceil(bits / 8)
        for _ in range(cycles):
            await self.cycle()
            if not self.lock:
                lock_drops += 1
        after = len(self.lane.received_bits)
        rtl_errors = await self.read(ERRORS)
        model_errors, offset = count_errors(self.lane.sent_bits, self.lane.received_bits, before, after - before)
        return {"bits": after - before, "rtl_errors": rtl_errors, "model_errors": model_errors,
                "alignment": offset, "checker_locked": checker_locked, "unlocked_cycles": lock_drops,
                "still_locked": bool(self.lock)}


# RUNS FOR OTHER BENCHES

EIGHT_BAND_RESETS = {"START_BAND": 3, "BAND_MAX": 7}   # the band resets that went with the eight-band DCO


def build_parameters(band_width):
    if band_width == 4:
        return {"BAND_WIDTH": 4}
    if band_width == 3:
        return {"BAND_WIDTH": 3, **EIGHT_BAND_RESETS}
    raise CosimError(f"band_width {band_width!r} must be 3 or 4")


def build(build_dir, band_width=4, simulator="verilator"):
    """Build the RTL once; the returned runner serves any number of run() calls."""
    parameters = build_parameters(band_width)
    runner = get_runner(simulator)
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner.build(sources=rtl_sources(), hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                 parameters=parameters, timescale=("1ps", "1ps"),
                 build_args=["-Wno-fatal"] if simulator == "verilator" else [],
                 log_file=build_dir / "build.log")
    return runner


def run(runner, build_dir, params, requests):
    """Train and measure on the model, one simulation for a list of requests.

    Each request is a dict with LaneModel arguments (pattern, ppm, sj_uipp, sj_hz, rj_ui_rms,
    seed, start_phase_ui) and optional start_band, start_fine, max_windows, ber_bits, prbs31
    and settings ({register: value}). Returns one dict a request, with the keys of
    Harness.train and, when ber_bits is given, of Harness.ber under "ber".
    """
    # the simulator runs in build_dir, so a relative path would not reach it
    build_dir = Path(build_dir).resolve()
    request_path = build_dir / "cosim_requests.pkl"
    result_path = build_dir / "cosim_results.pkl"
    result_path.unlink(missing_ok=True)
    with open(request_path, "wb") as handle:
        pickle.dump({"params": params, "requests": list(requests), "results": str(result_path)}, handle)
    # the runner hands this process's sys.path to the simulator as its PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner.test(test_module="naklock.cosim", hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                test_dir=build_dir, testcase="requested_runs", timescale=("1ps", "1ps"),
                extra_env={REQUESTS_ENV: str(request_path)},
                results_xml="cosim_results.xml", log_file=build_dir / "cosim.log")
    if not result_path.exists():
        raise CosimError(f"the simulation wrote no results, see {build_dir / 'cosim.log'}")
    with open(result_path, "rb") as handle:
        results = pickle.load(handle)
    if len(results) != len(requests):
        raise CosimError(f"{len(results)} results for {len(requests)} requests")
    return results


LANE_ARGUMENTS = ("pattern", "ppm", "sj_uipp", "sj_hz", "rj_ui_rms", "seed", "start_phase_ui")


async def run_request(dut, params, request):
    lane = model.LaneModel(params, **{key: request[key] for key in LANE_ARGUMENTS if key in request})
    harness = Harness(dut, lane)
    await harness.reset()
    result = await harness.train(request.get("start_band"), request.get("start_fine"),
                                 request.get("max_windows", MAX_WINDOWS), settings=request.get("settings"))
    if request.get("ber_bits") and result["locked"]:
        result["ber"] = await harness.ber(request["ber_bits"], bool(request.get("prbs31")))
    return result


@cocotb.test()
async def requested_runs(dut):
    with open(os.environ[REQUESTS_ENV], "rb") as handle:
        job = pickle.load(handle)
    results = []
    for request in job["requests"]:
        results.append(await run_request(dut, job["params"], request))
    with open(job["results"], "wb") as handle:
        pickle.dump(results, handle)


if __name__ == "__main__":
    sys.exit("naklock.cosim is a library: use naklock.rtl_bench or the model bench")
