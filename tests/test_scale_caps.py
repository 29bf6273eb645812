"""layout/scale_caps.py: scales every capacitor of an extracted netlist by one factor (DR-13)."""
import importlib.util

import pytest

from synthetic import ROOT

spec = importlib.util.spec_from_file_location("scale_caps", ROOT / "layout" / "scale_caps.py")
scale_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scale_caps)


def test_scales_capacitors_only(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("* title\nCw0 a b 2e-15\nC1 a VSS 3f\nX0 a b c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6\n")
    target = tmp_path / "out.spice"
    assert scale_caps.main([str(source), str(target), "1.14"]) == 0
    lines = target.read_text().splitlines()
    assert lines[0] == "* title"
    assert float(lines[1].split()[3]) == pytest.approx(2.28e-15)
    assert float(lines[2].split()[3]) == pytest.approx(3.42e-15)
    assert lines[3].startswith("X0 a b c VSS")


def test_scale_below_one(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("Cw0 a b 1e-15\n")
    target = tmp_path / "out.spice"
    scale_caps.main([str(source), str(target), "0.86"])
    assert float(target.read_text().split()[3]) == pytest.approx(0.86e-15)


def test_garbled_value_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("Cw0 a b twofemto\n")
    with pytest.raises(ValueError):
        scale_caps.main([str(source), str(tmp_path / "out.spice"), "1.14"])


def test_no_capacitor_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("X0 a b c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6\n")
    with pytest.raises(SystemExit):
        scale_caps.main([str(source), str(tmp_path / "out.spice"), "1.14"])
