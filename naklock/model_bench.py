import argparse
import dataclasses
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from naklock import model

ROOT = Path(__file__).resolve().parent.parent
START_LOW_HZ = 562.5e6
START_HIGH_HZ = 687.5e6
LOCK_WINDOWS = 60             # training windows before the bench calls it a time-out
BER_BITS = 1_000_000
BER_PPM = (300.0, -300.0)
SJ_UIPP = 0.2
SJ_HZ = 2e6
RJ_UI_RMS = 0.02
BER_PATTERN = "prbs31"
LANDING_SHIFTS = (-0.002, -0.001, 0.0, 0.001, 0.002)     # curve shifts of the phase-error landings
UNLOCKED_PHASE_ERROR_UI = 0.5
ACQUISITION_STARTS = ("plus1", "minus3", "plus3", "edge")

# TRAINING CURVE
# train(env) needs the curve only where the band search ends and the fine search runs, because
# the lock window's codes are then measured exactly. Its curve sweeps the bands that may hold
# TRAIN_REACH, and the centre band for the bow, and scales the rest by the typical band ratios.
# The model bench keeps the full curve for its net-count sweep. The start code near 562.5 MHz
# must still come from swept values. With 610 to 640 MHz it moved to an estimated band at
# typical, and the model's band search then ended a band lower.
TRAIN_REACH = (600e6, 650e6)


class BenchError(RuntimeError):
    pass


def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def note(text):
    print(f"note: {text}", file=sys.stderr)


# PARAMETERS FROM THE BLOCK RUNS

def block_function(module, name):
    function = getattr(module, name, None)
    if function is None:
        raise BenchError(f"naklock.{module.__name__.split('.')[-1]} has no {name}(), so the model has no "
                         "block parameters at this corner")
    return function


def measured_params(env, figures, reach=None):
    """Params from the block decks at env's corner, the curve swept over the bands that may hold
    the frequencies reach, or over all that the model reads."""
    from naklock import blocks, dco

    # The DCO curve, the longest of these runs, goes on beside the other block runs
    narrow = {} if reach is None else {"reach": reach, "whole": False}
    with ThreadPoolExecutor(max_workers=1) as pool:
        curve_run = pool.submit(block_function(dco, "curve"), env, **narrow)
        pulse, step, la_delay = block_function(blocks, "pulse_response")(env, figures)
        offsets = block_function(blocks, "sampler_offsets")(env, figures)
        instant = block_function(blocks, "sampling_instant")(env, figures)
        curve = curve_run.result()
    if curve.get("cpu_s") is not None:
        figures["curve_cpu_s"] = curve["cpu_s"]
    else:
        note("curve_cpu_s not printed: the DCO sessions' CPU time could not be read")
    if "estimated_bands" in curve:
        figures["curve_estimated_bands"] = len(curve["estimated_bands"])
        note(f"DCO bands {curve['estimated_bands']} are estimated from the typical band ratios, not run")
    f_hz = np.asarray(curve["f_hz"], dtype=float)
    band_width = int(round(math.log2(f_hz.shape[0]))) if f_hz.ndim == 2 and f_hz.shape[0] > 0 else 0
    corner = env.get("corner", "unknown")
    return model.Params(
        pulse_v=pulse, pulse_step_s=step, la_delay_s=la_delay, instant_s=instant, offsets_v=offsets,
        f_hz=f_hz, prop_up_frac=curve["prop_up_frac"], prop_dn_frac=curve["prop_dn_frac"],
        band_width=band_width,
        provenance={
            "pulse": f"transistor run of termination and CTLE behind the channel, corner {corner}",
            "la_delay": f"limiting amplifier in the same run, corner {corner}",
            "offsets": f"mismatch run of the five samplers, fixed seed, corner {corner}",
            "instant": f"sampler decision instant against its clock pin, corner {corner}",
            "f_hz": f"DCO curve with lane loading, corner {corner}" + (
                f", bands {curve['estimated_bands']} estimated" if curve.get("estimated_bands") else ""),
            "prop": f"DCO proportional steps, corner {corner}",
        })


def eye_params(env, figures):
    """Params whose pulse comes from the block run at env's corner; the rest is nominal, which the
    slicer-input eye does not use."""
    from naklock import blocks

    pulse, step, la_delay = block_function(blocks, "pulse_response")(env, figures)
    nominal = model.Params.nominal()
    corner = env.get("corner", "unknown")
    provenance = dict(nominal.provenance,
                      pulse=f"transistor run of termination and CTLE behind the channel, corner {corner}",
                      la_delay=f"limiting amplifier in the same run, corner {corner}")
    return dataclasses.replace(nominal, pulse_v=pulse, pulse_step_s=step, la_delay_s=la_delay,
                               provenance=provenance)


def environment(nominal, run_dir=None):
    """signoff's environment, or with --nominal and no signoff a folder under build/."""
    from naklock import spice

    if not nominal or os.environ.get("SIGNOFF_DIR"):
        return spice.environment(BenchError)
    run_dir = Path(run_dir) if run_dir else ROOT / "build" / "model_nominal"
    run_dir.mkdir(parents=True, exist_ok=True)
    return {"dir": run_dir, "corner": "nominal"}


# RTL TRAINING

def start_codes(params):
    return {"low": model.nearest_code(params, START_LOW_HZ), "high": model.nearest_code(params, START_HIGH_HZ)}


def phase_error_peak_ui(params, band_sequence, fine_sequence, up_sequence, down_sequence, ppm=0.0):
    """Peak sampling-phase excursion over a code sequence, in UI, about its mean.

    Each word lasts four DCO cycles and carries eight bits of the data, so the
    phase moves by 4/f of time less eight bit times a word.
    """
    lane = model.LaneModel(params, ppm=ppm)
    if not (len(band_sequence) == len(fine_sequence) == len(up_sequence) == len(down_sequence) > 1):
        raise BenchError("code sequences of unequal or too short length")
    duration = np.array([4 / lane.frequency_hz(*code) for code in
                         zip(band_sequence, fine_sequence, up_sequence, down_sequence)])
    phase = np.concatenate(([0.0], np.cumsum(duration / lane.ui - 8)))
    return float(np.max(np.abs(phase - phase.mean())))


def landing_tag(shift):
    ppm = round(shift * 1e6)
    return f"{'minus' if ppm < 0 else 'plus' if ppm > 0 else ''}{abs(ppm)}ppm"


def shifted(params, shift):
    """Params with the whole DCO curve moved by a fraction."""
    if shift == 0:
        return params
    provenance = dict(params.provenance)
    provenance["f_hz"] = provenance.get("f_hz", "DCO curve") + f"; shifted by {shift * 100:+.2f} %"
    return dataclasses.replace(params, f_hz=params.f_hz * (1 + shift), provenance=provenance)


def rtl_requests(params):
    starts = start_codes(params)
    requests = []
    for name in ("low", "high"):
        band, fine = starts[name]
        requests.append({"name": f"lock_{name}", "pattern": "prbs7", "seed": 1, "start_band": band,
                         "start_fine": fine, "max_windows": LOCK_WINDOWS})

    # the unshifted landing is lock_low
    band, fine = starts["low"]
    for shift in LANDING_SHIFTS:
        if shift:
            requests.append({"name": f"landing_{landing_tag(shift)}", "pattern": "prbs7", "seed": 1,
                             "start_band": band, "start_fine": fine, "max_windows": LOCK_WINDOWS,
                             "curve_shift": shift})

    for ppm in BER_PPM:
        requests.append({"name": f"ber_{ppm:+.0f}", "pattern": BER_PATTERN, "ppm": ppm, "sj_uipp": SJ_UIPP,
                         "sj_hz": SJ_HZ, "rj_ui_rms": RJ_UI_RMS, "seed": 2, "start_band": band,
                         "start_fine": fine, "max_windows": LOCK_WINDOWS, "ber_bits": BER_BITS,
                         "prbs31": BER_PATTERN == "prbs31"})
    return requests


def run_rtl(params, run_dir, requests):
    """Train (and run BER on) the RTL for each request in one simulation; one result a request.

    Each result has the keys of cosim.Harness.train and cpu_s, the simulator's CPU seconds for the
    request, and with ber_bits a "ber" dict from cosim.Harness.ber to which lane_errors
    (LaneModel.bit_errors over the same bits) is added. A request's curve_shift moves the model's
    DCO curve by that fraction.
    """
    keys = set(LANE_ARGUMENTS) | {"start_band", "start_fine", "max_windows", "ber_bits", "prbs31", "curve_shift"}
    plain = [{key: value for key, value in request.items() if key in keys} for request in requests]
    results = run_job(params, Path(run_dir) / "rtl_model", "requested_runs", {"requests": plain})
    if len(results) != len(requests):
        raise BenchError(f"{len(results)} results for {len(requests)} requests")
    return results


def lock_time_us(result):
    """The lock time, or the time the training ran when it never locked."""
    if result.get("locked"):
        return float(result["lock_time_us"])
    return float(result["elapsed_us"])


def lock_figures(low, high):
    """Lock times of both starts and the longer one, which the row holds."""
    figures = {"lock_time_low_us": lock_time_us(low), "lock_time_high_us": lock_time_us(high),
               "locked_low": int(bool(low.get("locked"))), "locked_high": int(bool(high.get("locked")))}
    figures["lock_time_us"] = max(figures["lock_time_low_us"], figures["lock_time_high_us"])
    return figures


def ber_figures(runs):
    """Errors and bits of the BER runs ({ppm: cosim result}), summed errors over the shorter run.

    A run that never locked counts all of its bits as errors.
    """
    if not runs:
        raise BenchError("no BER run")
    figures = {}
    errors, bits = 0, None
    for ppm, result in runs.items():
        tag = f"{'plus' if ppm > 0 else 'minus'}{abs(ppm):.0f}"
        if result.get("locked") and "ber" in result:
            run = result["ber"]
            run_errors, run_bits = int(run["lane_errors"]), int(run["bits"])
            figures[f"ber_checker_errors_{tag}"] = run["rtl_errors"]
            figures[f"ber_unlocked_cycles_{tag}"] = run["unlocked_cycles"]
        else:
            run_errors, run_bits = BER_BITS, BER_BITS
        figures[f"ber_errors_{tag}"] = run_errors
        figures[f"ber_bits_{tag}"] = run_bits
        errors += run_errors
        bits = run_bits if bits is None else min(bits, run_bits)
    figures["ber_errors"] = errors
    figures["ber_bits"] = bits
    return figures


def landing_phase_error(params, result):
    """Peak phase error over one landing's lock window, or UNLOCKED_PHASE_ERROR_UI without a lock."""
    if not (result.get("locked") and result.get("window_fine")):
        return UNLOCKED_PHASE_ERROR_UI
    return phase_error_peak_ui(params, result["window_band"], result["window_fine"], result["window_prop_up"],
                               result["window_prop_dn"])


def phase_error_figures(errors):
    """Each landing's peak phase error ({curve shift: UI}) and the worst of them."""
    if len(errors) < len(LANDING_SHIFTS):
        raise BenchError(f"{len(errors)} landings, the phase error needs {len(LANDING_SHIFTS)}")
    for shift, value in errors.items():
        if not (np.isfinite(value) and 0 <= value <= UNLOCKED_PHASE_ERROR_UI):
            raise BenchError(f"phase error {value!r} of the {shift:+.4f} landing is not a phase in UI")
    figures = {f"phase_error_shift_{landing_tag(shift)}_ui": value for shift, value in sorted(errors.items())}
    figures["phase_error_landings"] = len(errors)
    figures["phase_error_peak_ui"] = max(errors.values())
    return figures


# ACQUISITION, FOUR-STATE AGAINST TWO-STATE

def acquisition_speedup(runs):
    """Least two-state over four-state time constant over the starts, and the least ratio of
    first entries, from {start: {detector: model.PullIn}}. Both are 0 when a run did not acquire."""
    if not runs:
        raise BenchError("no acquisition run")
    for start, pair in runs.items():
        if set(pair) != set(model.DETECTORS):
            raise BenchError(f"the {start} start has runs of {sorted(pair)}, need {sorted(model.DETECTORS)}")
    if not all(run.acquired for pair in runs.values() for run in pair.values()):
        return 0.0, 0.0
    for start, pair in runs.items():
        for name, run in pair.items():
            if not (run.time_constant_s > 0 and run.entry_s > 0):
                raise BenchError(f"the {name} run from the {start} start has no positive times")
    speedup = min(pair["two_state"].time_constant_s / pair["four_state"].time_constant_s for pair in runs.values())
    entry = min(pair["two_state"].entry_s / pair["four_state"].entry_s for pair in runs.values())
    return speedup, entry


def acquisition_figures(params):
    """The fine pull-in of both detectors from each start, and the band search timed apart."""
    band = model.acquisition_band(params)
    gain = model.acquisition_gain(params, band)
    starts = model.acquisition_starts(params, band)
    figures = {"acquisition_band": band,
               "acquisition_band_mid_mhz": params.f_hz[band, model.FINE_CODES // 2] / 1e6,
               "acquisition_fine_step_pct": model.fine_step(params, band) * 100,
               "acquisition_gain_codes_per_pulse": gain, "acquisition_window_gain": model.WINDOW_GAIN,
               "acquisition_timeout_us": model.ACQUIRE_WINDOWS * model.WINDOW_WORDS * 8 * model.UI * 1e6}
    runs = {}
    for start in ACQUISITION_STARTS:
        fine = starts[start]
        figures[f"acquisition_{start}_fine"] = fine
        figures[f"acquisition_{start}_offset_pct"] = (params.f_hz[band, fine] / model.F_TARGET - 1) * 100
        runs[start] = {}
        for name in model.DETECTORS:
            run = model.pull_in(params, name, band, fine, gain)
            runs[start][name] = run
            figures[f"acquisition_{name}_{start}_acquired"] = int(run.acquired)
            if run.acquired:
                figures[f"acquisition_{name}_{start}_tau_us"] = run.time_constant_s * 1e6
                figures[f"acquisition_{name}_{start}_entry_us"] = run.entry_s * 1e6
            else:
                note(f"the {name} pull-in from the {start} start did not acquire within "
                     f"{figures['acquisition_timeout_us']:.0f} us, so it has no time and acquisition_speedup is 0")
        four, two = runs[start]["four_state"], runs[start]["two_state"]
        if four.acquired and two.acquired:
            figures[f"acquisition_{start}_ratio"] = two.time_constant_s / four.time_constant_s
    figures["acquisition_speedup"], figures["acquisition_entry_ratio"] = acquisition_speedup(runs)

    # band search from the lock starts, on the model's four-state count
    for name, (start_band, start_fine) in start_codes(params).items():
        search = model.band_search(params, start_band, start_fine)
        figures[f"band_search_{name}_us"] = search.time_s * 1e6
        figures[f"band_search_{name}_band"] = search.band
        figures[f"band_search_{name}_settled"] = int(search.settled)
    return figures, runs


def train_once(params, run_dir, start="low"):
    """One training of the RTL on the model from a start code; the cosim result."""
    band, fine = start_codes(params)[start]
    return run_rtl(params, run_dir, [{"pattern": "prbs7", "seed": 1, "start_band": band,
                                      "start_fine": fine, "max_windows": LOCK_WINDOWS}])[0]


def landing_codes(result):
    """The codes of a lock window and the code above the lowest, which the anchor measures."""
    bands = set(result["window_band"])
    if len(bands) != 1:
        raise BenchError(f"the lock window moves between bands {sorted(bands)}")
    band = bands.pop()
    low = int(min(min(result["window_fine"]), model.FINE_CODES - 2))
    return sorted({(band, fine) for fine in result["window_fine"]} | {(band, low), (band, low + 1)})


def anchor_curve(params, measured):
    """Params whose curve passes through the measured codes.

    Each band that holds a measured code is scaled by the mean ratio of measured to curve
    frequency, and the measured codes are then set exactly, so the model's frequency at the
    codes it hands over is the DCO deck's own (E1).
    """
    f_hz = params.f_hz.copy()
    for band in sorted({band for band, _ in measured}):
        ratios = [f / params.f_hz[b, fine] for (b, fine), f in measured.items() if b == band]
        f_hz[band] *= float(np.mean(ratios))
        for (b, fine), f in measured.items():
            if b == band:
                f_hz[b, fine] = f
        if not (np.diff(f_hz[band]) > 0).all():
            raise BenchError(f"band {band} is not monotonic once anchored at the measured codes")
    codes = ", ".join(f"band {band} fine {fine}" for band, fine in sorted(measured))
    provenance = dict(params.provenance)
    provenance["f_hz"] = provenance.get("f_hz", "DCO curve") + f"; anchored on DCO deck runs at {codes}"
    return dataclasses.replace(params, f_hz=f_hz, provenance=provenance)


def anchored_params(env, params, run_dir, figures, rounds=3):
    """Train, measure the landing codes on the DCO deck, anchor the curve there and train again,
    until the lock window holds only measured codes."""
    from naklock import dco

    measured = {}
    for _ in range(rounds):
        result = train_once(params, run_dir)
        if not result.get("locked"):
            return params, result, measured
        needed = [code for code in landing_codes(result) if code not in measured]
        if not needed:
            break
        frequencies = dco.measure_codes(env, [(band, fine, 0, 0) for band, fine in needed],
                                        name=f"landing{len(measured)}")
        for code, f in zip(needed, frequencies):
            figures[f"curve_error_b{code[0]}_f{code[1]}_ppm"] = (params.f_hz[code] / f - 1) * 1e6
        measured.update(zip(needed, frequencies))
        params = anchor_curve(params, measured)
    else:
        result = train_once(params, run_dir)
    return params, result, measured


def window_frequency(params, band, sequence):
    """Mean DCO frequency of a fine-code sequence with the proportional path off, each word four
    cycles of its own code."""
    periods = [4.0 / params.f_hz[band, int(fine)] for fine in sequence]
    return 4.0 * len(periods) / sum(periods)


def train(source, start="low", run_dir=None):
    """Train the RTL on the model as the model bench does, for the lane bench.

    source is a Params or an environment dict (block runs at its corner with the curve swept over
    TRAIN_REACH, then the curve is anchored at the landing codes). Returns params, the band, the
    fine codes (window_fine, also as sequence) and proportional bits of the last lock window, the
    mean fine code, the model's frequency over that window with the proportional path off, the
    model eye height and the sampling instant.
    """
    figures = {}
    if isinstance(source, model.Params):
        params = source
        run_dir = Path(run_dir or ROOT / "build" / "model_train")
        run_dir.mkdir(parents=True, exist_ok=True)
        result = train_once(params, run_dir, start)
        measured = {}
    else:
        run_dir = Path(run_dir or source["dir"])
        params = measured_params(source, figures, reach=TRAIN_REACH)
        params, result, measured = anchored_params(source, params, run_dir, figures)
    if not result.get("locked"):
        raise BenchError(f"training from the {start} start did not lock in {result['elapsed_us']:.1f} us "
                         f"(step {result.get('step')}, cause {result.get('cause')})")
    band = landing_codes(result)[0][0]
    return {
        "params": params,
        "band": band,
        "window_fine": result["window_fine"],
        "sequence": result["window_fine"],
        "window_prop_up": result["window_prop_up"],
        "window_prop_dn": result["window_prop_dn"],
        "fine_mean": result["window_fine_mean"],
        "frequency_hz": window_frequency(params, band, result["window_fine"]),
        "frequency_with_prop_hz": result["window_frequency_hz"],
        "eye_height_mv": model.eye(params).height_mv,
        "lock_time_us": result["lock_time_us"],
        "instant_s": params.instant_s,
        "measured_hz": measured,
        "figures": figures,
    }


# TRAINING TRACE
# The RTL trains on the model through cosim's harness. The lane is wrapped so that
# every word also records the codes and the lock flag, and the net count of each
# training window is taken from the state words that the RTL received.

class RecordingLane:
    def __init__(self, lane):
        self.lane = lane
        self.harness = None
        self.rows = []

    def word(self, band, fine, prop_up=0, prop_dn=0, *scan):
        word = self.lane.word(band, fine, prop_up, prop_dn, *scan)
        self.rows.append((self.lane.time_s, band, fine, self.harness.lock if self.harness else 0, word.state))
        return word

    def __getattr__(self, name):
        return getattr(self.lane, name)


def window_trace(rows, params, window):
    """(time_s, band, fine, net, lock) at the end of each window of recorded words."""
    from naklock import detector

    trace = []
    previous = None
    for first in range(0, len(rows) - window + 1, window):
        chunk = rows[first:first + window]
        states = [] if previous is None else [previous]
        for row in chunk:
            bits = model.unpack(row[4], 16)
            states += [(bits[2 * k], bits[2 * k + 1]) for k in range(8)]
        previous = states[-1]
        time_s, band, fine, lock, _ = chunk[-1]
        trace.append((time_s, band, fine, detector.four_state(states)[2], lock))
    return trace


JOB_ENV = "NAKLOCK_MODEL_JOB"
LANE_ARGUMENTS = ("pattern", "ppm", "sj_uipp", "sj_hz", "rj_ui_rms", "seed", "start_phase_ui")


def run_job(params, build_dir, testcase, job):
    """Build the RTL and run one of the cocotb tests below on a pickled job; returns its result."""
    import pickle

    from naklock import cosim

    build_dir = Path(build_dir).resolve()
    runner = cosim.build(build_dir, band_width=params.band_width)
    job_path = build_dir / f"{testcase}_job.pkl"
    result_path = build_dir / f"{testcase}_result.pkl"
    result_path.unlink(missing_ok=True)
    with open(job_path, "wb") as handle:
        pickle.dump({**job, "params": params, "results": str(result_path)}, handle)
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH", "")]))
    runner.test(test_module="naklock.model_bench", hdl_toplevel=cosim.TOPLEVEL, build_dir=build_dir,
                test_dir=build_dir, testcase=testcase, timescale=("1ps", "1ps"),
                extra_env={JOB_ENV: str(job_path), "PYTHONPATH": python_path},
                results_xml=f"{testcase}.xml", log_file=build_dir / f"{testcase}.log")
    if not result_path.exists():
        raise BenchError(f"the {testcase} run wrote no results, see {build_dir / f'{testcase}.log'}")
    with open(result_path, "rb") as handle:
        return pickle.load(handle)


def rtl_trace(params, run_dir, start_band, start_fine):
    from naklock import cosim

    rows, result = run_job(params, Path(run_dir) / "rtl_trace", "training_trace",
                           {"start": (start_band, start_fine)})
    return window_trace(rows, params, cosim.WINDOW), result


try:
    import cocotb
except ImportError:          # the bench itself runs without cocotb until it builds the RTL
    cocotb = None

if cocotb is not None:
    def load_job():
        import pickle

        with open(os.environ[JOB_ENV], "rb") as handle:
            return pickle.load(handle)

    def save_result(job, result):
        import pickle

        with open(job["results"], "wb") as handle:
            pickle.dump(result, handle)

    @cocotb.test()
    async def training_trace(dut):
        from naklock import cosim

        job = load_job()
        lane = RecordingLane(model.LaneModel(job["params"]))
        harness = cosim.Harness(dut, lane)
        lane.harness = harness
        await harness.reset()
        result = await harness.train(*job["start"], max_windows=LOCK_WINDOWS)
        save_result(job, (lane.rows, {key: value for key, value in result.items()
                                      if not key.startswith("window_")}))

    @cocotb.test()
    async def requested_runs(dut):
        from naklock import cosim

        job = load_job()
        results = []
        for request in job["requests"]:
            start_cpu = time.process_time()
            params = shifted(job["params"], request.get("curve_shift", 0.0))
            lane = model.LaneModel(params, **{key: request[key] for key in LANE_ARGUMENTS if key in request})
            harness = cosim.Harness(dut, lane)
            await harness.reset()
            result = await harness.train(request.get("start_band"), request.get("start_fine"),
                                         request.get("max_windows", LOCK_WINDOWS))
            if request.get("ber_bits") and result["locked"]:
                run = await harness.ber(request["ber_bits"], bool(request.get("prbs31")))
                run["lane_errors"] = lane.bit_errors(len(lane.received) - run["bits"], run["bits"])
                result["ber"] = run
            result["cpu_s"] = time.process_time() - start_cpu
            results.append(result)
        save_result(job, results)


# PLOTS

def write_plots(params, directory, label, figures, run_dir, use_rtl=True):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)

    # TRAINING TRACE
    band, fine = start_codes(params)["low"]
    if use_rtl:
        trace, _ = rtl_trace(params, run_dir, band, fine)
        source, flag = "RTL trained on the model", "lock"
    else:
        band = model.acquisition_band(params)
        fine = model.acquisition_starts(params, band)["edge"]
        result = model.pull_in(params, "four_state", band, fine, model.acquisition_gain(params, band))
        trace = [(time_s, band, code, net, int(result.acquired and time_s >= result.entry_s))
                 for time_s, code, _, net in result.trace]
        source, flag = "fine pull-in of the model", "acquired"
    trace = np.array(trace, dtype=float)
    figure = Figure(figsize=(7, 6), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots(4, 1, sharex=True)
    time_us = trace[:, 0] * 1e6
    for axis, column, name in zip(axes, (1, 2, 3, 4), ("band", "fine code", "net count", flag)):
        axis.step(time_us, trace[:, column], where="post")
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
    axes[3].set_xlabel("time (us), one point a training window")
    figure.suptitle(f"Training from {params.f_hz[band, fine] / 1e6:.1f} MHz, {source} "
                    f"({label} parameters)", fontsize=9)
    figure.tight_layout()
    figure.savefig(directory / "training_trace.png", metadata={"Software": None})

    # BATHTUB
    phase, ber = model.bathtub(params, RJ_UI_RMS, SJ_UIPP)
    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for name, values in ber.items():
        axes.plot(phase, np.log10(np.maximum(values, 1e-30)), label=name.upper())
    axes.axhline(-12, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_ylim(-30, 0)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("log10 BER (estimate)")
    axes.set_title(f"Bathtub from the pulse, {RJ_UI_RMS} UI rms RJ, {SJ_UIPP} UIpp SJ, offsets "
                   f"({label} parameters)", fontsize=8)
    axes.legend()
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(directory / "bathtub.png", metadata={"Software": None})
    centre = int(np.argmin(np.abs(phase)))
    figures["bathtub_centre_log10_ber"] = float(np.log10(max(max(values[centre] for values in ber.values()),
                                                             1e-30)))


# MAIN

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m naklock.model_bench")
    parser.add_argument("--nominal", action="store_true",
                        help="use the nominal parameters instead of the block runs")
    parser.add_argument("--plots", metavar="DIR", help="write training_trace.png and bathtub.png here")
    parser.add_argument("--no-rtl", action="store_true",
                        help="skip the RTL training and BER runs (model figures only)")
    parser.add_argument("--eye", action="store_true",
                        help="the model's slicer-input eye from the pulse run alone")
    parser.add_argument("--dir", help="run folder of a --nominal run outside signoff "
                                      "(default build/model_nominal)")
    args = parser.parse_args(argv)
    env = environment(args.nominal, args.dir)
    figures = {}

    # EYE ALONE
    # A short bench of its own, so that a circuit fault in the front end moves a row of the model
    # without the DCO curve, training and BER runs at every corner
    if args.eye:
        eye = model.eye(model.Params.nominal() if args.nominal else eye_params(env, figures))
        figures.update(eye_height_mv=eye.height_mv, eye_width_ui=eye.width_ui, cpu_s=cpu_s())
        report(figures)
        return 0

    # PARAMETERS
    if args.nominal:
        params = model.Params.nominal()
        label = "nominal"
        note("nominal parameters typed from the plan, not from block runs: the figures are nominal")
    else:
        params = measured_params(env, figures)
        if not args.no_rtl:
            params, _, measured = anchored_params(env, params, env["dir"], figures)
            figures["anchor_codes"] = len(measured)
        label = f"measured, {env.get('corner', 'unknown')}"
    figures["model_bands"] = params.bands

    # EYE
    eye = model.eye(params)
    figures["eye_height_mv"] = eye.height_mv
    figures["eye_width_ui"] = eye.width_ui

    # NET COUNT AGAINST OFFSET
    points = model.count_sweep(params)
    worst, right = model.sweep_margin(points)
    figures["net_count_sign_ok"] = int(right)
    figures["net_count_points"] = len(points)
    figures["net_count_worst_offset_pct"] = worst.offset * 100
    figures["net_count_worst_net"] = worst.net
    print(f"net count worst at band {worst.band} fine {worst.fine}: {worst.offset * 100:+.2f} %, "
          f"net {worst.net}", file=sys.stderr)

    # RTL ON THE MODEL AND ACQUISITION
    # The RTL runs in its own simulator process, so the acquisition runs go on beside it
    starts = start_codes(params)
    requests = [] if args.no_rtl else rtl_requests(params)
    with ThreadPoolExecutor(max_workers=1) as pool:
        rtl_run = pool.submit(run_rtl, params, env["dir"], requests) if requests else None
        acquisition_cpu = time.thread_time()
        acquisition, _ = acquisition_figures(params)
        figures.update(acquisition)
        figures["acquisition_cpu_s"] = time.thread_time() - acquisition_cpu
        rtl_results = rtl_run.result() if rtl_run else None

    for name in ("low", "high"):
        band, fine = starts[name]
        figures[f"start_{name}_mhz"] = params.f_hz[band, fine] / 1e6
    if args.no_rtl:
        note("RTL runs skipped (--no-rtl): no lock time, BER or phase error")
    else:
        results = dict(zip([request["name"] for request in requests], rtl_results))
        low, high = results["lock_low"], results["lock_high"]
        figures.update(lock_figures(low, high))
        for name, result in (("low", low), ("high", high)):
            band = starts[name][0]
            if not result["band_min"] <= band <= result["band_max"]:
                note(f"the {name} start code lies in band {band}, outside the reset limits "
                     f"{result['band_min']} to {result['band_max']}, so training started from the nearer limit")
            if not result.get("locked"):
                note(f"training from the {name} start did not lock: step {result.get('step')}, "
                     f"cause {result.get('cause')}; its lock time is the time it ran")

        # phase error in lock over the landings, no jitter
        errors = {}
        landing_cpu = 0.0
        for shift in LANDING_SHIFTS:
            result = low if shift == 0 else results[f"landing_{landing_tag(shift)}"]
            errors[shift] = landing_phase_error(shifted(params, shift), result)
            landing_cpu += result["cpu_s"]
            if not result.get("locked"):
                note(f"no lock window with the curve shifted by {shift * 100:+.1f} %, so that landing's "
                     f"phase error is {UNLOCKED_PHASE_ERROR_UI} UI")
        figures.update(phase_error_figures(errors))
        figures["phase_error_landings_cpu_s"] = landing_cpu

        # errors with offset and jitter
        runs = {ppm: results[f"ber_{ppm:+.0f}"] for ppm in BER_PPM}
        figures.update(ber_figures(runs))
        for ppm, result in runs.items():
            if not (result.get("locked") and "ber" in result):
                note(f"the {ppm:+.0f} ppm run did not lock, so all of its {BER_BITS} bits count as errors")
        note(f"ber_errors is an estimate from the bit-by-bit model ({label} parameters). It assumes "
             f"{BER_PATTERN} at +300 and -300 ppm, {SJ_UIPP} UIpp sinusoidal jitter at {SJ_HZ / 1e6:.0f} MHz "
             f"and {RJ_UI_RMS} UI rms random jitter on the data edges, sampler offsets "
             f"({params.provenance.get('offsets', 'of unknown origin')}), and no noise of the samplers, "
             "the DCO or the supply. ber_errors adds the errors of both runs against the sent bits, "
             "and ber_bits is the shorter run")

    if args.plots:
        write_plots(params, args.plots, label, figures, env["dir"], use_rtl=not args.no_rtl)

    figures["cpu_s"] = cpu_s()
    report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:         # a block run, the RTL build or a simulation that fails
        print(f"model_bench: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
