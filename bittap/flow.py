# ==== flow.py: the controller through the stock flow, then judged ====

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from bittap import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SOURCES = [ROOT / "rtl" / "dll_ctrl.sv"]
CORES = 2
PERIOD_NS = 4.0
DERATE = {"late": 1.05, "early": 0.95}
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DRC_DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def results(work):
    return Path(work) / "results" / "sky130hd" / "dll_ctrl" / "base"


def run(command, log, cwd=ROOT, env=None):
    """Run one tool with its output in log; fail on a non-zero exit."""
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=env)
    if done.returncode != 0:
        raise MeasureError(f"{command[0]} exited {done.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def route(work):
    """The stock flow from the RTL to the routed block, afresh in work (its WORK_HOME)."""
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "route.started").touch()
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    # The parent make's flags and variables must not reach the flow's own make
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
         "finish"], work / "flow.log", env=env)
    for name in ("6_final.v", "6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results(work) / name).is_file():
            raise MeasureError(f"the flow wrote no {name} in {results(work)}")
    (work / "route.finished").touch()


def routed(work):
    """Fail unless work holds a finished route started after the last change of the RTL and flow/."""
    work = Path(work)
    started, finished = work / "route.started", work / "route.finished"
    if not started.is_file() or not finished.is_file():
        raise MeasureError(f"{work} holds no finished route: run `make build/ctrl/dll_ctrl.sp`")
    sources = SOURCES + sorted(path for path in FLOW.iterdir() if path.is_file())
    newest = max(sources, key=lambda path: path.stat().st_mtime_ns)
    if newest.stat().st_mtime_ns >= started.stat().st_mtime_ns:
        raise MeasureError(f"the route in {work} is older than {newest.parent.name}/{newest.name}: run `make build`")
    for name in ("6_final.v", "6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results(work) / name).is_file():
            raise MeasureError(f"the route in {work} has no {name}")


# ---- reading the reports --------------------------------------------------------

def figure(log, name, pattern=NUMBER):
    """The one value printed as `name = value`."""
    values = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(values) != 1 or not re.fullmatch(pattern, values[0]):
        raise MeasureError(f"the timing log gives {name} as {values}")
    return values[0]


def slacks(log):
    """(setup, hold) worst slack in ns from flow/timing.tcl's log."""
    setup, hold = float(figure(log, "setup_slack_ns")), float(figure(log, "hold_slack_ns"))
    if not re.search(r"(?m)^timing: done$", log):
        raise MeasureError("the timing log does not end")
    return setup, hold


def section(log, name):
    """The lines between `name: begin` and `name: end`, each printed once."""
    if len(re.findall(rf"(?m)^{name}: (?:begin|end)$", log)) != 2:
        raise MeasureError(f"the timing log has no single {name} section")
    found = re.search(rf"(?ms)^{name}: begin\n(.*?)^{name}: end$", log)
    if found is None:
        raise MeasureError(f"the timing log's {name} section is out of order")
    return found.group(1).splitlines()


FINDING = re.compile(r"Warning: There (?:is|are) (\d+) (.+?)\.")


def setup_findings(log):
    """Findings of check_setup: each warning's count, its listed pins indented below it."""
    count = 0
    listed = False
    for line in section(log, "check_setup"):
        if not line.strip():
            continue
        found = FINDING.fullmatch(line.rstrip())
        if found:
            count += int(found.group(1))
            listed = True
        elif not (listed and line[0].isspace()):
            raise MeasureError(f"check_setup printed a line that is not read: {line.strip()!r}")
    clean = figure(log, "check_setup_clean", r"[01]")
    if (clean == "1") != (count == 0):
        raise MeasureError(f"check_setup returned clean = {clean} with {count} findings listed")
    return count


CHECK_KINDS = {"max slew": "slew", "max capacitance": "capacitance", "max fanout": "fanout"}


def violators(log):
    """Slew, capacitance and fanout violators: the report's rows, or the timer's own count if larger."""
    rows = dict.fromkeys(CHECK_KINDS.values(), 0)
    kind = None
    for line in section(log, "violators"):
        text = line.strip()
        if not text:
            continue
        if text in CHECK_KINDS:
            kind = CHECK_KINDS[text]
        elif kind and (text.startswith("Pin ") or set(text) == {"-"}):
            continue
        elif kind and text.endswith("(VIOLATED)"):
            rows[kind] += 1
        else:
            raise MeasureError(f"report_check_types printed a line that is not read: {text!r}")
    return {kind: max(rows[kind], int(figure(log, f"max_{kind}_violators", r"\d+"))) for kind in rows}


def derates(log):
    """(late, early) derate shown on the worst paths' slowest cell arcs."""
    return tuple(float(figure(log, f"derate_{side}")) for side in ("late", "early"))


def judge(log):
    """The figures of one corner's timing log, and what fails in them."""
    setup, hold = slacks(log)
    figures = {"setup_slack": setup, "hold_slack": hold, "setup_findings": setup_findings(log)}
    found = violators(log)
    figures["violators"] = sum(found.values())
    period = float(figure(log, "period_ns"))
    late, early = derates(log)
    failures = []
    if abs(period - PERIOD_NS) > 1e-6:
        failures.append(f"the clock period is {period} ns, not {PERIOD_NS}")
    for name, value in (("setup", setup), ("hold", hold)):
        if value > PERIOD_NS:
            failures.append(f"{name} slack {value:.4f} ns is over the period: paths are not constrained")
    if figures["setup_findings"]:
        failures.append(f"check_setup has {figures['setup_findings']} findings")
    for kind, count in found.items():
        if count:
            failures.append(f"{count} max {kind} violators")
    for side, value in (("late", late), ("early", early)):
        if abs(value - DERATE[side]) > 1e-3:
            failures.append(f"the {side} derate is {value:.4f}, not {DERATE[side]}")
    return figures, failures


def router_violations(metrics):
    """The detailed router's DRC errors and antenna-violating nets, from its metrics (JSON text)."""
    try:
        values = json.loads(metrics)
        errors = values["detailedroute__route__drc_errors"]
        antennas = values["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"the router's metrics can't be read: {error}") from None
    if not all(isinstance(value, int) and value >= 0 for value in (errors, antennas)):
        raise MeasureError(f"the router's metrics are not counts: {errors}, {antennas}")
    return errors + antennas


def drc_markers(report):
    """The markers of a KLayout report database (XML text)."""
    try:
        tree = ElementTree.fromstring(report)
    except ElementTree.ParseError as error:
        raise MeasureError(f"the DRC report can't be read: {error}") from None
    if tree.tag != "report-database" or tree.find("categories") is None:
        raise MeasureError("the DRC report is not a KLayout report database")
    items = tree.find("items")
    return 0 if items is None else len(items.findall("item"))


def cell_count(netlist):
    """Instances of the routed netlist (physical-only cells such as fill and taps are not written in it)."""
    count = len(re.findall(r"(?m)^\s*sky130_fd_sc_hd__\w+\s+\S+", netlist))
    if count == 0:
        raise MeasureError("the routed netlist has no cells")
    return count


# ---- the checks -------------------------------------------------------------------------

def time_corner(work, corner, out):
    """One corner's timing log of the routed block: its Liberty alone, routed parasitics, the SDC."""
    base = results(Path(work).resolve())
    env = dict(os.environ, ODB=str(base / "6_final.odb"), SPEF=str(base / "6_final.spef"),
               LIB=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
                       / LIBERTY[corner]),
               SDC=str(FLOW / "dll_ctrl.sdc"))
    return run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")], Path(out) / f"timing_{corner}.log",
               env=env)


def kit_drc(work, out):
    """The kit's KLayout deck on the routed GDS, one thread."""
    # The deck takes a relative report path from the GDS's folder, and KLayout exits 0 when it can't write there
    report = Path(out).resolve() / "drc.lyrdb"
    report.unlink(missing_ok=True)
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DRC_DECK
    gds = results(Path(work).resolve()) / "6_final.gds"
    log = run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", "feol=true",
               "-rd", "beol=true", "-rd", "offgrid=true", "-rd", "thr=1"], Path(out) / "drc.log")
    if re.search(r"(?m)^ERROR:", log) or not report.is_file():
        raise MeasureError(f"the DRC deck wrote no report; see {Path(out) / 'drc.log'}")
    return drc_markers(report.read_text())


def check(work, out):
    """Print the routed block's figures into the bench's log; fail on any finding."""
    routed(work)
    Path(out).mkdir(parents=True, exist_ok=True)
    print(f"cells = {cell_count((results(work) / '6_final.v').read_text())}")
    failures = []
    for corner in LIBERTY:
        figures, found = judge(time_corner(work, corner, out))
        print(f"setup_slack_{corner}_ns = {figures['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack']:.4f}")
        print(f"setup_findings_{corner} = {figures['setup_findings']}")
        print(f"violators_{corner} = {figures['violators']}")
        failures += [f"{corner}: {failure}" for failure in found]
    routed_errors = router_violations((Path(work) / "logs/sky130hd/dll_ctrl/base/5_2_route.json").read_text())
    markers = kit_drc(work, out)
    print(f"router_violations = {routed_errors}")
    print(f"drc_markers = {markers}")
    print(f"violations = {routed_errors + markers}")
    if failures:
        raise MeasureError("; ".join(failures) + f"; see {Path(out) / 'timing_slow.log'} and timing_fast.log")


USAGE = "usage: python3 -m bittap.flow route WORK_HOME | check WORK_HOME OUTDIR"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not (argv[:1] == ["route"] and len(argv) == 2 or argv[:1] == ["check"] and len(argv) == 3):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        if argv[0] == "route":
            route(argv[1])
        else:
            check(argv[1], argv[2])
    except (MeasureError, OSError) as error:
        print(f"bittap.flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
