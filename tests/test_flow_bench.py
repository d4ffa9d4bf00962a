import shutil
from pathlib import Path

import pytest

from naklock import flow_bench
from naklock.flow_bench import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ROUTING

def test_route_violations_clean_run():
    assert flow_bench.route_violations(case("route.log"), "") == 0


def test_route_violations_left_over():
    assert flow_bench.route_violations(case("route_left.log"), case("route_drc.rpt")) == 3


def test_route_violations_take_the_larger_count():
    assert flow_bench.route_violations(case("route_left.log"), "") == 3
    assert flow_bench.route_violations(case("route.log"), case("route_drc.rpt")) == 3


def test_route_violations_need_a_count():
    text = case("route.log").replace("Number of violations", "Number of shapes")
    with pytest.raises(FlowError, match="no violation count"):
        flow_bench.route_violations(text, "")


def test_route_violations_garbled_count():
    text = case("route.log")
    last = text.rindex("Number of violations = 0")
    garbled = text[:last] + "Number of violations = O." + text[last + len("Number of violations = 0."):]
    with pytest.raises(FlowError, match="garbled"):
        flow_bench.route_violations(garbled, "")


# SLACK

def test_corner_slacks_known_answer():
    slacks = flow_bench.corner_slacks(case("corners.rpt"))
    assert slacks == {
        ("slow", "setup"): -30.6209,     # worst path last
        ("slow", "hold"): 0.1585,        # worst path last
        ("fast", "setup"): -6.6039,      # worst path first
        ("fast", "hold"): 0.0174,        # worst path first
    }


def test_corner_slacks_keep_the_sign():
    text = case("corners.rpt").replace("-9.7022   slack (VIOLATED)", "9.7022   slack (MET)")
    text = text.replace("-30.6209   slack (VIOLATED)", "30.6209   slack (MET)")
    assert flow_bench.corner_slacks(text)["slow", "setup"] == 1.3944


def test_corner_slacks_sign_against_verdict():
    text = case("corners.rpt").replace("-9.7022   slack (VIOLATED)", "9.7022   slack (VIOLATED)")
    with pytest.raises(FlowError, match="disagrees"):
        flow_bench.corner_slacks(text)


def test_corner_slacks_missing_section():
    text = case("corners.rpt").replace("=== corner fast hold", "=== corner fast holds")
    with pytest.raises(FlowError, match="fast hold"):
        flow_bench.corner_slacks(text)


def test_corner_slacks_section_without_slack():
    text = case("corners.rpt")
    start = text.index("=== corner slow hold")
    end = text.index("=== corner fast setup")
    text = text[:start] + "=== corner slow hold\nNo paths found.\n\n" + text[end:]
    with pytest.raises(FlowError, match="slow hold: no slack"):
        flow_bench.corner_slacks(text)


def test_corner_slacks_garbled_value():
    text = case("corners.rpt").replace("0.6019   slack (MET)", "0.60l9   slack (MET)")
    with pytest.raises(FlowError, match="not a number"):
        flow_bench.corner_slacks(text)


def test_corner_slacks_unreadable_slack_line():
    text = case("corners.rpt").replace("0.6019   slack (MET)", "0.6019 ns  slack (MET)")
    with pytest.raises(FlowError, match="can't be read"):
        flow_bench.corner_slacks(text)


def test_corner_slacks_section_twice():
    text = case("corners.rpt").replace("=== corner fast hold", "=== corner fast setup")
    with pytest.raises(FlowError, match="twice"):
        flow_bench.corner_slacks(text)


def test_corner_slacks_skip_other_sections():
    text = case("unconstrained.rpt") + case("corners.rpt") + case("unconstrained.rpt").replace("unconstrained", "other")
    assert flow_bench.corner_slacks(text) == flow_bench.corner_slacks(case("corners.rpt"))


# UNCONSTRAINED ENDPOINTS

def test_unconstrained_endpoints_known_answer():
    assert flow_bench.unconstrained_endpoints(case("corners.rpt") + case("unconstrained.rpt")) == ["scan_cap", "word[3]"]


def test_unconstrained_endpoints_one():
    text = "=== unconstrained endpoints\nWarning: There is 1 unconstrained endpoint.\n  scan_cap\n"
    assert flow_bench.unconstrained_endpoints(text) == ["scan_cap"]


def test_unconstrained_endpoints_none():
    assert flow_bench.unconstrained_endpoints(case("corners.rpt") + "=== unconstrained endpoints\n\n") == []


def test_unconstrained_endpoints_missing_or_twice():
    with pytest.raises(FlowError, match="0 sections"):
        flow_bench.unconstrained_endpoints(case("corners.rpt"))
    with pytest.raises(FlowError, match="2 sections"):
        flow_bench.unconstrained_endpoints(case("unconstrained.rpt") + case("unconstrained.rpt"))


def test_unconstrained_endpoints_count_against_list():
    text = case("unconstrained.rpt").replace("There are 2", "There are 3")
    with pytest.raises(FlowError, match="counts 3 unconstrained endpoints and lists 2"):
        flow_bench.unconstrained_endpoints(text)
    text = case("unconstrained.rpt").replace("  word[3]\n", "")
    with pytest.raises(FlowError, match="counts 2 unconstrained endpoints and lists 1"):
        flow_bench.unconstrained_endpoints(text)


def test_unconstrained_endpoints_garbled():
    text = case("unconstrained.rpt").replace("unconstrained endpoints.", "unconstrained end points.")
    with pytest.raises(FlowError, match="can't read"):
        flow_bench.unconstrained_endpoints(text)
    text = case("unconstrained.rpt").replace("  word[3]", "word[3]")
    with pytest.raises(FlowError, match="can't read"):
        flow_bench.unconstrained_endpoints(text)
    text = case("unconstrained.rpt").replace("  word[3]", "  word [3]")
    with pytest.raises(FlowError, match="can't read"):
        flow_bench.unconstrained_endpoints(text)


# REPAIR

def repair_logs():
    return {"2_1_floorplan.log": case("step_floorplan.log"), "3_4_place_resized.log": case("step_resized.log"),
            "4_1_cts.log": case("step_cts.log"), "5_1_grt.log": case("step_grt.log")}


def test_repair_steps_all_ran():
    assert flow_bench.repair_steps(repair_logs()) == {
        "floorplan_timing": 1, "place_design": 1, "cts_timing": 1, "grt_design": 1, "grt_timing": 1}


def test_repair_steps_skipped_after_global_routing():
    logs = repair_logs()
    logs["5_1_grt.log"] = "\n".join(line for line in logs["5_1_grt.log"].splitlines() if not line.startswith("repair_"))
    ran = flow_bench.repair_steps(logs)
    assert (ran["grt_design"], ran["grt_timing"], ran["cts_timing"]) == (0, 0, 1)


def test_repair_steps_only_the_design_repair():
    logs = repair_logs()
    logs["5_1_grt.log"] = logs["5_1_grt.log"].replace("\nrepair_timing ", "\n")
    ran = flow_bench.repair_steps(logs)
    assert (ran["grt_design"], ran["grt_timing"]) == (1, 0)


def test_repair_steps_need_the_command_at_line_start():
    logs = repair_logs()
    logs["4_1_cts.log"] = "Took 15 seconds: repair_timing -verbose\nrepair_timing_helper\n"
    assert flow_bench.repair_steps(logs)["cts_timing"] == 0


def test_repair_steps_missing_log():
    logs = repair_logs()
    del logs["4_1_cts.log"]
    with pytest.raises(FlowError, match="no step log 4_1_cts.log"):
        flow_bench.repair_steps(logs)


# CONSTRAINTS AS WRITTEN

def test_derate_without_type():
    assert flow_bench.derate_pct(case("final.sdc")) == 5


def test_derate_by_type_and_path():
    assert flow_bench.derate_pct(case("final_split.sdc")) == 3


def test_derate_later_line_wins():
    text = case("final_split.sdc") + "set_timing_derate -net_delay -late -clock 1.0800\n"
    assert flow_bench.derate_pct(text) == 4


def test_derate_missing_side():
    text = case("final.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(FlowError, match="no late derate"):
        flow_bench.derate_pct(text)


def test_derate_missing_on_nets():
    text = "\n".join(line for line in case("final_split.sdc").splitlines() if "-net_delay" not in line)
    with pytest.raises(FlowError, match="on net delays"):
        flow_bench.derate_pct(text)


def test_derate_garbled():
    text = case("final.sdc").replace("-late 1.0500", "-late 1,0500")
    with pytest.raises(FlowError, match="not a number"):
        flow_bench.derate_pct(text)
    text = case("final.sdc").replace("-late 1.0500", "-later 1.0500")
    with pytest.raises(FlowError, match="can't read"):
        flow_bench.derate_pct(text)


def test_clock_periods_known_answer():
    assert flow_bench.clock_periods(case("final.sdc")) == {"ck_div4": 3.2, "ck_div8": 6.4}
    assert flow_bench.clock_periods(case("final_split.sdc")) == {"ck_div4": 3.1, "ck_div8": 6.2}


def test_clock_periods_garbled():
    text = case("final.sdc").replace("-period 6.4000", "-period")
    with pytest.raises(FlowError, match="can't read|not a number"):
        flow_bench.clock_periods(text)


# COST AND SIZE

def test_step_seconds_known_answer():
    wall, cpu = flow_bench.step_seconds({"place": case("step_place.log"), "route": case("step_route.log")})
    assert wall == pytest.approx(93.5 + 3723.25)
    assert cpu == pytest.approx(123.3 + 7012.5)


def test_step_seconds_unfinished_step():
    with pytest.raises(FlowError, match="0 time lines"):
        flow_bench.step_seconds({"place": case("step_place.log"), "route": "[INFO DRT-0195] Start\n"})
    with pytest.raises(FlowError, match="no step logs"):
        flow_bench.step_seconds({})


def test_design_size_known_answer():
    assert flow_bench.design_size(case("final_report.log")) == (9137, 108572.79)


def test_design_size_takes_the_last_table():
    text = case("final_report.log").replace("Total                                17389", "Total                                17390")
    assert flow_bench.design_size(case("final_report.log") + text)[0] == 9138


def test_design_size_garbled():
    with pytest.raises(FlowError, match="no cell usage table"):
        flow_bench.design_size(case("step_place.log"))
    text = case("final_report.log").replace("  Total ", "  Totals ")
    with pytest.raises(FlowError, match="no total"):
        flow_bench.design_size(text)
    text = case("final_report.log").replace("5120   17034.70", "5l20   17034.70")
    with pytest.raises(FlowError, match="can't read"):
        flow_bench.design_size(text)


# POWER

def test_logic_power_known_answer():
    power = flow_bench.logic_power(case("power_tt.rpt"))
    assert power["logic_power_uw"] == pytest.approx(58099.78)
    assert power["logic_internal_uw"] == pytest.approx(41451.02)
    assert power["logic_switching_uw"] == pytest.approx(16648.72)
    assert power["logic_leakage_uw"] == pytest.approx(0.03632840)
    assert power["logic_power_lane_rate_uw"] == pytest.approx(29049.91)


def test_logic_power_by_title_not_order():
    text = case("power_tt.rpt")
    split = text.index("=== power lane clocks")
    assert flow_bench.logic_power(text[split:] + text[:split]) == flow_bench.logic_power(text)


def test_logic_power_missing_or_twice():
    with pytest.raises(FlowError, match="no section power lane clocks"):
        flow_bench.logic_power(case("power_tt.rpt").replace("=== power lane clocks", "=== power other"))
    with pytest.raises(FlowError, match="twice"):
        flow_bench.logic_power(case("power_tt.rpt").replace("=== power lane clocks", "=== power sdc clocks"))
    with pytest.raises(FlowError, match="no section"):
        flow_bench.logic_power("")


def test_logic_power_garbled():
    text = case("power_tt.rpt")
    with pytest.raises(FlowError, match="not a number"):
        flow_bench.logic_power(text.replace("5.809978e-02", "5.8O9978e-02"))
    with pytest.raises(FlowError, match="do not add up to the total"):
        flow_bench.logic_power(text.replace("5.809978e-02", "6.809978e-02"))
    with pytest.raises(FlowError, match="groups do not add up"):
        flow_bench.logic_power(text.replace("1.041155e-02  17.9%", "2.041155e-02  17.9%"))
    with pytest.raises(FlowError, match="can't read"):
        flow_bench.logic_power(text.replace("2.072551e-02 8.324358e-03", "2.072551e-02"))
    with pytest.raises(FlowError, match="no total"):
        flow_bench.logic_power(text.replace("Total                2.07", "Totals               2.07"))


def test_power_script_doubles_the_periods_for_the_lane():
    script = flow_bench.power_script(Path("/r"), Path("/p.rpt"), Path("/tt.lib"), {"ck_div4": 3.2, "ck_div8": 6.4})
    first, second = (index for index, line in enumerate(script.splitlines()) if line.startswith("report_power"))
    lane = "\n".join(script.splitlines()[first:second])
    assert "create_clock -name ck_div4 -period 6.4000 [get_ports ck_div4]" in lane
    assert "create_clock -name ck_div8 -period 12.8000 [get_ports ck_div8]" in lane
    assert "create_clock" not in "\n".join(script.splitlines()[:first])
    assert "read_spef /r/6_final.spef" in script and "read_liberty /tt.lib" in script
    assert script.count("set_power_activity -input -activity 0.5 -clock ck_div4") == 2


def test_power_needs_the_kit_and_the_routed_design(tmp_path, monkeypatch):
    work = fake_run(tmp_path) / "orfs"
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FlowError, match="PDK_ROOT"):
        flow_bench.run_power(work)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FlowError, match="sky130_fd_sc_hd__tt_025C_1v80.lib"):
        flow_bench.run_power(work)


# WHOLE RUN

def fake_run(tmp_path):
    stage = Path("sky130hd") / "naklock" / "base"
    logs, reports, results = (tmp_path / "orfs" / kind / stage for kind in ("logs", "reports", "results"))
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "step_place.log", logs / "3_3_place_gp.log")
    shutil.copy(CASES / "final_report.log", logs / "6_report.log")
    shutil.copy(CASES / "step_floorplan.log", logs / "2_1_floorplan.log")
    shutil.copy(CASES / "step_resized.log", logs / "3_4_place_resized.log")
    shutil.copy(CASES / "step_cts.log", logs / "4_1_cts.log")
    shutil.copy(CASES / "step_grt.log", logs / "5_1_grt.log")
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "6_corners.rpt").write_text(case("corners.rpt") + "=== unconstrained endpoints\n")
    shutil.copy(CASES / "final.sdc", results / "6_final.sdc")
    shutil.copy(CASES / "power_tt.rpt", reports / "6_power_tt.rpt")
    return tmp_path


def test_report_only_prints_every_figure(tmp_path, capsys):
    work = fake_run(tmp_path)
    assert flow_bench.main(["--dir", str(work), "--report-only"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["route_violations"]) == 0
    assert float(printed["setup_slack_slow_ns"]) == -30.6209
    assert float(printed["hold_slack_slow_ns"]) == 0.1585
    assert float(printed["setup_slack_fast_ns"]) == -6.6039
    assert float(printed["hold_slack_fast_ns"]) == 0.0174
    assert float(printed["derate_pct"]) == 5
    assert float(printed["period_div4_ns"]) == 3.2
    assert float(printed["period_div8_ns"]) == 6.4
    assert int(printed["cells"]) == 9137
    assert float(printed["area_um2"]) == 108572.79
    assert int(printed["unconstrained_endpoints"]) == 0
    assert float(printed["logic_power_uw"]) == pytest.approx(58099.78, abs=0.01)
    assert float(printed["logic_power_lane_rate_uw"]) == pytest.approx(29049.91, abs=0.01)
    for step in ("floorplan_timing", "place_design", "cts_timing", "grt_design", "grt_timing"):
        assert int(printed[f"repair_{step}"]) == 1
    assert float(printed["wall_s"]) == pytest.approx(1531.4 + 93.5 + 130.52 + 28.64 + 28.08 + 252.4 + 125.0, abs=1e-3)
    assert float(printed["cpu_s"]) == pytest.approx(
        2910.3 + 123.3 + 152.43 + 31.10 + 34.48 + 616.9 + 303.0, abs=1e-3)


def test_report_only_counts_unconstrained_endpoints(tmp_path, capsys):
    work = fake_run(tmp_path)
    (work / "orfs" / "reports" / "sky130hd" / "naklock" / "base" / "6_corners.rpt").write_text(
        case("corners.rpt") + case("unconstrained.rpt"))
    assert flow_bench.main(["--dir", str(work), "--report-only"]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert int(printed["unconstrained_endpoints"]) == 2
    assert "scan_cap" in captured.err and "word[3]" in captured.err


@pytest.mark.parametrize("missing", ["logs/5_2_route.log", "reports/5_route_drc.rpt", "reports/6_corners.rpt",
                                     "results/6_final.sdc", "logs/6_report.log", "logs/5_1_grt.log",
                                     "logs/2_1_floorplan.log", "reports/6_power_tt.rpt"])
def test_report_only_fails_on_a_missing_report(tmp_path, capsys, missing):
    work = fake_run(tmp_path)
    kind, name = missing.split("/")
    (work / "orfs" / kind / "sky130hd" / "naklock" / "base" / name).unlink()
    assert flow_bench.main(["--dir", str(work), "--report-only"]) == 1
    assert capsys.readouterr().out == ""


def test_report_only_fails_on_a_missing_clock(tmp_path, capsys):
    work = fake_run(tmp_path)
    sdc = work / "orfs" / "results" / "sky130hd" / "naklock" / "base" / "6_final.sdc"
    sdc.write_text(sdc.read_text().replace("-name ck_div8", "-name ck_word"))
    assert flow_bench.main(["--dir", str(work), "--report-only"]) == 1
    assert "no clock ck_div8" in capsys.readouterr().err


def test_flow_that_cannot_start_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow_bench.main(["--dir", str(tmp_path)]) == 1
    assert "exit status" in capsys.readouterr().err
    assert "FLOW_HOME" in (tmp_path / "flow.log").read_text()
