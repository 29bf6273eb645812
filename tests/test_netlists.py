"""Checks on the netlists in spice/ that read files only (no simulation).

- spice/dline.sp is generated: it must equal what spice/dline_gen.py writes.
- Every MOS device (an x line that instantiates a sky130_fd_pr__nfet_* or __pfet_* model) gives
  ad, as, pd and ps: the kit's junction areas default to zero otherwise. In spice/ they follow the
  single-finger rule, 0.29 um of diffusion each side: ad = as = 0.29 W, pd = ps = 2 W + 0.58 (DR-27).
- No instance of an own subcircuit (one defined by .subckt in spice/) carries m= : ngspice can
  drop it silently, and copies made with m share one mismatch draw. Checked in spice/ and in the
  benches.
"""

import re
import subprocess
import sys

import pytest

from synthetic import ROOT

SPICE = ROOT / "spice"
NETLISTS = sorted(SPICE.glob("*.sp"))
BENCH_FILES = sorted([*(ROOT / "benches").glob("*.sp"), *(ROOT / "benches").glob("*.inc")])
MOS_MODEL = re.compile(r"(?i)^sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")


def statements(text):
    """The netlist's statements as (line number, text): continuation lines (+) joined, comments
    (* lines, and $ or ; to the end of a line) removed, .control blocks left out."""
    out, control = [], False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.lower().startswith(".control"):
            control = True
        if control:
            control = not stripped.lower().startswith(".endc")
            continue
        if stripped.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:].strip())
        else:
            out.append((number, stripped))
    return out


def instance_parts(statement):
    """(name, nodes and model as words, {parameter: value}) of an x instance line."""
    text = re.sub(r"\s*=\s*", "=", statement)
    words = text.split()
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    return words[0], plain, {name.lower(): value for name, value in params.items()}


def defined_subckts(paths):
    return {name.lower() for path in paths
            for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())}


def mos_instances(text):
    """The MOS devices of a netlist, as (line number, name, {parameter: value})."""
    for number, statement in statements(text):
        if statement[0] in "xX":
            name, plain, params = instance_parts(statement)
            if plain and MOS_MODEL.match(plain[-1]):
                yield number, name, params


def junction_faults(text):
    """Lines of MOS devices lacking one of ad, as, pd, ps, as (line number, device, missing)."""
    faults = []
    for number, name, params in mos_instances(text):
        missing = [key for key in JUNCTION if key not in params]
        if missing:
            faults.append((number, name, missing))
    return faults


def junction_rule_faults(text):
    """MOS devices whose junctions break ad = as = 0.29 W, pd = ps = 2 W + 0.58, as (line number, device)."""
    faults = []
    for number, name, params in mos_instances(text):
        if not set(JUNCTION + ("w",)) <= set(params):
            continue
        w, ad, as_, pd, ps = (float(params[key]) for key in ("w",) + JUNCTION)
        if max(abs(ad - 0.29 * w), abs(as_ - 0.29 * w), abs(pd - (2 * w + 0.58)), abs(ps - (2 * w + 0.58))) > 0.002:
            faults.append((number, name))
    return faults


def multiplier_faults(text, own):
    """Instances of an own subcircuit that carry m= (or mult=), as (line number, instance)."""
    faults = []
    for number, statement in statements(text):
        if not statement[0] in "xX":
            continue
        name, plain, params = instance_parts(statement)
        if plain and plain[-1].lower() in own and {"m", "mult"} & set(params):
            faults.append((number, name))
    return faults


def mos_devices(text):
    return [statement for _, statement in statements(text)
            if statement[0] in "xX" and MOS_MODEL.match(instance_parts(statement)[1][-1])]


# ---- the checks on this project's files ------------------------------------------

def test_dline_equals_its_generators_output(tmp_path):
    out = tmp_path / "dline.sp"
    result = subprocess.run([sys.executable, str(SPICE / "dline_gen.py"), str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == (SPICE / "dline.sp").read_bytes(), \
        "spice/dline.sp differs from spice/dline_gen.py's output: run `make spice/dline.sp`"


def test_dline_half_equals_its_generators_output(tmp_path):
    out = tmp_path / "dline_half.inc"
    result = subprocess.run([sys.executable, str(SPICE / "dline_gen.py"), "--half", str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == (ROOT / "benches" / "dline_half.inc").read_bytes(), \
        "benches/dline_half.inc differs from its generator's output: run `python3 spice/dline_gen.py --half`"


def test_dline_half_is_the_lines_half_stage():
    """The include's devices are stage 1's second half-stage of spice/dline.sp, renamed."""
    rename = {"n1": "IN", "PHI1": "NODE", "s1b_d": "h_d"}
    stage = {" ".join(rename.get(word, word.replace("s1b", "h")) for word in statement.split())
             for _, statement in statements((SPICE / "dline.sp").read_text())
             if re.match(r"x(ms1b[pn]|rs1b|us1b_\d+)\s", statement)}
    text = (ROOT / "benches" / "dline_half.inc").read_text()
    assert len(stage) == 43 and len(mos_devices(text)) == 42 and junction_faults(text) == []
    assert stage <= {statement for _, statement in statements(text)}


def test_there_are_netlists_with_mos_devices():
    assert SPICE / "dline.sp" in NETLISTS
    assert len(mos_devices((SPICE / "dline.sp").read_text())) > 700


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_every_mos_device_has_its_junctions(path):
    assert junction_faults(path.read_text()) == []


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_every_mos_device_follows_the_junction_rule(path):
    assert junction_rule_faults(path.read_text()) == []


def test_junction_rule_catches_a_doubled_perimeter():
    text = ("xa A B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94\n"
            "xb A B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52\n"
            "xc A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.29 pd=2.58 ps=2.58\n")
    assert junction_rule_faults(text) == [(2, "xb"), (3, "xc")]


@pytest.mark.parametrize("path", NETLISTS + BENCH_FILES, ids=lambda path: path.relative_to(ROOT).as_posix())
def test_no_multiplier_on_an_own_subcircuit(path):
    own = defined_subckts(NETLISTS)
    assert {"dline", "clkbuf", "bittap"} <= own
    assert multiplier_faults(path.read_text(), own) == []


# ---- the checkers themselves -----------------------------------------------------

CHECKER_CASE = """\
* a test netlist
.subckt cell A B VDD VSS
xm1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complete
xm2 A B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 $ ps=4.58 in a comment
xm3 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29
+ pd = 2.58 ps = 2.58
XM4 A B VSS VSS SKY130_FD_PR__NFET_01V8 W=1 L=0.15 AD=0.29 AS=0.29 PS=2.58
xr1 A B VSS sky130_fd_pr__res_high_po w=0.35 l=2
xc1 A VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
.subckt top A B VDD VSS
xa A B VDD VSS cell m=2
xb A B VDD VSS cell
xc A B VDD VSS Cell M = 4
xd A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
.ends
.control
xz A B VDD VSS cell m=9
.endc
"""


def test_junction_checker_finds_missing_parameters_and_joins_continuations():
    faults = junction_faults(CHECKER_CASE)
    assert faults == [(4, "xm2", ["ps"]), (8, "XM4", ["pd"])]
    assert len(mos_devices(CHECKER_CASE)) == 5


def test_multiplier_checker_flags_own_cells_only(tmp_path):
    path = tmp_path / "case.sp"
    path.write_text(CHECKER_CASE)
    own = defined_subckts([path])
    assert own == {"cell", "top"}
    assert multiplier_faults(CHECKER_CASE, own) == [(13, "xa"), (15, "xc")]
