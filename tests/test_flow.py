# ==== test_flow.py: the flow script's readers, without the tools ====

import json
import os

import pytest

from bittap import MeasureError, flow

TIMING_LOG = """OpenROAD 26Q2
Warning: There are 2 unconstrained endpoints.
Startpoint: on_q[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
                                 -0.87   slack (VIOLATED)
setup_slack_ns = 0.1355
hold_slack_ns = -0.0420
timing: done
"""


def test_slacks_read_setup_and_hold_with_their_signs():
    assert flow.slacks(TIMING_LOG) == (pytest.approx(0.1355), pytest.approx(-0.042))
    swapped = TIMING_LOG.replace("0.1355", "X").replace("-0.0420", "0.1355").replace("X", "-0.0420")
    assert flow.slacks(swapped) == (pytest.approx(-0.042), pytest.approx(0.1355))


@pytest.mark.parametrize("log, message", [
    ("", "setup_slack_ns"),
    (TIMING_LOG.replace("hold_slack_ns = -0.0420\n", ""), "hold_slack_ns"),
    (TIMING_LOG.replace("0.1355", "INF"), "setup_slack_ns"),
    (TIMING_LOG.replace("-0.0420", "1.2.3"), "hold_slack_ns"),
    (TIMING_LOG + "setup_slack_ns = 0.2\n", "setup_slack_ns"),
    (TIMING_LOG.replace("timing: done\n", ""), "does not end"),
])
def test_slacks_fail_on_a_missing_or_garbled_figure(log, message):
    with pytest.raises(MeasureError, match=message):
        flow.slacks(log)


def metrics(**values):
    base = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0,
            "detailedroute__route__drc_errors__iter:0": 71}
    base.update(values)
    return json.dumps(base)


@pytest.mark.parametrize("errors, antennas, expected", [(0, 0, 0), (3, 0, 3), (0, 2, 2), (5, 1, 6)])
def test_router_violations_add_drc_errors_and_antenna_nets(errors, antennas, expected):
    text = metrics(detailedroute__route__drc_errors=errors, detailedroute__antenna__violating__nets=antennas)
    assert flow.router_violations(text) == expected


@pytest.mark.parametrize("text", ["", "{", json.dumps({"detailedroute__route__drc_errors": 0}),
                                  metrics(detailedroute__route__drc_errors=-1),
                                  metrics(detailedroute__route__drc_errors="0"), "[1, 2]"])
def test_router_violations_fail_on_missing_or_garbled_metrics(text):
    with pytest.raises(MeasureError, match="router"):
        flow.router_violations(text)


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>dll_ctrl</top-cell>
 <categories>
  <category><name>m1.1</name></category>
 </categories>
 <cells><cell><name>dll_ctrl</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""
ITEM = ("  <item><category>'m1.1'</category><cell>dll_ctrl</cell>"
        "<values><value>box: (0,0;0.05,2)</value></values></item>")


@pytest.mark.parametrize("count", [0, 1, 3])
def test_drc_markers_count_the_items(count):
    assert flow.drc_markers(REPORT.format(items="\n".join([ITEM] * count))) == count


def test_drc_markers_of_a_report_without_items_is_zero():
    assert flow.drc_markers(REPORT.replace(" <items>\n{items}\n </items>\n", "")) == 0


@pytest.mark.parametrize("text, message", [
    ("", "can't be read"),
    (REPORT.format(items=ITEM)[:-40], "can't be read"),
    ("<html><body/></html>", "not a KLayout report"),
    (REPORT.replace(" <categories>\n  <category><name>m1.1</name></category>\n </categories>\n", "").format(items=""),
     "not a KLayout report"),
])
def test_drc_markers_fail_on_a_garbled_report(text, message):
    with pytest.raises(MeasureError, match=message):
        flow.drc_markers(text)


def test_cell_count_counts_instances_only():
    netlist = """module dll_ctrl (clk);
 input clk;
 wire sky130_fd_sc_hd__x;
 sky130_fd_sc_hd__dfrtp_1 \\cnt[0]$_DFF_PN0_  (.D(_000_),
    .CLK(clk));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
endmodule
"""
    assert flow.cell_count(netlist) == 2
    with pytest.raises(MeasureError, match="no cells"):
        flow.cell_count("module dll_ctrl (clk);\nendmodule\n")


def test_main_prints_usage_on_bad_arguments(capsys):
    assert flow.main([]) == 2
    assert flow.main(["time", "build/x"]) == 2
    assert flow.main(["check", "build/x"]) == 2
    assert flow.main(["route", "build/x", "build/y"]) == 2
    assert "usage" in capsys.readouterr().err


# ---- one corner's timing log --------------------------------------------------------

CLEAN_LOG = """OpenROAD 26Q2
check_setup: begin
check_setup: end
check_setup_clean = 1
violators: begin
violators: end
max_slew_violators = 0
max_capacitance_violators = 0
max_fanout_violators = 0
Startpoint: load_code[5] (input port clocked by clk)
                                 0.0325   slack (MET)
derate arc _456_/B -> _456_/X combinational: 0.9912 ns timed, 0.9440 ns calculated
derate_late = 1.0500
derate arc input8/A -> input8/X combinational: 0.2377 ns timed, 0.2502 ns calculated
derate_early = 0.9500
period_ns = 4.0000
setup_slack_ns = 0.0325
hold_slack_ns = 0.3632
timing: done
"""


def with_setup(text, clean="0"):
    log = CLEAN_LOG.replace("check_setup: begin\n", "check_setup: begin\n" + text)
    return log.replace("check_setup_clean = 1", f"check_setup_clean = {clean}")


def with_violators(text, counts=(0, 0, 0)):
    log = CLEAN_LOG.replace("violators: begin\n", "violators: begin\n" + text)
    for kind, count in zip(("slew", "capacitance", "fanout"), counts):
        log = log.replace(f"max_{kind}_violators = 0", f"max_{kind}_violators = {count}")
    return log


def test_a_clean_log_passes_with_its_figures():
    figures, failures = flow.judge(CLEAN_LOG)
    assert failures == []
    assert figures == {"setup_slack": pytest.approx(0.0325), "hold_slack": pytest.approx(0.3632),
                       "setup_findings": 0, "violators": 0}


SETUP_FINDINGS = {
    "unconstrained endpoint": ("Warning: There is 1 unconstrained endpoint.\n  up_sync$_DFF_PN0_/D\n", 1),
    "unclocked register": ("Warning: There is 1 unclocked register/latch pin.\n  r2/CLK\n", 1),
    "loop": ("Warning: There is 1 combinational loop in the design.\n  l1/Y\n  l2/A\n  l2/Y\n  l1/B\n"
             "  | loop cut point\n  l1/Y\n  --------------------------------\n", 1),
    "missing input delay": ("Warning: There is 1 input port missing set_input_delay.\n  rst_n\n", 1),
    "multiple clocks": ("Warning: There is 1 register/latch pin with multiple clocks.\n  r3/CLK\n", 1),
    "generated clock": ("Warning: There is 1 generated clock that is not connected to a clock source.\n  g\n", 1),
    "two kinds": ("Warning: There are 2 unconstrained endpoints.\n  half_s/D\n  up_s/D\n"
                  "Warning: There are 7 unconstrained endpoints.\n  locked\n", 9),
}


@pytest.mark.parametrize("name", SETUP_FINDINGS)
def test_each_check_setup_finding_fails(name):
    text, count = SETUP_FINDINGS[name]
    figures, failures = flow.judge(with_setup(text))
    assert figures["setup_findings"] == count
    assert failures == [f"check_setup has {count} findings"]


@pytest.mark.parametrize("log, message", [
    (CLEAN_LOG.replace("check_setup: begin\n", ""), "no single check_setup section"),
    (CLEAN_LOG.replace("check_setup: end\n", ""), "no single check_setup section"),
    (CLEAN_LOG + "check_setup: begin\ncheck_setup: end\n", "no single check_setup section"),
    (CLEAN_LOG.replace("check_setup: begin\ncheck_setup: end", "check_setup: end\ncheck_setup: begin"),
     "out of order"),
    (with_setup("[WARNING STA-0000] endpoint not timed\n"), "not read"),
    (with_setup("  up_s/D\n"), "not read"),
    (with_setup("Warning: There is 1 unconstrained endpoint.\nup_s/D\n"), "not read"),
    (with_setup("", clean="0"), "clean = 0 with 0 findings"),
    (with_setup("Warning: There is 1 unconstrained endpoint.\n  up_s/D\n", clean="1"), "clean = 1 with 1"),
    (CLEAN_LOG.replace("check_setup_clean = 1\n", ""), "check_setup_clean"),
])
def test_a_missing_or_garbled_check_setup_section_fails(log, message):
    with pytest.raises(MeasureError, match=message):
        flow.judge(log)


SLEW = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
_455_/A                                 0.60    0.85   -0.25 (VIOLATED)
"""
CAPACITANCE = """max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
place114/X                              0.01    0.22   -0.21 (VIOLATED)

"""
FANOUT = """max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
place114/X                                8     50    -42 (VIOLATED)
input8/X                                  8      9        (VIOLATED)
"""


@pytest.mark.parametrize("text, counts, kind, count", [
    (SLEW, (1, 0, 0), "slew", 1),
    (CAPACITANCE, (0, 1, 0), "capacitance", 1),
    (FANOUT, (0, 0, 2), "fanout", 2),
])
def test_each_violator_kind_fails(text, counts, kind, count):
    figures, failures = flow.judge(with_violators(text, counts))
    assert figures["violators"] == count
    assert failures == [f"{count} max {kind} violators"]


@pytest.mark.parametrize("rows, timer", [(2, 5), (5, 2)])
def test_violators_take_the_larger_of_the_rows_and_the_timer_count(rows, timer):
    text = FANOUT.replace("input8/X                                  8      9        (VIOLATED)\n", "")
    text += "x/X                                       8      9        (VIOLATED)\n" * (rows - 1)
    assert flow.violators(with_violators(text, (0, 0, timer)))["fanout"] == 5


def test_a_timer_count_alone_fails():
    figures, failures = flow.judge(with_violators("", (0, 3, 0)))
    assert failures == ["3 max capacitance violators"]


@pytest.mark.parametrize("log, message", [
    (CLEAN_LOG.replace("violators: begin\n", ""), "no single violators section"),
    (CLEAN_LOG.replace("violators: end\n", ""), "no single violators section"),
    (with_violators("_455_/A      0.60    0.85   -0.25 (VIOLATED)\n"), "not read"),
    (with_violators(SLEW.replace("(VIOLATED)", "(MET)")), "not read"),
    (with_violators("Error: no Liberty max_transition\n"), "not read"),
    (CLEAN_LOG.replace("max_fanout_violators = 0\n", ""), "max_fanout_violators"),
    (CLEAN_LOG.replace("max_slew_violators = 0", "max_slew_violators = -1"), "max_slew_violators"),
])
def test_a_missing_or_garbled_violators_section_fails(log, message):
    with pytest.raises(MeasureError, match=message):
        flow.judge(log)


@pytest.mark.parametrize("setup, hold, failing", [
    ("4.5000", "0.3632", ["setup"]),
    ("0.0325", "4.0100", ["hold"]),
    ("4.0000", "0.3632", []),
    ("-0.2000", "0.3632", []),
])
def test_a_slack_over_the_period_fails(setup, hold, failing):
    log = CLEAN_LOG.replace("setup_slack_ns = 0.0325", f"setup_slack_ns = {setup}")
    log = log.replace("hold_slack_ns = 0.3632", f"hold_slack_ns = {hold}")
    failures = flow.judge(log)[1]
    assert [failure.split()[0] for failure in failures] == failing
    assert all("over the period" in failure for failure in failures)


def test_an_unconstrained_slack_of_inf_fails():
    with pytest.raises(MeasureError, match="setup_slack_ns"):
        flow.judge(CLEAN_LOG.replace("setup_slack_ns = 0.0325", "setup_slack_ns = INF"))


@pytest.mark.parametrize("old, new, message", [
    ("period_ns = 4.0000", "period_ns = 8.0000", "period is 8.0 ns"),
    ("derate_late = 1.0500", "derate_late = 1.0000", "late derate is 1.0000"),
    ("derate_early = 0.9500", "derate_early = 1.0500", "early derate is 1.0500"),
])
def test_another_period_or_derate_fails(old, new, message):
    failures = flow.judge(CLEAN_LOG.replace(old, new))[1]
    assert len(failures) == 1 and message in failures[0]


@pytest.mark.parametrize("name", ["period_ns", "derate_late", "derate_early"])
def test_a_missing_period_or_derate_fails(name):
    log = "\n".join(line for line in CLEAN_LOG.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(MeasureError, match=name):
        flow.judge(log)


# ---- the routed block -----------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project with its sources written an hour before a finished route."""
    flow_dir, rtl = tmp_path / "flow", tmp_path / "rtl" / "dll_ctrl.sv"
    flow_dir.mkdir()
    rtl.parent.mkdir()
    for path in (rtl, flow_dir / "dll_ctrl.sdc", flow_dir / "config.mk"):
        path.write_text("x\n")
    work = tmp_path / "build" / "flow"
    base = flow.results(work)
    base.mkdir(parents=True)
    for name in ("6_final.v", "6_final.odb", "6_final.spef", "6_final.gds"):
        (base / name).write_text("x\n")
    (work / "route.started").touch()
    (work / "route.finished").touch()
    now = (work / "route.started").stat().st_mtime
    for path in (rtl, flow_dir / "dll_ctrl.sdc", flow_dir / "config.mk"):
        os.utime(path, (now - 3600, now - 3600))
    monkeypatch.setattr(flow, "FLOW", flow_dir)
    monkeypatch.setattr(flow, "SOURCES", [rtl])
    return tmp_path


def test_a_fresh_route_is_taken(project):
    flow.routed(project / "build" / "flow")


@pytest.mark.parametrize("touched", ["rtl/dll_ctrl.sv", "flow/dll_ctrl.sdc", "flow/config.mk"])
def test_a_route_older_than_a_source_fails(project, touched):
    now = (project / "build/flow/route.started").stat().st_mtime
    os.utime(project / touched, (now + 1, now + 1))
    with pytest.raises(MeasureError, match=f"older than {touched}"):
        flow.routed(project / "build" / "flow")


@pytest.mark.parametrize("removed, message", [
    ("build/flow/route.finished", "no finished route"),
    ("build/flow/route.started", "no finished route"),
    ("build/flow/results/sky130hd/dll_ctrl/base/6_final.spef", "no 6_final.spef"),
])
def test_an_unfinished_route_fails(project, removed, message):
    (project / removed).unlink()
    with pytest.raises(MeasureError, match=message):
        flow.routed(project / "build" / "flow")


def test_check_fails_plainly_without_a_route(project, capsys):
    assert flow.main(["check", str(project / "build" / "none"), str(project / "out")]) == 1
    assert "no finished route" in capsys.readouterr().err


@pytest.mark.parametrize("slow, fast", [
    (CLEAN_LOG, with_setup(SETUP_FINDINGS["unconstrained endpoint"][0])),
    (with_setup(SETUP_FINDINGS["unconstrained endpoint"][0]), CLEAN_LOG),
])
def test_check_fails_on_a_finding_at_either_corner(project, monkeypatch, capsys, slow, fast):
    work = project / "build" / "flow"
    (flow.results(work) / "6_final.v").write_text("sky130_fd_sc_hd__inv_1 u (.A(a), .Y(y));\n")
    (work / "logs/sky130hd/dll_ctrl/base").mkdir(parents=True)
    (work / "logs/sky130hd/dll_ctrl/base/5_2_route.json").write_text(metrics())
    monkeypatch.setattr(flow, "time_corner", lambda work, corner, out: {"slow": slow, "fast": fast}[corner])
    monkeypatch.setattr(flow, "kit_drc", lambda work, out: 0)
    with pytest.raises(MeasureError, match="(slow|fast): check_setup has 1 findings"):
        flow.check(work, project / "out")
    printed = capsys.readouterr().out
    assert "setup_findings_slow = " + ("0" if slow is CLEAN_LOG else "1") in printed
    assert "setup_findings_fast = " + ("0" if fast is CLEAN_LOG else "1") in printed
    assert "violations = 0" in printed
    monkeypatch.setattr(flow, "time_corner", lambda work, corner, out: CLEAN_LOG)
    flow.check(work, project / "out")
