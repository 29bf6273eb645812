# ==== ctrl.py: the controller's model bench and reset test ====

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from bittap import MeasureError
from bittap.model import SOURCES

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
PARAMS = MODEL / "params"
CTRL_TB = MODEL / "ctrl_tb.sv"
RESET_TB = MODEL / "reset_tb.sv"
REGISTER_TB = MODEL / "register_tb.sv"
RTL_SOURCES = [ROOT / "rtl" / "clock_gate.sv", ROOT / "rtl" / "dll_ctrl.sv"]
ROUTED = ROOT / "build" / "ctrl" / "flow" / "results" / "sky130hd" / "dll_ctrl" / "base" / "6_final.v"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
KINDS = ("reset", "climb", "boost", "track", "saturation", "load", "lock", "off_edge", "locked", "code")
OUTPUTS = 47             # var_line, locked, code
RULE_SIDES = ("low", "high")
RULE_FIGURES = ("target_ps", "code", "delay_ps", "locked_cycle", "end_code", "met")
# the kit's cell models, functional, one ps a cell (the library's unit is 1 ns, too long for a 4 ns clock)
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_FLAGS = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.001"]
REGISTER_NAMES = ["register_cycles", "register_steps", "register_turns", "register_locks",
                  "register_saturated_cycles", "register_loads", "register_mismatches"]

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
FAILED_RUN = re.compile(r"^\s*(FATAL|ERROR|Error|VVP error)\b", re.M)


# ---- compile and run ----

def simulate(folder, name, sources, flags=()):
    """Compile sources with Icarus into folder/name.vvp and run it; return the run's log. A compile error, a
    run that exits non-zero or a FATAL/ERROR line raises MeasureError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise MeasureError(f"{name}: source missing: {missing[0]}")
    compiled = subprocess.run(["iverilog", "-g2012", *flags, "-o", f"{name}.vvp", *map(str, sources)], cwd=folder,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{name}.iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasureError(f"{name}: iverilog failed; see {folder / (name + '.iverilog.log')}")
    ran = subprocess.run(["vvp", "-n", f"{name}.vvp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    log = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(log)
    if ran.returncode != 0 or FAILED_RUN.search(log):
        raise MeasureError(f"{name}: the run failed (exit {ran.returncode}); see {folder / (name + '.log')}")
    return log


# ---- figures ----

def figures(log, names, source):
    """{name: value} for each name, printed exactly once as `name = value`; integers, or floats for *_ps."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{source}: {match[1]} printed twice")
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"{source}: no {name} line")
        try:
            values[name] = float(found[name]) if name.endswith("_ps") else int(found[name])
        except ValueError:
            raise MeasureError(f"{source}: {name} = {found[name]} is not a number") from None
    return values


def bench_figures(log, source):
    """The controller bench's figures. Every kind of check must have run, and the totals must be the sums."""
    names = [f"{kind}_{what}" for kind in KINDS for what in ("checks", "failures")]
    names += ["lock_code", "codes_settled", "lock_cycle", "delay_error_ps", "checks", "failures"]
    names += [f"rule_{side}_{what}" for side in RULE_SIDES for what in RULE_FIGURES]
    values = figures(log, names, source)
    for kind in KINDS:
        if values[f"{kind}_checks"] <= 0:
            raise MeasureError(f"{source}: no {kind} check ran")
        if not 0 <= values[f"{kind}_failures"] <= values[f"{kind}_checks"]:
            raise MeasureError(f"{source}: {values[f'{kind}_failures']} {kind} failures of "
                               f"{values[f'{kind}_checks']} checks")
    for what in ("checks", "failures"):
        if values[what] != sum(values[f"{kind}_{what}"] for kind in KINDS):
            raise MeasureError(f"{source}: {what} = {values[what]} is not the sum over the kinds of check")
    return values


def reset_figures(log, source):
    """The reset test's figures: outputs ever unknown (0..47) and the reads made."""
    values = figures(log, ["reset_reads", "reset_unknowns"], source)
    if values["reset_reads"] <= 0:
        raise MeasureError(f"{source}: the reset test read no outputs")
    if not 0 <= values["reset_unknowns"] <= OUTPUTS:
        raise MeasureError(f"{source}: reset_unknowns = {values['reset_unknowns']} is not a count of outputs")
    return values


def register_figures(log, source):
    """The register test's figures. Every kind of activity must have happened, or the comparison proves little."""
    values = figures(log, REGISTER_NAMES, source)
    for name in REGISTER_NAMES[1:-1]:
        if values[name] <= 0:
            raise MeasureError(f"{source}: {name} = {values[name]}; the random run never did that")
    if not 0 <= values["register_mismatches"] <= values["register_cycles"]:
        raise MeasureError(f"{source}: {values['register_mismatches']} mismatching cycles of "
                           f"{values['register_cycles']}")
    return values


# ---- the bench ----

def run_corner(folder, corner):
    sources = [PARAMS / f"{corner}.sv", *SOURCES, CTRL_TB]
    log = simulate(Path(folder) / corner, "ctrl", sources)
    return bench_figures(log, f"ctrl at {corner}")


def run_logic(folder, name, bench, reader, netlist=None):
    """One testbench on the RTL, or with netlist on the routed cells with the kit's functional models."""
    if netlist is None:
        return reader(simulate(Path(folder) / name, name, [*RTL_SOURCES, bench]), f"{name} test")
    cells = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    if not os.environ.get("PDK_ROOT") or not cells.is_dir():
        raise MeasureError(f"the kit's cell models are not at {cells} (PDK_ROOT)")
    if not Path(netlist).is_file():
        raise MeasureError(f"no routed netlist at {netlist} (make build)")
    log = simulate(Path(folder) / f"{name}_gates", name, [*(cells / model for model in CELL_MODELS), netlist, bench],
                   [*CELL_FLAGS, f"-P{bench.stem}.GATES=1"])
    return reader(log, f"{name} test on the routed netlist")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bittap.ctrl",
                                     description="The controller's bench around the model, and its reset test.")
    parser.add_argument("folder", nargs="?", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", default=str(ROUTED),
                        help="the routed netlist of dll_ctrl for the gate-level runs (default: the one make build routed)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("bittap.ctrl: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        total = 0
        for corner in CORNERS:
            values = run_corner(folder, corner)
            total += values["failures"]
            for name in ("failures", "checks", "lock_cycle", "codes_settled"):
                print(f"{name}_{corner} = {values[name]}")
            print(f"delay_error_{corner}_ps = {values['delay_error_ps']:.1f}")
            # the load rule's edges: reported, met or not
            for side in RULE_SIDES:
                for what in ("code", "locked_cycle", "end_code", "met"):
                    print(f"rule_{side}_{what}_{corner} = {values[f'rule_{side}_{what}']}")
                print(f"rule_{side}_delay_{corner}_ps = {values[f'rule_{side}_delay_ps']:.1f}")
            sys.stdout.flush()
        netlist = Path(args.netlist).resolve()
        reset = run_logic(folder, "reset", RESET_TB, reset_figures)
        reset_gates = run_logic(folder, "reset", RESET_TB, reset_figures, netlist)
        register = run_logic(folder, "register", REGISTER_TB, register_figures)
        register_gates = run_logic(folder, "register", REGISTER_TB, register_figures, netlist)
    except (MeasureError, OSError) as error:
        print(f"bittap.ctrl: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total}")
    for suffix, values in (("rtl", reset), ("gates", reset_gates)):
        print(f"reset_reads_{suffix} = {values['reset_reads']}")
        print(f"reset_unknowns_{suffix} = {values['reset_unknowns']}")
    print(f"reset_unknowns = {reset['reset_unknowns'] + reset_gates['reset_unknowns']}")
    for suffix, values in (("rtl", register), ("gates", register_gates)):
        for name in REGISTER_NAMES:
            print(f"{name}_{suffix} = {values[name]}")
    print(f"register_mismatches = {register['register_mismatches'] + register_gates['register_mismatches']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
