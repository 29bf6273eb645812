# ==== test_wiring.py: extracted wiring sums of layout/wiring.py ====
import importlib.util

import pytest

from synthetic import ROOT

spec = importlib.util.spec_from_file_location("wiring", ROOT / "layout" / "wiring.py")
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)

NETLIST = """* extracted tile
C0 PHI0 VSS 4.0f
C1 phi0 VAR3_i 250a
C2 VAR7_i PHI0 0.75e-15
C3 PHI0 n1 1f
C4 n1 VDD 2.5f
X0 PHI0 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "tile.spice"
    path.write_text(NETLIST)
    return path


# ---- known answers ----------------------------------------------------------------

def test_sums_each_net_and_splits_its_parts(netlist, capsys):
    rows = wiring.report(netlist, ["PHI0", "n1"])
    net, total, supply, var, others = rows[0]
    assert net == "PHI0"
    assert (total, supply, var, others) == pytest.approx((6.0, 4.0, 1.0, 1.0))
    assert rows[1][1:] == pytest.approx((3.5, 2.5, 0.0, 1.0))
    assert "PHI0" in capsys.readouterr().out


def test_a_coupling_counts_on_both_nets(netlist):
    rows = wiring.report(netlist, ["VAR3_i", "VAR7_i"])
    assert [row[1] for row in rows] == pytest.approx([0.25, 0.75])
    assert [row[4] for row in rows] == pytest.approx([0.25, 0.75])


# ---- failing input ----------------------------------------------------------------

def test_a_net_missing_from_the_netlist_fails(netlist):
    with pytest.raises(wiring.WiringError, match="PHI8_dn"):
        wiring.report(netlist, ["PHI0", "PHI8_dn"])


def test_the_command_fails_on_a_missing_net(netlist, capsys):
    assert wiring.main([str(netlist), "PHI0", "PHI9"]) == 1
    captured = capsys.readouterr()
    assert "PHI9" in captured.err and "missing" in captured.err
    assert captured.out == ""


def test_the_default_nets_fail_on_a_tile_alone(netlist, capsys):
    assert wiring.main([str(netlist)]) == 1
    assert "PHIL" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["twofemto", "1.2x", "1.2.3f", "1meg", "."])
def test_a_garbled_value_fails(tmp_path, text):
    path = tmp_path / "bad.spice"
    path.write_text(f"C0 PHI0 VSS 1f\nC1 PHI0 VDD {text}\n")
    with pytest.raises(wiring.WiringError, match="not read"):
        wiring.report(path, ["PHI0"])


def test_a_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "devices.spice"
    path.write_text("X0 PHI0 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6\n")
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.report(path, ["PHI0"])


def test_a_missing_file_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err
