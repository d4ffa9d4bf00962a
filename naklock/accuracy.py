import argparse
import re
import resource
import sys
import time

import numpy as np

from naklock import dco, driver, lane, measure, prbs, spice, termination, wave

ACCEPT_CODES = [(10, 32), (15, 63), (0, 0)]
ACCEPT_STOP = 40e-9
REFERENCE_TRTOL = 1
REFERENCE_MAX_STEP = 5e-12
ACCEPT_PPM = 200
ACCEPT_JITTER = 2e-12

LOAD_STOP = 40e-9
LOAD_CODE = (10, 32)

LANE_CODE = (10, 32)
IDLE_STOP = 45e-9
DATA_BITS = 92
DATA_FIRST_BIT = 1e-9
WINDOW = 10e-9
WINDOW_FROM = 15e-9


class AccuracyError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


# MEASUREMENTS

def charge_per_cycle(t, i, rises):
    """Charge (C) that a load takes from its clock per cycle: the positive part of i over whole cycles."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or len(t) < 2 or (np.diff(t) <= 0).any():
        raise AccuracyError("current and time must be equal-length series with rising time")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(rises))):
        raise AccuracyError("current or edge times not finite")
    if len(rises) < 2 or (np.diff(rises) <= 0).any():
        raise AccuracyError("charge per cycle needs at least two rising edge times")
    if rises[0] < t[0] or rises[-1] > t[-1]:
        raise AccuracyError("the edges lie outside the waveform")
    grid = np.union1d(t[(t > rises[0]) & (t < rises[-1])], rises[[0, -1]])
    current = np.clip(np.interp(grid, t, i), 0.0, None)
    return float(np.trapezoid(current, grid) / (len(rises) - 1))


def edge_capacitance(t, v, i, vdd):
    """Capacitance (F) that a clock load shows on its rising edges: charge from 20 to 80 % over 0.6 vdd."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.shape != i.shape or len(t) < 2 or (np.diff(t) <= 0).any():
        raise AccuracyError("clock, current and time must be equal-length series with rising time")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise AccuracyError("clock or current not finite")
    starts = measure.edges(t, v, 0.2 * vdd)
    stops = measure.edges(t, v, 0.8 * vdd)
    values = []
    for start in starts:
        later = stops[stops > start]
        if not len(later):
            break
        grid = np.union1d(t[(t > start) & (t < later[0])], [start, later[0]])
        values.append(np.trapezoid(np.interp(grid, t, i), grid) / (0.6 * vdd))
    if len(values) < 2:
        raise AccuracyError("fewer than two complete rising edges")
    return float(np.mean(values))


def lane_idle_deck(env, band, fine, trim, title):
    """The lane's own deck on one code, its driver held at the common mode."""
    held = f"0 {lane.DRIVER_VCM}"
    text = lane.lane_deck(env, band, [(0.0, fine)], trim, (held, held), title)
    if spice.OPTIONS not in text or re.search(rf"bypass\s*=\s*1|trtol\s*=\s*(?!{spice.TRTOL:g}\b)", text):
        raise AccuracyError("the lane deck does not run at the project's simulator options")
    return text


def window_change_pct(periods):
    """Largest change of the mean period from one window to the next, as % of the mean."""
    periods = np.asarray(periods, dtype=float)
    if len(periods) < 2 or not np.all(np.isfinite(periods)) or (periods <= 0).any():
        raise AccuracyError("need two or more positive window periods")
    return float(np.max(np.abs(np.diff(periods))) / np.mean(periods) * 100)


# SIMULATOR SETTINGS

def settings(env, trtol, max_step):
    vdd = env["vdd"]
    worst_ppm = 0.0
    worst_jitter = 0.0
    with dco.open_session(env["dir"], env["header"], env["netlist"], vdd, "accuracy") as session:
        for band, fine in ACCEPT_CODES:
            label = f"b{band}f{fine}"
            results = {}
            for kind, (tolerance, step) in (("run", (trtol, max_step)),
                                            ("reference", (REFERENCE_TRTOL, REFERENCE_MAX_STEP))):
                session.send([f"option trtol={tolerance:g}"])
                begin = dco.session_cpu(session)
                session.send(dco.code_commands(dco.Code(band, fine), vdd))
                t, waves = session.transient(ACCEPT_STOP, ["v(ck0)"], step=dco.STEP, max_step=step)
                end = dco.session_cpu(session)
                rises = dco.rising_edges(t, waves["v(ck0)"], vdd, dco.ENABLE_AT + dco.SETTLE)
                period = (rises[-1] - rises[0]) / (len(rises) - 1)
                period_rms, cycle_rms = dco.jitter(rises)
                results[kind] = period
                show(f"{label}_{kind}_mhz", 1e-6 / period)
                show(f"{label}_{kind}_period_jitter_ps", period_rms * 1e12)
                show(f"{label}_{kind}_cycle_jitter_ps", cycle_rms * 1e12)
                show(f"{label}_{kind}_cycles", len(rises) - 1, 0)
                if begin is not None and end is not None:
                    show(f"{label}_{kind}_cpu_s", end - begin, 2)
                if kind == "run":
                    worst_jitter = max(worst_jitter, period_rms, cycle_rms)
            ppm = (results["reference"] / results["run"] - 1) * 1e6
            show(f"{label}_error_ppm", ppm, 1)
            worst_ppm = max(worst_ppm, abs(ppm))
    show("trtol", trtol, 2)
    show("max_step_ps", max_step * 1e12, 2)
    show("worst_error_ppm", worst_ppm, 1)
    show("worst_jitter_ps", worst_jitter * 1e12)
    show("accepted", int(worst_ppm < ACCEPT_PPM and worst_jitter < ACCEPT_JITTER), 0)


# CLOCK LOADS

def loads(env):
    vdd = env["vdd"]
    code = dco.Code(*LOAD_CODE)
    found = {}
    for fixture in ("cells", "lumped"):
        probes = [f"v(ck{k})" for k in range(8)]
        if fixture == "cells":
            probes += [f"i(vsense{k})" for k in range(8)]
        with dco.open_session(env["dir"], env["header"], env["netlist"], vdd, f"loads_{fixture}",
                              loads=fixture) as session:
            begin = dco.session_cpu(session)
            t, waves = dco.run_code(session, code, LOAD_STOP, probes)
            end = dco.session_cpu(session)
        f = dco.frequency(t, waves["v(ck0)"], vdd)
        edge, spacing = dco.phase_figures(t, waves, vdd)
        found[fixture] = f
        show(f"{fixture}_mhz", f / 1e6)
        show(f"{fixture}_edge_ps", edge * 1e12, 2)
        show(f"{fixture}_spacing_error_ps", spacing * 1e12, 2)
        if begin is not None and end is not None:
            show(f"{fixture}_cpu_s", end - begin, 2)
        if fixture == "cells":
            settled = t >= dco.ENABLE_AT + dco.SETTLE
            for k in range(8):
                clock, current = waves[f"v(ck{k})"], waves[f"i(vsense{k})"]
                rises = dco.rising_edges(t, clock, vdd, dco.ENABLE_AT + dco.SETTLE)
                charge = charge_per_cycle(t, current, rises)
                show(f"pin_charge_ck{k}_fc", charge * 1e15, 2)
                edge = edge_capacitance(t[settled], clock[settled], current[settled], vdd)
                show(f"pin_load_ck{k}_ff", edge * 1e15, 2)
    show("lumped_against_cells_ppm", (found["lumped"] / found["cells"] - 1) * 1e6, 1)


# PERIOD WITH AND WITHOUT DATA ON THE LANE

def modulation(env):
    vdd = env["vdd"]
    band, fine = LANE_CODE
    probes = ["v(xlane.ck2)"]
    trim, _ = termination.choose_trim(env)
    show("trim_code", trim, 0)
    session = spice.Session(env["dir"], lane_idle_deck(env, band, fine, trim, "idle and data"),
                            "lane_accuracy")
    try:
        t, waves = session.transient(IDLE_STOP, probes, step=dco.STEP)
        idle_rises = dco.rising_edges(t, waves["v(xlane.ck2)"], vdd, WINDOW_FROM)

        bits = prbs.prbs7(DATA_BITS)
        pwl, _ = driver.driver_pwl(bits, DATA_FIRST_BIT, vcm=lane.DRIVER_VCM)
        session.alter_pwl("vtxp", lane.pwl_points(pwl[0]))
        session.alter_pwl("vtxn", lane.pwl_points(pwl[1]))
        data_stop = DATA_FIRST_BIT + DATA_BITS * lane.UI
        t, waves = session.transient(data_stop, probes, step=dco.STEP)
        data_rises = dco.rising_edges(t, waves["v(xlane.ck2)"], vdd, WINDOW_FROM)
    finally:
        session.close()

    idle_periods = dco.window_periods(idle_rises, WINDOW, WINDOW_FROM)
    data_periods = dco.window_periods(data_rises, WINDOW, WINDOW_FROM)
    idle = (idle_rises[-1] - idle_rises[0]) / (len(idle_rises) - 1)
    data = (data_rises[-1] - data_rises[0]) / (len(data_rises) - 1)
    show("lane_idle_mhz", 1e-6 / idle)
    show("lane_data_mhz", 1e-6 / data)
    show("idle_window_change_pct", window_change_pct(idle_periods))
    show("data_window_change_pct", window_change_pct(data_periods))
    for name, rises in (("idle", idle_rises), ("data", data_rises)):
        period_rms, cycle_rms = dco.jitter(rises)
        show(f"{name}_period_jitter_ps", period_rms * 1e12, 3)
        show(f"{name}_cycle_jitter_ps", cycle_rms * 1e12, 3)
    show("data_windows", len(data_periods), 0)
    for k, period in enumerate(data_periods):
        show(f"data_window{k}_mhz", 1e-6 / period)
    show("data_against_idle_ppm", (idle / data - 1) * 1e6, 1)


# MODEL CURVE

def curve_run(env):
    began = cpu_seconds()
    result = dco.curve(env, check=dco.CURVE_CHECK)
    show("curve_cpu_s", cpu_seconds() - began, 1)
    show("settle_scale_ppm", (result["settle_scale"] - 1) * 1e6, 1)
    show("prop_up_lsb", result["prop_up_frac"])
    show("prop_dn_lsb", result["prop_dn_frac"])
    show("measured_codes", len(result["measured"]), 0)
    check = result["check"]
    band, fine = check["code"]
    show(f"check_b{band}f{fine}_measured_mhz", check["measured_hz"] / 1e6)
    show(f"check_b{band}f{fine}_curve_mhz", check["curve_hz"] / 1e6)
    show("check_error_ppm", check["error_ppm"], 1)
    f = result["f_hz"]
    straight = f[band, 0] + (f[band, dco.FINE_MAX] - f[band, 0]) * fine / dco.FINE_MAX
    show("check_straight_line_error_ppm", (straight / check["measured_hz"] - 1) * 1e6, 1)
    estimated = set(result.get("estimated_bands", ()))
    show("estimated_bands", len(estimated), 0)
    for b in sorted(set(range(dco.BANDS)) - estimated):
        show(f"band{b}_low_mhz", f[b, 0] / 1e6)
        show(f"band{b}_high_mhz", f[b, dco.FINE_MAX] / 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m naklock.accuracy")
    parser.add_argument("what", choices=["settings", "loads", "modulation", "curve"])
    parser.add_argument("--trtol", type=float, default=spice.TRTOL)
    parser.add_argument("--max-step", type=float, default=spice.MAX_STEP)
    args = parser.parse_args(argv)
    env = spice.environment(AccuracyError)
    began = time.time()
    if args.what == "settings":
        settings(env, args.trtol, args.max_step)
    elif args.what == "loads":
        loads(env)
    elif args.what == "modulation":
        modulation(env)
    else:
        curve_run(env)
    show("cpu_s", cpu_seconds() + time.process_time(), 1)
    show("wall_s", time.time() - began, 1)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AccuracyError, dco.DcoError, spice.SpiceError, lane.LaneError, termination.TrimError,
            wave.MeasureError, measure.MeasureError, OSError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
