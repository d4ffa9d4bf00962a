import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from naklock import cores

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
STAGE_PATH = Path("sky130hd") / "naklock" / "base"
CORNERS = ("slow", "fast")
FLOW_SLOTS = 3  # four threads, about 2.4 cores over a whole run (3,123 CPU s in 1,280 s)
CHECKS = ("setup", "hold")
CLOCKS = {"div4": "ck_div4", "div8": "ck_div8"}


class FlowError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None


# ROUTING
VIOLATION_COUNT = re.compile(r"Number of violations = (\S+?)\.?$", re.M)
VIOLATION_ENTRY = re.compile(r"^\s*violation type:", re.M)


def route_violations(log_text, drc_text):
    """Violations left by detailed routing: the last count of its log, or more if its report lists more."""
    counts = VIOLATION_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the detailed-route log holds no violation count")
    if not counts[-1].isdigit():
        raise FlowError(f"the detailed-route log's last violation count '{counts[-1]}' is garbled")
    return max(int(counts[-1]), len(VIOLATION_ENTRY.findall(drc_text)))


# SLACK
SECTION = re.compile(r"^=== (.*?)[ \t]*$", re.M)
CORNER_SECTION = re.compile(r"corner (\S+) (\S+)")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


def sections(text):
    """Body of each section of the corner report, in order, as (title, body) pairs."""
    parts = SECTION.split(text)
    return [(parts[index], parts[index + 1]) for index in range(1, len(parts), 2)]


def corner_slacks(text):
    """Worst slack of each corner and check, {(corner, check): ns}, from the corner report."""
    found = {}
    for title, body in sections(text):
        match = CORNER_SECTION.fullmatch(title)
        if not match:
            continue
        corner, check = match.groups()
        key = (corner, check)
        where = f"corner report, {corner} {check}"
        if key in found:
            raise FlowError(f"{where}: the section appears twice")
        slack_lines = [line for line in body.splitlines() if "slack (" in line]
        values = []
        for match in SLACK.finditer(body):
            value = number(match.group(1), where)
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"{where}: slack {value} disagrees with its verdict {match.group(2)}")
            values.append(value)
        if not values:
            raise FlowError(f"{where}: no slack")
        if len(values) != len(slack_lines):
            raise FlowError(f"{where}: a slack line can't be read")
        found[key] = min(values)
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError("corner report has no section for " + ", ".join(missing))
    return found


# UNCONSTRAINED ENDPOINTS
UNCONSTRAINED_TITLE = "unconstrained endpoints"
UNCONSTRAINED_COUNT = re.compile(r"Warning: There (?:is|are) (\d+) unconstrained endpoints?\.")


def unconstrained_endpoints(text):
    """Endpoints that check_setup finds without a constraint, as a list of names, from the corner report."""
    bodies = [body for title, body in sections(text) if title == UNCONSTRAINED_TITLE]
    if len(bodies) != 1:
        raise FlowError(f"corner report holds {len(bodies)} sections of {UNCONSTRAINED_TITLE}, not one")
    lines = [line for line in bodies[0].splitlines() if line.strip()]

    # check_setup prints nothing when every endpoint is constrained
    if not lines:
        return []
    match = UNCONSTRAINED_COUNT.fullmatch(lines[0].strip())
    names = [line.strip() for line in lines[1:]]
    if not match or not all(line.startswith(" ") and len(line.split()) == 1 for line in lines[1:]):
        raise FlowError(f"corner report: can't read the section of {UNCONSTRAINED_TITLE}")
    if int(match.group(1)) != len(names):
        raise FlowError(f"corner report counts {match.group(1)} unconstrained endpoints and lists {len(names)}")
    return names


# REPAIR
# Each step echoes the repair command that it runs at the start of a line
REPAIR_STEPS = {
    "floorplan_timing": ("2_1_floorplan.log", "repair_timing"),
    "place_design": ("3_4_place_resized.log", "repair_design"),
    "cts_timing": ("4_1_cts.log", "repair_timing"),
    "grt_design": ("5_1_grt.log", "repair_design"),
    "grt_timing": ("5_1_grt.log", "repair_timing"),
}


def repair_steps(log_texts):
    """Whether each repair step of the flow ran, {step: 0 or 1}, from the step logs by name."""
    ran = {}
    for step, (log_name, command) in REPAIR_STEPS.items():
        if log_name not in log_texts:
            raise FlowError(f"no step log {log_name}")
        pattern = re.compile(rf"^{command}( |$)", re.M)
        ran[step] = int(bool(pattern.search(log_texts[log_name])))
    return ran


# CONSTRAINTS AS WRITTEN
def sdc_lines(text, command):
    """Token lists of every command of one name, with continuation lines joined."""
    joined = re.sub(r"\\\n", " ", text)
    return [line.split() for line in joined.splitlines() if line.split()[:1] == [command]]


DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock", "-rise", "-fall"}


def derate_pct(text):
    """Smallest early and late derate on cell and net delays, in percent, from the flow's final SDC."""
    factors = {}
    for tokens in sdc_lines(text, "set_timing_derate"):
        flags = {token for token in tokens[1:] if token.startswith("-")}
        values = [token for token in tokens[1:] if not token.startswith("-")]
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        if len(values) != 1 or len(sides) != 1 or not flags <= DERATE_FLAGS:
            raise FlowError(f"final SDC: can't read '{' '.join(tokens)}'")
        factor = number(values[0], "final SDC derate")

        # A derate written without a type, edge or path holds for all of them, and a later one wins
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags]
        if not flags & {"-cell_delay", "-net_delay", "-cell_check"}:
            kinds = ["cell", "net"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in flags] or ["rise", "fall"]
        paths = [path for path in ("data", "clock") if f"-{path}" in flags] or ["data", "clock"]
        for kind in kinds:
            for edge in edges:
                for path in paths:
                    factors[kind, sides[0], edge, path] = factor

    pcts = []
    for kind in ("cell", "net"):
        for side, sign in (("early", -1), ("late", 1)):
            for edge in ("rise", "fall"):
                for path in ("data", "clock"):
                    if (kind, side, edge, path) not in factors:
                        raise FlowError(f"final SDC has no {side} derate on {kind} delays of {edge} {path} edges")
                    pcts.append(100 * sign * (factors[kind, side, edge, path] - 1))

    # Rounded, so that 1.05 reads as 5 % and not a hair under it
    return round(min(pcts), 6)


def clock_periods(text):
    """Period of each clock, {name: ns}, from the flow's final SDC."""
    periods = {}
    for tokens in sdc_lines(text, "create_clock"):
        try:
            name = tokens[tokens.index("-name") + 1]
            period = tokens[tokens.index("-period") + 1]
        except (ValueError, IndexError):
            raise FlowError(f"final SDC: can't read '{' '.join(tokens)}'") from None
        if name in periods:
            raise FlowError(f"final SDC defines clock {name} twice")
        periods[name] = number(period, f"final SDC, clock {name}")
    return periods


# COST
ELAPSED = re.compile(r"^Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) ", re.M)


def step_seconds(log_texts):
    """Summed wall and CPU seconds of the flow's steps, from the time line that ends each step log."""
    wall = cpu = 0.0
    for name, text in log_texts.items():
        matches = ELAPSED.findall(text)
        if len(matches) != 1:
            raise FlowError(f"step log {name} holds {len(matches)} time lines, not one")
        elapsed, user, system = matches[0]
        fields = elapsed.split(":")
        if not 2 <= len(fields) <= 3:
            raise FlowError(f"step log {name}: elapsed time '{elapsed}' is garbled")
        seconds = 0.0
        for field in fields:
            seconds = 60 * seconds + number(field, f"step log {name}")
        wall += seconds
        cpu += number(user, f"step log {name}") + number(system, f"step log {name}")
    if not log_texts:
        raise FlowError("no step logs")
    return wall, cpu


USAGE_ROW = re.compile(r"^\s+(\S.*?)\s+(\S+)\s+(\S+)\s*$")
PHYSICAL_ONLY = ("Tap cell", "Fill cell", "Endcap cell")


def design_size(log_text):
    """Cells and their area (um2), without tap, fill and end cells, from the last cell usage table of a log."""
    start = log_text.rfind("Cell type report:")
    if start < 0:
        raise FlowError("the final report log holds no cell usage table")
    rows = {}
    for line in log_text[start:].splitlines()[1:]:
        match = USAGE_ROW.match(line)
        if not match:
            break
        label, count, area = match.groups()
        if not count.isdigit():
            raise FlowError(f"cell usage table: can't read '{line.strip()}'")
        rows[label] = (int(count), number(area, f"cell usage table, {label}"))
        if label == "Total":
            break
    if "Total" not in rows:
        raise FlowError("the cell usage table has no total")
    cells, area = rows["Total"]
    for label in PHYSICAL_ONLY:
        if label in rows:
            cells -= rows[label][0]
            area -= rows[label][1]
    return cells, round(area, 2)


# POWER
# OpenSTA's report_power on the routed design and its SPEF at the kit's tt Liberty. The SDC's
# periods time the logic for the DCO at 1.25 GHz, twice the lane's rate, so the report is taken at
# those periods and again at the lane's.
TT_LIBERTY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
LANE_RATE_FACTOR = 2
POWER_REPORT = "6_power_tt.rpt"
POWER_SECTIONS = {"power sdc clocks": "", "power lane clocks": "_lane_rate"}
# Every data input toggles in half of the ck_div4 cycles, as random data does. Reset and the
# register port hold still while the lane runs.
INPUT_ACTIVITY = 0.5
STILL_INPUTS = "rst_n reg_addr[*] reg_wdata[*] reg_write"
POWER_PARTS = ("internal", "switching", "leakage", "total")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


def power_script(results, report, liberty, periods):
    """OpenROAD commands that write both sections of the power report."""
    lines = [f"read_liberty {liberty}", f"read_db {results / '6_final.odb'}", f"read_sdc {results / '6_final.sdc'}",
             f"read_spef {results / '6_final.spef'}", f"set report {report}", "close [open $report w]"]
    for title, suffix in POWER_SECTIONS.items():
        if suffix:
            for name in CLOCKS.values():
                period = periods[name] * LANE_RATE_FACTOR
                lines += [f"create_clock -name {name} -period {period:.4f} [get_ports {name}]",
                          f"set_propagated_clock [get_clocks {name}]"]
        lines += [f"set_power_activity -input -activity {INPUT_ACTIVITY} -clock ck_div4",
                  f"set_power_activity -input_ports [get_ports {{{STILL_INPUTS}}}] -activity 0",
                  "set file [open $report a]", f'puts $file "=== {title}"', "close $file",
                  "report_power -digits 6 >> $report"]
    return "\n".join(lines) + "\n"


def power_table(body, where):
    """Internal, switching, leakage and total power in watts from one report_power table."""
    rows = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0] not in POWER_GROUPS + ("Total",):
            continue
        if fields[0] in rows:
            raise FlowError(f"{where}: row {fields[0]} appears twice")
        if len(fields) != 6 or not fields[5].endswith("%"):
            raise FlowError(f"{where}: can't read '{line.strip()}'")
        rows[fields[0]] = [number(field, f"{where}, {fields[0]}") for field in fields[1:5]]
    if "Total" not in rows:
        raise FlowError(f"{where}: no total")
    total = dict(zip(POWER_PARTS, rows.pop("Total")))
    if min(total.values()) < 0:
        raise FlowError(f"{where}: negative power")

    # The parts and the groups must add up to the total, so that a garbled digit shows
    tolerance = 1e-4 * total["total"] + 1e-12
    if abs(total["internal"] + total["switching"] + total["leakage"] - total["total"]) > tolerance:
        raise FlowError(f"{where}: internal, switching and leakage do not add up to the total")
    if not rows or abs(sum(row[3] for row in rows.values()) - total["total"]) > tolerance:
        raise FlowError(f"{where}: the groups do not add up to the total")
    return total


def logic_power(text):
    """Power figures in uW, {name: value}, from both sections of the power report."""
    found = {}
    for title, body in sections(text):
        if title not in POWER_SECTIONS:
            continue
        if title in found:
            raise FlowError(f"power report: section {title} appears twice")
        found[title] = power_table(body, f"power report, {title}")
    missing = [title for title in POWER_SECTIONS if title not in found]
    if missing:
        raise FlowError("power report has no section " + ", ".join(missing))
    result = {f"logic_{part}_uw": found["power sdc clocks"][part] * 1e6 for part in POWER_PARTS[:3]}
    for title, suffix in POWER_SECTIONS.items():
        result[f"logic_power{suffix}_uw"] = found[title]["total"] * 1e6
    return result


def run_power(work):
    """The power report of the routed run under work, at the tt Liberty."""
    work = Path(work)
    results = work / "results" / STAGE_PATH
    report = work / "reports" / STAGE_PATH / POWER_REPORT
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set, so there is no tt Liberty")
    liberty = Path(os.environ["PDK_ROOT"]) / TT_LIBERTY
    for path in (liberty, results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"no {path} for the power report")
    periods = clock_periods(read_text(results / "6_final.sdc"))
    for name in CLOCKS.values():
        if name not in periods:
            raise FlowError(f"final SDC has no clock {name}")
    script = work.parent / "power.tcl"
    script.write_text(power_script(results, report, liberty, periods))
    report.unlink(missing_ok=True)
    log = work.parent / "power.log"
    try:
        slots = cores.Slots()
    except cores.CoreError as error:
        raise FlowError(str(error)) from error
    with open(log, "w") as output, slots:
        try:
            status = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                    stdout=output, stderr=subprocess.STDOUT, cwd=work.parent).returncode
        except OSError as error:
            raise FlowError(f"can't start openroad: {error}") from None
    if status != 0:
        raise FlowError(f"the power report stopped with exit status {status}, see {log}")


# RUN
def figures(work):
    """Every figure of a finished run under the flow's work folder."""
    logs = Path(work) / "logs" / STAGE_PATH
    reports = Path(work) / "reports" / STAGE_PATH
    results = Path(work) / "results" / STAGE_PATH

    result = {}
    result["route_violations"] = route_violations(
        read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"))
    corner_report = read_text(reports / "6_corners.rpt")
    slacks = corner_slacks(corner_report)
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    unconstrained = unconstrained_endpoints(corner_report)
    for name in unconstrained:
        print(f"note: unconstrained endpoint {name}", file=sys.stderr)
    result["unconstrained_endpoints"] = len(unconstrained)
    final_sdc = read_text(results / "6_final.sdc")
    result["derate_pct"] = derate_pct(final_sdc)
    periods = clock_periods(final_sdc)
    for short, name in CLOCKS.items():
        if name not in periods:
            raise FlowError(f"final SDC has no clock {name}")
        result[f"period_{short}_ns"] = periods[name]
    result["cells"], result["area_um2"] = design_size(read_text(logs / "6_report.log"))
    step_logs = {path.name: path.read_text(errors="replace") for path in sorted(logs.glob("[1-6]_*.log"))}
    for step, ran in repair_steps(step_logs).items():
        result[f"repair_{step}"] = ran
    result["wall_s"], result["cpu_s"] = step_seconds(step_logs)
    result.update(logic_power(read_text(reports / POWER_REPORT)))
    return result


def run_flow(work, rtl=None):
    environment = dict(os.environ)
    if rtl:
        environment["NAKLOCK_RTL_DIR"] = str(Path(rtl).resolve())
    log = Path(work).parent / "flow.log"
    try:
        slots = cores.Slots(FLOW_SLOTS)
    except cores.CoreError as error:
        raise FlowError(str(error)) from error
    with open(log, "w") as output, slots:
        status = subprocess.run([str(RUN_SCRIPT), str(work)], stdout=output, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with exit status {status}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The logic through the stock OpenROAD flow, and its figures")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR); the flow runs in its orfs folder")
    parser.add_argument("--report-only", action="store_true", help="read the run already in the work folder")
    parser.add_argument("--rtl", help="folder of SystemVerilog to run in place of rtl/")
    parser.add_argument("--power", action="store_true",
                        help="with --report-only, take the power report of the routed run again first")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --dir or set SIGNOFF_DIR")
    work = Path(folder).resolve() / "orfs"

    try:
        if not args.report_only:
            work.parent.mkdir(parents=True, exist_ok=True)
            run_flow(work, args.rtl)
        if args.power or not args.report_only:
            run_power(work)
        result = figures(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
