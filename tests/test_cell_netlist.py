# ==== test_cell_netlist.py: the routed netlist as kit cells ====

import os

import pytest

from bittap import MeasureError, cell_netlist
from synthetic import ROOT

LIBRARY = """
* two cells as the kit writes them
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB
+ VPWR Q
X0 Q CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends

.subckt sky130_fd_sc_hd__diode_2 DIODE VGND VNB VPB VPWR
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11
.ends
"""

GATES = """
module top (clk,
    code,
    out);
 input clk;
 input [1:0] code;
 output [1:0] out;

 wire \\q[0] ;
 wire _1_;

 sky130_fd_sc_hd__dfrtp_1 \\q[0]$_DFF_  (.CLK(clk),
    .D(code[1]),
    .RESET_B(code[0]),
    .Q(\\q[0] ));
 sky130_fd_sc_hd__inv_1 _5_ (.A(\\q[0] ),
    .Y(out[1]));
 sky130_fd_sc_hd__inv_1 _6_ (.A(code[0]),
    .Y(_1_));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 assign out[0] = _1_;
endmodule
"""

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 _1_
*2 q\\[0\\]
*PORTS
clk I
*D_NET *2 0.0021
*CONN
*END
*D_NET clk 0.004
*END
"""


def subckt(lines, name):
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start:end + 1]


def test_the_subcircuit_keeps_the_port_order_given_and_maps_the_supplies():
    lines = cell_netlist.subcircuit(GATES, LIBRARY, ["clk", "code[0]", "code[1]", "out[1]", "out[0]"])
    top = subckt(lines, "top")
    assert top[0] == ".subckt top clk code_0 code_1 out_1 out_0 VDD VSS"
    assert "x_5_ q_0 VSS VSS VDD VDD out_1 sky130_fd_sc_hd__inv_1" in top
    assert "xq_0__DFF_ clk code_1 code_0 VSS VSS VDD VDD q_0 sky130_fd_sc_hd__dfrtp_1" in top
    assert "x_6_ code_0 VSS VSS VDD VDD out_0 sky130_fd_sc_hd__inv_1" in top, "an assigned port names its net"


def test_two_ports_joined_by_an_assign_are_refused():
    gates = GATES.replace("assign out[0] = _1_;", "assign out[0] = clk;")
    with pytest.raises(MeasureError, match="joined by an assign"):
        cell_netlist.subcircuit(gates, LIBRARY, ["clk", "code[0]", "code[1]", "out[1]", "out[0]"])


GATES_PLAIN = GATES.replace(" assign out[0] = _1_;\n", "").replace(".Y(_1_)", ".Y(out[0])")


def test_cells_without_devices_are_dropped_and_named():
    lines = cell_netlist.subcircuit(GATES_PLAIN, LIBRARY, ["clk", "code[1]", "code[0]", "out[1]", "out[0]"])
    assert "left out, having no devices: 1 sky130_fd_sc_hd__tapvpwrvgnd_1" in lines[0]
    assert "3 cells" in lines[0]
    assert not any(line.startswith(".subckt sky130_fd_sc_hd__tapvpwrvgnd_1") for line in lines)
    top = subckt(lines, "top")
    assert top[0] == ".subckt top clk code_1 code_0 out_1 out_0 VDD VSS"
    assert "x_6_ code_0 VSS VSS VDD VDD out_0 sky130_fd_sc_hd__inv_1" in top


def test_mos_devices_get_the_single_finger_junctions():
    lines = cell_netlist.subcircuit(GATES_PLAIN, LIBRARY, ["clk", "code[1]", "code[0]", "out[1]", "out[0]"])
    inverter = subckt(lines, "sky130_fd_sc_hd__inv_1")
    assert inverter[1].endswith("w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88")
    assert inverter[2].endswith("w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58")
    flop = subckt(lines, "sky130_fd_sc_hd__dfrtp_1")
    assert flop[0] == ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q"


def test_a_diodes_area_and_perimeter_come_in_um():
    line = cell_netlist.with_junctions("XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11")
    assert line == "XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.4347 perim=2.64"


def test_routed_wiring_goes_to_vss_in_farads():
    lines = cell_netlist.subcircuit(GATES_PLAIN, LIBRARY, ["clk", "code[1]", "code[0]", "out[1]", "out[0]"],
                                    cell_netlist.read_caps(SPEF))
    top = subckt(lines, "top")
    assert "cw_q_0 q_0 VSS 2.1e-15" in top
    assert "cw_clk clk VSS 4e-15" in top
    assert "2 nets, 6.1 fF in all" in lines[1]


@pytest.mark.parametrize("unit, expected", [("1 PF", 2.1e-15), ("1 FF", 2.1e-18), ("10 FF", 2.1e-17)])
def test_spef_caps_follow_the_unit(unit, expected):
    caps = cell_netlist.read_caps(SPEF.replace("1 PF", unit))
    assert caps["q\\[0\\]"] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (SPEF.replace("*C_UNIT 1 PF\n", ""), "C_UNIT"),
    (SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"), "C_UNIT"),
    ("*C_UNIT 1 PF\n", "no \\*D_NET"),
])
def test_a_garbled_spef_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        cell_netlist.read_caps(text)


@pytest.mark.parametrize("ports, message", [
    (["clk", "code[1]", "code[0]", "out[1]"], "missing \\['out\\[0\\]'\\]"),
    (["clk", "code[1]", "code[0]", "out[1]", "out[0]", "extra"], "unknown \\['extra'\\]"),
    (["clk", "code[1]", "code[1]", "out[1]", "out[0]"], "ports differ"),
])
def test_ports_must_be_the_netlists_own(ports, message):
    with pytest.raises(MeasureError, match=message):
        cell_netlist.subcircuit(GATES_PLAIN, LIBRARY, ports)


@pytest.mark.parametrize("gates, message", [
    (GATES_PLAIN.replace("sky130_fd_sc_hd__inv_1 _6_", "sky130_fd_sc_hd__nand2_1 _6_"), "not in the kit's SPICE"),
    (GATES_PLAIN.replace(".Y(out[0])", ".Z(out[0])"), "pins \\['Z'\\]"),
    (GATES_PLAIN.replace("endmodule", ""), "no module"),
    (GATES_PLAIN.replace(" sky130_fd_sc_hd__inv_1 _6_ (", " always @(posedge clk) x <= (").replace(".Y(out[0]));",
                                                                                          ".Y(out[0]));"),
     "not read"),
])
def test_a_netlist_that_cant_be_read_fails(gates, message):
    with pytest.raises(MeasureError, match=message):
        cell_netlist.subcircuit(gates, LIBRARY, ["clk", "code[1]", "code[0]", "out[1]", "out[0]"])


def test_an_unknown_device_fails():
    with pytest.raises(MeasureError, match="unknown kind"):
        cell_netlist.with_junctions("C0 A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1")


def test_port_bits_expand_buses_in_their_written_order():
    assert cell_netlist.port_bits("clk lc[2:0] v[0:1]") == ["clk", "lc[2]", "lc[1]", "lc[0]", "v[0]", "v[1]"]


@pytest.mark.parametrize("text, expected", [("640000u", 0.64), ("1e+06u", 1.0), ("0.42", 0.42), ("2meg", 2e6),
                                            ("15f", 15e-15)])
def test_spice_numbers_take_their_suffix(text, expected):
    assert cell_netlist.spice_number(text) == pytest.approx(expected, rel=1e-12)


def test_the_kits_library_reads_with_its_clock_gate():
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    cells = cell_netlist.read_cells(open(library).read())
    ports, body = cells["sky130_fd_sc_hd__dlclkp_1"]
    assert ports == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
    assert len(body) > 10 and all(cell_netlist.with_junctions(line) for line in body)
    assert cells["sky130_fd_sc_hd__fill_1"][1] == []


# ---- supplies split by cell class ----

KIT_LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

GATED = """
module top (clk, en, d, q);
 input clk;
 input en;
 input d;
 output q;

 sky130_fd_sc_hd__clkbuf_2 root (.A(clk), .X(clk_0));
 sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk_0), .GATE(en), .GCLK(gclk));
 sky130_fd_sc_hd__clkinv_1 leaf (.A(gclk), .Y(gclk_n));
 sky130_fd_sc_hd__dfrtp_1 held (.CLK(gclk_n), .D(d), .RESET_B(en), .Q(held_q));
 sky130_fd_sc_hd__dfrtp_1 free (.CLK(clk_0), .D(held_q), .RESET_B(en), .Q(free_q));
 sky130_fd_sc_hd__inv_1 data (.A(free_q), .Y(q));
 sky130_fd_sc_hd__inv_1 port (.A(en), .Y(en_n));
endmodule
"""
GATED_PORTS = ["clk", "en", "d", "q"]
GATED_SPEF = "*C_UNIT 1 FF\n*D_NET clk_0 2.5\n*END\n"


def kit_cells():
    return open(KIT_LIBRARY).read()


def test_the_clock_is_traced_through_buffers_inverters_and_gates():
    library = kit_cells()
    _, _, instances, _ = cell_netlist.read_gates(GATED)
    classes = cell_netlist.cell_classes(instances, cell_netlist.read_cells(library), "clk", cell_netlist.node_name)
    assert classes == {"root": "clock", "gate": "clock", "leaf": "clock", "held": "flop", "free": "flop",
                       "data": "logic", "port": "logic"}


def test_each_class_takes_its_own_supply_behind_a_0_v_source():
    lines = cell_netlist.subcircuit(GATED, kit_cells(), GATED_PORTS, cell_netlist.read_caps(GATED_SPEF), "clk")
    top = subckt(lines, "top")
    assert top[0] == ".subckt top clk en d q VDD VSS"
    assert top[1:4] == ["vclock VDD VDD_clock 0", "vflop VDD VDD_flop 0", "vlogic VDD VDD_logic 0"]
    assert "xroot clk VSS VSS VDD_clock VDD_clock clk_0 sky130_fd_sc_hd__clkbuf_2" in top
    assert "xgate clk_0 en VSS VSS VDD_clock VDD_clock gclk sky130_fd_sc_hd__dlclkp_1" in top
    assert "xheld gclk_n d en VSS VSS VDD_flop VDD_flop held_q sky130_fd_sc_hd__dfrtp_1" in top
    assert "xdata free_q VSS VSS VDD_logic VDD_logic q sky130_fd_sc_hd__inv_1" in top
    assert "cw_clk_0 clk_0 VSS 2.5e-15" in top
    assert "3 clock cells on VDD_clock, 2 flop cells on VDD_flop, 2 logic cells on VDD_logic" in "\n".join(lines)


def test_without_the_split_every_cell_stays_on_vdd():
    lines = cell_netlist.subcircuit(GATED, kit_cells(), GATED_PORTS, cell_netlist.read_caps(GATED_SPEF))
    assert not any("VDD_" in line for line in lines)
    assert not any(line.startswith("v") for line in subckt(lines, "top"))


def test_the_split_needs_a_clock_port():
    with pytest.raises(MeasureError, match="the clock clk_0 is not a port"):
        cell_netlist.subcircuit(GATED, kit_cells(), GATED_PORTS, None, "clk_0")


def test_the_command_writes_the_split_beside_an_unchanged_default(tmp_path):
    (tmp_path / "top.v").write_text(GATED)
    (tmp_path / "top.spef").write_text(GATED_SPEF)
    plain, split = tmp_path / "top.sp", tmp_path / "top_split.sp"
    args = [str(tmp_path / "top.v"), str(tmp_path / "top.spef"), " ".join(GATED_PORTS)]
    assert cell_netlist.main([*args, str(plain)]) == 0
    assert cell_netlist.main(["--split", "clk", *args, str(split)]) == 0
    expected = cell_netlist.subcircuit(GATED, kit_cells(), GATED_PORTS, cell_netlist.read_caps(GATED_SPEF))
    assert plain.read_text() == "\n".join(expected) + "\n"
    assert "vclock VDD VDD_clock 0" in split.read_text().splitlines()
    assert cell_netlist.main(["--split", *args, str(split)]) == 2
