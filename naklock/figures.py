import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from naklock import eye_scan, model, model_bench, spice

ROOT = Path(__file__).resolve().parent.parent
SCAN_DECK = ROOT / "benches" / "scan_offset.sp"
STANDARD_CELLS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
UI = model.UI

# SCAN ON THE MODEL
# PRBS7 repeats every 127 bits, so 254 slots give every pattern position to each scan phase twice
# and stay within the sequencer's 8-bit count. Three slots more serve the compared bits on either side.
SCAN_BITS = 4 * 127 + 6
FILL_PERIODS = 1
STEPS_PER_UI = 32
CROSSING_POINTS_PER_UI = 256
BER_LEVEL = 1e-12
EYE_SAMPLES_UI = {"d0": 0.0, "d180": 1.0}

SCAN_LINE = re.compile(r"^scan_offset_(0|[pm]\d+)_mv = (.*)$")


class FigureError(RuntimeError):
    pass


# SCAN DAC

def scan_dac(text):
    """Threshold in volts at each signed offset code from the scan_offset deck's log."""
    found = {}
    for line in text.splitlines():
        match = SCAN_LINE.match(spice.PROMPT.sub("", line.strip()))
        if not match:
            continue
        label, value = match.groups()
        try:
            volts = float(value) * 1e-3
        except ValueError:
            raise FigureError(f"scan_offset_{label}_mv: '{value}' is not a number") from None
        if not np.isfinite(volts):
            raise FigureError(f"scan_offset_{label}_mv is not finite")

        # Code 0 with the sign bit set is measured too, but the sequencer never sets it
        if label == "m0":
            continue
        code = 0 if label == "0" else (1 if label[0] == "p" else -1) * int(label[1:])
        if abs(code) > eye_scan.OFFSET_CODES:
            raise FigureError(f"scan_offset_{label}_mv lies outside the DAC's {eye_scan.OFFSET_CODES} codes")
        if code in found:
            raise FigureError(f"scan_offset_{label}_mv is printed twice")
        found[code] = volts
    missing = [code for code in range(-eye_scan.OFFSET_CODES, eye_scan.OFFSET_CODES + 1) if code not in found]
    if missing:
        shown = ", ".join(str(code) for code in missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise FigureError(f"the scan_offset log has no threshold for {len(missing)} codes ({shown})")
    return found


def scan_thresholds(dac, scan_offset_v):
    """Signed codes and the scan sampler's threshold at each: its own offset plus the DAC's shift."""
    codes = np.arange(-eye_scan.OFFSET_CODES, eye_scan.OFFSET_CODES + 1)
    return codes, scan_offset_v + np.array([dac[code] - dac[0] for code in codes])


def kit_cells(deck, netlist, library):
    """Subcircuits of the kit's standard cells that the deck uses and the netlist lacks."""
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.I | re.M)}
    used = sorted({name.lower() for name in re.findall(r"\bsky130_fd_sc_hd__\w+", deck, re.I)} - defined)
    blocks = []
    for name in used:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", library, re.I | re.M | re.S)
        if not match:
            raise FigureError(f"the kit's standard cells have no {name}")
        blocks.append(match.group(0))
    return blocks


def run_scan_deck(env):
    """benches/scan_offset.sp at env's corner; returns its log.

    signoff adds the kit's standard cells that a deck bench uses, so they are added here too.
    """
    title, _, body = SCAN_DECK.read_text().partition("\n")
    library = Path(os.environ.get("PDK_ROOT", "")) / STANDARD_CELLS
    if not library.is_file():
        raise FigureError(f"no {library}")
    cells = kit_cells(body, Path(env["netlist"]).read_text(errors="replace"), library.read_text(errors="replace"))
    deck = "\n".join([title, f".include {env['header']}", f".include {env['netlist']}", *cells,
                      f".param vdd={env['vdd']}", body])
    try:
        with spice.Session(env["dir"], deck, "scan_offset"):
            pass
    except spice.SpiceError as error:
        raise FigureError(f"scan_offset deck: {error}") from error
    return (Path(env["dir"]) / "scan_offset.log").read_text(errors="replace")


# RECOVERED CLOCK

def crossing_delay(evaluate, bits, bit_start, ui, edge_thresholds, points_per_ui=CROSSING_POINTS_PER_UI):
    """Median delay of the data crossings after their bit boundaries, in seconds.

    The boundary after bit k is sampled by edge sampler k % 2 (E90 after a D0 bit, E270 after a
    D180 bit) against its own threshold. The bang-bang loop holds the clock where early and late
    votes balance, which puts the edge samplers at this median.
    """
    bits = np.asarray(bits)
    moved = np.flatnonzero(bits[:-1] != bits[1:])
    if len(moved) == 0:
        raise FigureError("the bits hold no transition")
    grid = (np.arange(points_per_ui + 1) / points_per_ui - 0.5) * ui
    boundary = np.asarray(bit_start)[moved + 1]
    times = boundary[:, None] + grid[None, :]
    values = evaluate(times.ravel()).reshape(times.shape)
    values = values - np.asarray(edge_thresholds)[moved % 2][:, None]
    rising = bits[moved + 1] == 1
    after = np.where(rising[:, None], values > 0, values <= 0)

    # nearest crossing to the boundary on each row
    delays = []
    for row in range(len(moved)):
        steps = np.flatnonzero(~after[row, :-1] & after[row, 1:])
        if len(steps) == 0:
            continue
        index = steps[np.argmin(np.abs(grid[steps]))]
        low, high = values[row, index], values[row, index + 1]
        fraction = low / (low - high) if high != low else 0.5
        delays.append(grid[index] + fraction * (grid[index + 1] - grid[index]))
    if 2 * len(delays) < len(moved):
        raise FigureError(f"only {len(delays)} of {len(moved)} transitions cross the edge thresholds "
                          "within half a UI")
    return float(np.median(delays))


# COUNT MAP

def compared_lag(position_ui):
    """Place past data[2j] of the data bit whose sample lies nearest a scan sample this far after it."""
    return int(np.floor(position_ui + 0.5 + 1e-9))


def scan_counts(evaluate, bits, bit_start, ui, delay, thresholds, data_thresholds, positions_ui):
    """Mismatches of the scan sampler against the data bit it is compared with, (codes, positions).

    Even bits are D0 bits. One scan decision is taken a slot, positions_ui after the slot's D0
    sample, as the sequencer takes them, and each is compared with the data sampler's decision on
    the bit whose sample lies nearest.
    """
    bits = np.asarray(bits)
    bit_start = np.asarray(bit_start)
    positions_ui = np.asarray(positions_ui, dtype=float)
    lags = np.array([compared_lag(position) for position in positions_ui])
    sampled = bit_start + delay + ui / 2
    levels = np.where(np.arange(len(bits)) % 2 == 0, data_thresholds["d0"], data_thresholds["d180"])
    data = evaluate(sampled) > levels
    slots = np.arange(2, len(bits) - 4, 2)
    if len(slots) == 0 or lags.min() < -2 or lags.max() > 4:
        raise FigureError("the scan positions reach past the bits")
    compared = data[slots[:, None] + lags[None, :]]
    times = sampled[slots][:, None] + positions_ui[None, :] * ui
    values = evaluate(times.ravel()).reshape(times.shape)
    thresholds = np.asarray(thresholds, dtype=float)
    decisions = values[None, :, :] > thresholds[:, None, None]
    return (decisions != compared[None, :, :]).sum(axis=1)


def wrapped(position_ui):
    """A scan position moved by whole slots (2 UI) into -0.5 to 1.5 UI, and the UI it moved."""
    inside = (position_ui + 0.5) % 2 - 0.5
    return inside, position_ui - inside


def sequencer_columns(positions_ui):
    """Column of each of the sequencer's eight phases in a map over positions_ui.

    A phase sampled past 1.5 UI shows 2 UI earlier, against the slot after. The sequencer's
    compared bit must be the nearest one that the map uses, so a table of the twin that
    disagrees stops the figure.
    """
    positions_ui = np.asarray(positions_ui, dtype=float)
    columns = []
    for phase in range(eye_scan.PHASES):
        position, moved = wrapped(eye_scan.SCAN_POSITION_UI[phase])
        found = np.flatnonzero(np.isclose(positions_ui, position, atol=1e-9))
        if len(found) != 1:
            raise FigureError(f"the map has no column at phase {phase} ({position:.4f} UI)")
        if eye_scan.compared_bit(phase, 0) - round(moved) != compared_lag(position):
            raise FigureError(f"phase {phase} at {position:.4f} UI is compared with bit "
                              f"{eye_scan.compared_bit(phase, 0)}, not the nearest")
        columns.append(int(found[0]))
    return columns


def scan_positions(steps_per_ui=STEPS_PER_UI):
    """Two UI of scan positions from -0.5 UI on, each sequencer phase on a step."""
    phase = wrapped(eye_scan.SCAN_POSITION_UI[0])[0]
    first = phase - np.floor((phase + 0.5) * steps_per_ui + 1e-9) / steps_per_ui
    return first + np.arange(2 * steps_per_ui) / steps_per_ui


def open_width_ui(counts, codes, positions_ui, code, position_ui):
    """Width in UI of the run of zero counts at one code that holds the column nearest position_ui."""
    rows = np.flatnonzero(np.asarray(codes) == code)
    if len(rows) != 1:
        raise FigureError(f"the map has no row at code {code}")
    row = np.asarray(counts)[rows[0]]
    positions_ui = np.asarray(positions_ui, dtype=float)
    column = int(np.argmin(np.abs(positions_ui - position_ui)))
    if row[column]:
        return 0.0
    low = high = column
    while low > 0 and row[low - 1] == 0:
        low -= 1
    while high < len(row) - 1 and row[high + 1] == 0:
        high += 1
    if low == 0 or high == len(row) - 1:
        raise FigureError(f"the eye at code {code} reaches the edge of the map")
    return float((high - low + 1) * (positions_ui[1] - positions_ui[0]))


def model_scan(params, codes, thresholds, bits=SCAN_BITS, steps_per_ui=STEPS_PER_UI):
    """Count map of the model's slicer input over two UI, the recovered clock's delay and the
    decisions a point."""
    lane = model.LaneModel(params, pattern="prbs7")
    first = lane.history_bits + FILL_PERIODS * 127
    lane.evaluate([lane.t_first + (first + bits + 8) * UI])
    sent = np.asarray(lane.sent[first:first + bits])
    bit_start = lane.t_first + np.arange(first, first + bits) * UI + lane.step.crossing_s
    offsets = params.offsets_v
    delay = crossing_delay(lane.evaluate, sent, bit_start, UI, (offsets["e90"], offsets["e270"]))
    positions = scan_positions(steps_per_ui)
    counts = scan_counts(lane.evaluate, sent, bit_start, UI, delay, thresholds,
                         {"d0": offsets["d0"], "d180": offsets["d180"]}, positions)
    return positions, counts, delay, len(np.arange(2, bits - 4, 2))


# BATHTUB

def opening_ui(phase, rates, level=BER_LEVEL):
    """Width in UI about phase 0 where the worst sampler's BER stays at or below level.

    Each side is interpolated on log10 BER between the last phase inside and the first outside.
    """
    phase = np.asarray(phase, dtype=float)
    if not rates:
        raise FigureError("the bathtub has no sampler")
    curves = np.vstack([np.asarray(values, dtype=float) for values in rates.values()])
    if curves.shape[1] != len(phase) or len(phase) < 3:
        raise FigureError(f"the bathtub has {curves.shape[1]} rates for {len(phase)} phases")
    if not (np.isfinite(curves).all() and np.isfinite(phase).all()) or (curves < 0).any():
        raise FigureError("the bathtub holds rates that are not finite or below zero")
    if (np.diff(phase) <= 0).any():
        raise FigureError("the bathtub's phases must rise")
    logs = np.log10(np.maximum(curves.max(axis=0), 1e-300))
    limit = np.log10(level)
    centre = int(np.argmin(np.abs(phase)))
    if logs[centre] > limit:
        return 0.0

    edges = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < len(phase) and logs[index + direction] <= limit:
            index += direction
        outside = index + direction
        if not 0 <= outside < len(phase):
            raise FigureError(f"the bathtub stays below {level:g} to its {'left' if direction < 0 else 'right'} end")
        fraction = (limit - logs[index]) / (logs[outside] - logs[index])
        edges.append(phase[index] + fraction * (phase[outside] - phase[index]))
    return float(edges[1] - edges[0])


# RUN NAME

def run_name():
    """When and on which commit the figures were made."""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"make figures, {stamp}, commit unknown"
    return f"make figures, {stamp}, commit {commit}{' with local changes' if changed else ''}"


# PLOTS

def new_figure(size):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=size, dpi=100)
    FigureCanvasAgg(figure)
    return figure


def save(figure, path):
    figure.savefig(path, metadata={"Software": None})
    size = Path(path).stat().st_size
    if size > 150_000:
        raise FigureError(f"{path} is {size} bytes, over 150 kB")


def plot_scan(path, positions, codes, counts, decisions, run, corner, scan_mv):
    from matplotlib.colors import LogNorm

    figure = new_figure((7.5, 5.2))
    axes = figure.add_subplot()
    rate = counts / decisions
    shown = np.where(rate > 0, rate, np.nan)
    step = positions[1] - positions[0]
    image = axes.imshow(shown, origin="lower", aspect="auto", interpolation="nearest", cmap="viridis",
                        norm=LogNorm(vmin=1 / decisions, vmax=1.0),
                        extent=(positions[0] - step / 2, positions[-1] + step / 2, codes[0] - 0.5, codes[-1] + 0.5))
    axes.contour(positions, codes, (counts == 0).astype(float), levels=[0.5], colors="tab:red", linewidths=0.8)
    phases = sorted(((phase, wrapped(position)[0]) for phase, position in eye_scan.SCAN_POSITION_UI.items()),
                    key=lambda item: item[1])
    for phase, position in phases:
        axes.axvline(position, color="0.5", linewidth=0.5, linestyle=":")
    top = axes.secondary_xaxis("top")
    top.set_xticks([position for _, position in phases], [str(phase) for phase, _ in phases])
    top.set_xlabel("sequencer phase (scan_sel)", fontsize=8)
    axes.set_xlabel("scan sample after the D0 sample (UI)")
    axes.set_ylabel("scan offset code")
    colour = figure.colorbar(image, ax=axes)
    colour.set_label(f"mismatch ratio over {decisions} decisions (white: none)")
    axes.set_title(f"Eye scan on the model at {corner}, measured parameters\n{run}\n"
                   f"scan DAC from the scan_offset deck ({scan_mv[0]:+.1f} to {scan_mv[1]:+.1f} mV), "
                   "sampler offsets of the fixed-seed mismatch run,\nPRBS7, no jitter, clock held where the "
                   "edge votes balance; red: no mismatch", fontsize=7)
    figure.tight_layout()
    save(figure, path)


def plot_trace(path, trace, start_mhz, run, corner, lock_us):
    trace = np.array(trace, dtype=float)
    figure = new_figure((7, 6))
    axes = figure.subplots(4, 1, sharex=True)
    time_us = trace[:, 0] * 1e6
    for axis, column, name in zip(axes, (1, 2, 3, 4), ("band", "fine code", "net count", "lock")):
        axis.step(time_us, trace[:, column], where="post")
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
    axes[3].set_xlabel("time from reset (us), one point a training window")
    ending = f"locked {lock_us:.1f} us after training began" if np.isfinite(lock_us) else "no lock"
    figure.suptitle(f"Training of the RTL on the model from {start_mhz:.1f} MHz, {corner}, measured parameters\n"
                    f"{run}, {ending}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


def plot_bathtub(path, phase, rates, run, corner, opening):
    figure = new_figure((6, 4.2))
    axes = figure.add_subplot()
    for name, values in rates.items():
        axes.plot(phase, np.log10(np.maximum(values, 1e-30)), label=name.upper())
    axes.axhline(np.log10(BER_LEVEL), color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_ylim(-30, 0)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("log10 BER (estimate)")
    axes.set_title(f"Bathtub of the model at {corner}, measured parameters, {opening:.3f} UI open at 1e-12\n"
                   f"{run}\n{model_bench.RJ_UI_RMS} UI rms RJ, {model_bench.SJ_UIPP} UIpp SJ, measured "
                   "sampler offsets, no amplitude noise", fontsize=7)
    axes.legend()
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, path)


# MAIN

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m naklock.figures")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNGs (default doc/)")
    args = parser.parse_args(argv)
    env = spice.environment(FigureError)
    corner = env.get("corner", "unknown")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    run = run_name()
    figures = {}

    # BLOCK RUNS AND SCAN DAC
    with ThreadPoolExecutor(max_workers=1) as pool:
        scan_run = pool.submit(run_scan_deck, env)
        params = model_bench.measured_params(env, figures)
        dac = scan_dac(scan_run.result())
    params, _, measured = model_bench.anchored_params(env, params, env["dir"], figures)
    figures["anchor_codes"] = len(measured)

    # EYE SCAN
    codes, thresholds = scan_thresholds(dac, params.offsets_v["scan"])
    positions, counts, delay, decisions = model_scan(params, codes, thresholds)
    columns = sequencer_columns(positions)
    eight = np.minimum(counts[:, columns], eye_scan.COUNT_FULL)
    figures["scan_decisions"] = decisions
    figures["scan_clock_delay_ps"] = delay * 1e12
    figures["scan_dac_low_mv"] = (dac[-eye_scan.OFFSET_CODES] - dac[0]) * 1e3
    figures["scan_dac_high_mv"] = (dac[eye_scan.OFFSET_CODES] - dac[0]) * 1e3
    for name in eye_scan.EYE_PHASES:
        eye = eye_scan.scan_eye(eight, codes, name)
        figures[f"scan_{name}_height_codes"] = eye.height_codes
        figures[f"scan_{name}_width_steps"] = eye.width_steps
        figures[f"scan_{name}_width_fine_ui"] = open_width_ui(counts, codes, positions, eye.row_code,
                                                              EYE_SAMPLES_UI[name])
        if eye.height_codes:
            low = int(np.flatnonzero(codes == eye.low_code)[0])
            high = int(np.flatnonzero(codes == eye.high_code)[0])
            figures[f"scan_{name}_open_mv"] = (thresholds[high] - thresholds[low]) * 1e3
    plot_scan(out / "eye_scan_2d.png", positions, codes, counts, decisions, run, corner,
              (figures["scan_dac_low_mv"], figures["scan_dac_high_mv"]))

    # TRAINING TRACE
    band, fine = model_bench.start_codes(params)["low"]
    trace, result = model_bench.rtl_trace(params, env["dir"], band, fine)
    lock_us = model_bench.lock_time_us(result) if result.get("locked") else float("nan")
    figures["trace_locked"] = int(bool(result.get("locked")))
    figures["trace_lock_time_us"] = model_bench.lock_time_us(result)
    plot_trace(out / "training_trace.png", trace, params.f_hz[band, fine] / 1e6, run, corner, lock_us)

    # BATHTUB
    phase, rates = model.bathtub(params, model_bench.RJ_UI_RMS, model_bench.SJ_UIPP)
    opening = opening_ui(phase, rates)
    figures["bathtub_opening_ui"] = opening
    plot_bathtub(out / "bathtub.png", phase, rates, run, corner, opening)

    figures["cpu_s"] = model_bench.cpu_s()
    print(f"note: figures of {run}, written to {out}", file=sys.stderr)
    report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:         # a block run, the RTL build or a simulation that fails
        print(f"figures: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
