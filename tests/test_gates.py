# =============================================================================
# test_gates.py     Gate netlist written as a SPICE subcircuit
# =============================================================================

import pytest

from muscat import gates
from muscat.gates import GateError

KIT = """\
* two cells in the kit's own port order
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u
.ends
"""

RTL = """\
module pair (
    input  logic clk,
    input  logic a,
    input  logic b,
    output logic q
);
endmodule
"""

NETLIST = """\
module pair (a, b, clk, q);
 input a;
 input b;
 input clk;
 output q;

 wire \\mid[0] ;

 sky130_fd_sc_hd__nand2_1 _1_ (.Y(\\mid[0] ),
    .B(b),
    .A(a));
 sky130_fd_sc_hd__dfrtn_1 \\q$_DFF_  (.Q(q),
    .RESET_B(a),
    .D(\\mid[0] ),
    .CLK_N(clk));
endmodule
"""

DEF = """\
COMPONENTS 4 ;
    - _1_ sky130_fd_sc_hd__nand2_1 + PLACED ( 0 0 ) N ;
    - q$_DFF_ sky130_fd_sc_hd__dfrtn_1 + PLACED ( 0 0 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 0 0 ) N ;
    - DECAP_1 sky130_fd_sc_hd__decap_3 + PLACED ( 0 0 ) N ;
END COMPONENTS
"""


def body(text):
    return [line for line in text.splitlines() if line.startswith(("X", ".subckt", ".ends", ".include"))]


def test_two_cells_known_answer():
    text = gates.write_subcircuit(NETLIST, RTL, KIT, "/kit/cells.spice", module="pair")
    assert body(text) == [
        ".include /kit/cells.spice",
        ".subckt pair clk a b q VDD VSS",
        "X_1_ a b VSS VSS VDD VDD mid_0_ sky130_fd_sc_hd__nand2_1",
        "Xq__DFF_ clk mid_0_ a VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtn_1",
        ".ends pair",
    ]


def test_port_order_follows_the_kit():
    swapped = KIT.replace("nand2_1 A B VGND", "nand2_1 B A VGND")
    text = gates.write_subcircuit(NETLIST, RTL, swapped, "/kit/cells.spice", module="pair")
    assert "X_1_ b a VSS VSS VDD VDD mid_0_ sky130_fd_sc_hd__nand2_1" in text
    assert "X_1_ a b " not in text


def test_physical_cells_from_the_def():
    text = gates.write_subcircuit(NETLIST, RTL, KIT, "/kit/cells.spice", DEF, module="pair")
    assert "XDECAP_1 VSS VSS VDD VDD sky130_fd_sc_hd__decap_3" in body(text)
    assert "* left out, no devices: 1 x sky130_fd_sc_hd__tapvpwrvgnd_1" in text
    assert not any("tapvpwrvgnd" in line for line in body(text))


def test_unknown_cell_fails():
    with pytest.raises(GateError, match="unknown cell"):
        gates.write_subcircuit(NETLIST.replace("nand2_1", "nand9_1"), RTL, KIT, "/kit/cells.spice", module="pair")


def test_unknown_pin_fails():
    with pytest.raises(GateError, match="unknown pins"):
        gates.write_subcircuit(NETLIST.replace(".B(b)", ".C(b)"), RTL, KIT, "/kit/cells.spice", module="pair")


def test_open_input_fails():
    with pytest.raises(GateError, match="input B"):
        gates.write_subcircuit(NETLIST.replace(".B(b)", ".B()"), RTL, KIT, "/kit/cells.spice", module="pair")


def test_ports_unlike_the_rtl_fail():
    with pytest.raises(GateError, match="ports differ"):
        gates.write_subcircuit(NETLIST, RTL.replace("output logic q", "output logic z"), KIT, "/kit/cells.spice", module="pair")


def test_garbled_netlist_fails():
    with pytest.raises(GateError):
        gates.write_subcircuit(NETLIST.replace(".A(a))", ".A(a"), RTL, KIT, "/kit/cells.spice", module="pair")
    with pytest.raises(GateError, match="constant"):
        gates.write_subcircuit(NETLIST.replace(".B(b)", ".B(1'b0)"), RTL, KIT, "/kit/cells.spice", module="pair")
