# ==== test_ctrl.py: the controller bench's runner and its figures ====

import textwrap
from pathlib import Path

import pytest

from bittap import MeasureError, ctrl

KINDS = ctrl.KINDS
CHECKS = sum(100 + 10 * i for i in range(len(KINDS)))
FAILURES = sum(range(len(KINDS)))


def bench_log(**changes):
    """A controller bench log with unequal figures for every kind; changes replace or drop (None) lines."""
    values = {}
    for i, kind in enumerate(KINDS):
        values[f"{kind}_checks"] = str(100 + 10 * i)
        values[f"{kind}_failures"] = str(i)
    values.update(lock_code="24", codes_settled="3", lock_cycle="106", delay_error_ps="80.0")
    for side, code in (("low", 2), ("high", 37)):
        values.update({f"rule_{side}_target_ps": "2400.0", f"rule_{side}_code": str(code),
                       f"rule_{side}_delay_ps": "2532.1", f"rule_{side}_locked_cycle": "104",
                       f"rule_{side}_end_code": "24", f"rule_{side}_met": "1"})
    values["checks"] = str(CHECKS)
    values["failures"] = str(FAILURES)
    values.update(changes)
    lines = ["mismatch: track, edge 12: code 3, expected 4"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    lines.append("/work/model/ctrl_tb.sv:500: $finish called at 6500500000 (1fs)")
    return "\n".join(lines) + "\n"


# ---- figures ----

def test_bench_figures_reads_a_known_log():
    values = ctrl.bench_figures(bench_log(), "t")
    assert values["reset_checks"] == 100 and values["reset_failures"] == 0
    assert values["off_edge_checks"] == 170 and values["off_edge_failures"] == 7
    assert values["locked_checks"] == 180 and values["code_failures"] == 9
    assert values["failures"] == 45 and values["checks"] == 1450
    assert values["rule_low_code"] == 2 and values["rule_high_code"] == 37
    assert values["lock_cycle"] == 106 and values["codes_settled"] == 3
    assert values["delay_error_ps"] == pytest.approx(80.0)


@pytest.mark.parametrize("name", ["failures", "boost_failures", "lock_checks", "reset_checks", "lock_code",
                                  "code_checks", "locked_failures", "rule_high_met", "rule_low_locked_cycle"])
def test_bench_figures_fails_on_a_missing_line(name):
    with pytest.raises(MeasureError, match=f"no {name} line"):
        ctrl.bench_figures(bench_log(**{name: None}), "t")


@pytest.mark.parametrize("value", ["x", "0x", "", "1.5", "nan"])
def test_bench_figures_fails_on_a_garbled_count(value):
    with pytest.raises(MeasureError):
        ctrl.bench_figures(bench_log(failures=value), "t")


def test_bench_figures_fails_on_a_figure_printed_twice():
    log = bench_log() + "failures = 0\n"
    with pytest.raises(MeasureError, match="printed twice"):
        ctrl.bench_figures(log, "t")


@pytest.mark.parametrize("changes", [{"failures": str(FAILURES - 1)}, {"failures": str(FAILURES + 1)},
                                     {"checks": str(CHECKS - 1)}, {"boost_failures": "3"}])
def test_bench_figures_fails_when_a_total_is_not_the_sum(changes):
    with pytest.raises(MeasureError, match="not the sum"):
        ctrl.bench_figures(bench_log(**changes), "t")


def test_bench_figures_fails_when_a_kind_of_check_never_ran():
    log = bench_log(saturation_checks="0", saturation_failures="0", checks=str(CHECKS - 140),
                    failures=str(FAILURES - 4))
    with pytest.raises(MeasureError, match="no saturation check ran"):
        ctrl.bench_figures(log, "t")


@pytest.mark.parametrize("failures", ["-1", "131"])
def test_bench_figures_fails_on_failures_outside_their_checks(failures):
    total = FAILURES - 3 + int(failures)
    with pytest.raises(MeasureError, match="track failures"):
        ctrl.bench_figures(bench_log(track_failures=failures, failures=str(total)), "t")


def register_log(**changes):
    values = dict(register_cycles="20000", register_steps="3732", register_turns="684", register_locks="55",
                  register_saturated_cycles="5753", register_loads="63", register_mismatches="2")
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_register_figures_reads_a_known_log():
    values = ctrl.register_figures("mismatch: cycle 5\n" + register_log(), "t")
    assert values["register_mismatches"] == 2 and values["register_turns"] == 684


@pytest.mark.parametrize("changes, message", [
    ({"register_turns": "0"}, "never did that"), ({"register_loads": "0"}, "never did that"),
    ({"register_mismatches": "20001"}, "mismatching"), ({"register_mismatches": "-1"}, "mismatching"),
    ({"register_mismatches": None}, "no register_mismatches line"), ({"register_locks": "x"}, "not a number"),
])
def test_register_figures_fail_on_an_idle_run_or_a_garbled_line(changes, message):
    with pytest.raises(MeasureError, match=message):
        ctrl.register_figures(register_log(**changes), "t")


def test_reset_figures_reads_a_known_log():
    values = ctrl.reset_figures("unknown: VAR 3 reads x at 4001 ps\nreset_reads = 796\nreset_unknowns = 2\n", "t")
    assert values == {"reset_reads": 796, "reset_unknowns": 2}


@pytest.mark.parametrize("log", ["reset_reads = 796\n", "reset_unknowns = 0\n",
                                 "reset_reads = 796\nreset_unknowns = z\n", "reset_reads = 0\nreset_unknowns = 0\n",
                                 "reset_reads = 796\nreset_unknowns = 48\n", "reset_reads = 796\nreset_unknowns = -1\n",
                                 ""])
def test_reset_figures_fails_on_a_missing_or_garbled_line(log):
    with pytest.raises(MeasureError):
        ctrl.reset_figures(log, "t")


# ---- the runner, on small testbenches ----

def write_tb(path, body):
    path.write_text(textwrap.dedent(body).lstrip("\n"))
    return path


@pytest.fixture
def small(tmp_path, monkeypatch):
    """The runner with each corner's bench replaced by a small testbench that prints the given log, the register
    test by one that prints register_log(), and the gate-level runs by RTL runs of the same testbenches."""
    def use(body, reset_body=None, register_body=None):
        tb = write_tb(tmp_path / "tb.sv", body)
        monkeypatch.setattr(ctrl, "run_corner", lambda folder, corner: ctrl.bench_figures(
            ctrl.simulate(tmp_path / "work" / corner, "ctrl", [tb]), corner))
        if reset_body is not None:
            monkeypatch.setattr(ctrl, "RESET_TB", write_tb(tmp_path / "reset_tb.sv", reset_body))
        monkeypatch.setattr(ctrl, "REGISTER_TB", write_tb(tmp_path / "register_tb.sv",
                                                          register_body or printing(register_log(register_mismatches="0"))))
        logic = ctrl.run_logic
        monkeypatch.setattr(ctrl, "run_logic", lambda folder, name, bench, reader, netlist=None: logic(
            Path(folder) / ("gates" if netlist else "rtl"), name, bench, reader))
        return tmp_path / "work"
    return use


def printing(log):
    lines = "\n".join(f'    $display("{line}");' for line in log.strip().splitlines() if "=" in line)
    return f"module tb;\n  initial begin\n{lines}\n    $finish;\n  end\nendmodule\n"


def test_main_sums_the_corners_and_runs_the_reset_test(small, capsys):
    folder = small(printing(bench_log()))
    assert ctrl.main([str(folder)]) == 0
    out = capsys.readouterr().out
    for corner in ctrl.CORNERS:
        assert f"failures_{corner} = {FAILURES}\n" in out
        assert f"delay_error_{corner}_ps = 80.0\n" in out
    assert f"failures = {4 * FAILURES}\n" in out
    assert "reset_unknowns_rtl = 0\n" in out and "reset_unknowns_gates = 0\n" in out
    assert "reset_unknowns = 0\n" in out
    assert "register_mismatches = 0\n" in out
    assert "rule_high_end_code_ff_cold = 24\n" in out


def test_main_adds_the_rtl_and_gate_level_counts(small, capsys):
    folder = small(printing(bench_log()), register_body=printing(register_log(register_mismatches="3")))
    assert ctrl.main([str(folder)]) == 0
    out = capsys.readouterr().out
    assert "register_mismatches_rtl = 3\n" in out and "register_mismatches_gates = 3\n" in out
    assert "register_mismatches = 6\n" in out


@pytest.mark.parametrize("body", [
    "module tb;\n  initial begin\n    $display(\"failures = 0\");\n    $finish;\n  end\nendmodule\n",
    "module tb;\n  initial $fatal(1, \"ctrl_tb: the plan did not end\");\nendmodule\n",
    "module tb;\n  initial begin\n    $display(\"failures = 0\")\n  end\nendmodule\n",
])
def test_main_fails_without_a_total_on_a_missing_line_a_fatal_run_or_a_compile_error(small, capsys, body):
    folder = small(body)
    assert ctrl.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert "bittap.ctrl:" in captured.err


def test_main_fails_when_the_reset_test_prints_no_count(small, capsys):
    folder = small(printing(bench_log()), "module reset_tb;\n  initial begin\n    $display(\"reset_reads = 5\");\n"
                                          "    $finish;\n  end\nendmodule\n")
    assert ctrl.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert "reset_unknowns" not in captured.out
    assert "no reset_unknowns line" in captured.err


def test_main_fails_plainly_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ctrl.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_simulate_fails_on_a_missing_source(tmp_path):
    with pytest.raises(MeasureError, match="source missing"):
        ctrl.simulate(tmp_path, "x", [tmp_path / "absent.sv"])


# ---- the bench itself, at one corner ----

def params_package(stage):
    """A bittap_params package with these stage delays at codes 0..40."""
    cases = "\n".join(f"      {code}: return {delay:.4f};" for code, delay in enumerate(stage))
    return textwrap.dedent("""
        `timescale 1ps / 1fs
        package bittap_params;
          localparam int  SEED = 1;
          localparam real PERIOD_PS = 4000.0;
          localparam real CLKBUF_PS = 150.0;
          localparam real CK_SKEW_PS = 30.0;
          localparam real VAR_DELAY_PS = 350.0;
          localparam real PD_THRESHOLD_PS = 0.3;
          localparam real STAGE_JITTER_PS = 1.0;
          localparam int  LOCK_CODE = 20;
          function automatic real stage_ps(input int code);
            case (code)
        CASES
              default: return 0.0;
            endcase
          endfunction
          function automatic real sample_offset_ps(input int bit_index);
            return 120.0;
          endfunction
        endpackage
        """).replace("CASES", cases)


@pytest.fixture
def corner_with(tmp_path, monkeypatch):
    def use(stage, rtl_change=None):
        (tmp_path / "params").mkdir(exist_ok=True)
        (tmp_path / "params" / "tt.sv").write_text(params_package(stage))
        monkeypatch.setattr(ctrl, "PARAMS", tmp_path / "params")
        if rtl_change:
            old, new = rtl_change
            text = (ctrl.ROOT / "rtl" / "dll_ctrl.sv").read_text()
            assert text.count(old) == 1
            (tmp_path / "dll_ctrl.sv").write_text(text.replace(old, new))
            monkeypatch.setattr(ctrl, "SOURCES", [tmp_path / "dll_ctrl.sv" if path.name == "dll_ctrl.sv" else path
                                                  for path in ctrl.SOURCES])
        return ctrl.run_corner(tmp_path / "work", "tt")
    return use


# D(c) = 3010 + 50 c: code 20 is nearest T (4010 ps), code 19 (3960 ps) the limit cycle's other code
LINEAR = [(3010.0 + 50.0 * code) / 8.0 for code in range(41)]


def test_bench_passes_the_rtl_on_a_known_line_and_finds_its_lock(corner_with):
    values = corner_with(LINEAR)
    assert values["failures"] == 0
    assert values["lock_code"] == 20
    assert values["codes_settled"] == 2
    assert 38.0 < values["delay_error_ps"] < 50.0


def test_bench_fails_a_line_that_starts_above_the_period(corner_with):
    # D(0) = 4400 ps: HALF reads 1 there, so the climb runs away from T
    values = corner_with([(4400.0 + 75.0 * code) / 8.0 for code in range(41)])
    assert values["lock_failures"] > 0


@pytest.mark.parametrize("change, kind", [
    (("if (boost_left == 4'd1) mode_next = TRACK;", "if (boost_left_next == 4'd1) mode_next = TRACK;"), "boost"),
    (("assign shift_up   = {on_q[UNITS-2:0], 1'b1};", "assign shift_up   = {1'b0, on_q[UNITS-1:1]};"), "climb"),
    (("assign reset_n = reset_sync[1];", "assign reset_n = reset_sync[0];"), "reset"),
    (("else if (load) count <= 2'd0;", "else if (1'b0) count <= 2'd0;"), "load"),
    (("      TRACK:   dir_up = up_sync;", "      TRACK:   dir_up = !up_sync;"), "track"),
    (("locked   <= have_dir && (dir_up != last_up);", "locked   <= dir_up != last_up;"), "locked"),
    (("gray[b] = gray[b] | (padded[m] & !padded[m+(2<<b)]);", "gray[b] = gray[b] | padded[m];"), "code"),
])
def test_bench_catches_slips_in_the_rtl(corner_with, change, kind):
    values = corner_with(LINEAR, change)
    assert values[f"{kind}_failures"] > 0
    assert values["failures"] >= values[f"{kind}_failures"]


def test_gate_level_runs_fail_plainly_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    with pytest.raises(MeasureError, match="cell models"):
        ctrl.run_logic(tmp_path, "reset", ctrl.RESET_TB, ctrl.reset_figures, tmp_path / "dll_ctrl.v")


def test_gate_level_runs_fail_plainly_without_the_routed_netlist(tmp_path):
    with pytest.raises(MeasureError, match="no routed netlist"):
        ctrl.run_logic(tmp_path, "register", ctrl.REGISTER_TB, ctrl.register_figures, tmp_path / "absent.v")
