import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import spice_netlist  # noqa: E402

COSIM = """\
* cosimulated
.subckt burst_controller clk code1 code0
+ q1 q0 vdd vss
actl [clk] [dclk] bridge
.ends burst_controller
"""

KIT = """\
.subckt cell_inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt cell_ff Q CLK D VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=0.5u
+ l=0.13u
.ends
.subckt cell_fill VDD VSS
.ends
"""

LEF = """\
MACRO cell_inv
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN A
    DIRECTION INPUT ;
  END A
END cell_inv
MACRO cell_ff
  PIN Q
    DIRECTION OUTPUT ;
  END Q
END cell_ff
"""

LAYOUT = """\
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 7 ;
    - code_q\\[1\\]$_DFF_PP0_ cell_ff + PLACED ( 0 0 ) N ;
    - _2_ cell_inv + PLACED ( 1000 0 ) N ;
    - _3_ cell_ff + PLACED ( 2000 0 ) N ;
    - clkload0 cell_inv + PLACED ( 3000 0 ) N ;
    - FILLER_0 cell_fill + PLACED ( 4000 0 ) N ;
    - FILLER_1 cell_fill + PLACED ( 5000 0 ) N ;
    - FILLER_2 cell_fill + PLACED ( 6000 0 ) N ;
END COMPONENTS
"""

ROUTED = """\
module burst_controller (clk,
    code,
    q);
 input clk;
 input [1:0] code;
 output [1:0] q;

 wire \\code_q[1] ;
 wire _1_;

 cell_ff \\code_q[1]$_DFF_PP0_  (.CLK(clk),
    .D(code[1]),
    .Q(\\code_q[1] ));
 cell_inv _2_ (.A(\\code_q[1] ),
    .Y(q[1]));
 cell_ff _3_ (.CLK(clk),
    .D(code[0]),
    .Q(q[0]));
 cell_inv clkload0 (.A(clk));
endmodule
"""


def convert(routed=ROUTED, layout=LAYOUT):
    ports = spice_netlist.subcircuits(COSIM)["burst_controller"][0]
    return spice_netlist.convert(routed, ports, spice_netlist.subcircuits(KIT), spice_netlist.outputs(LEF),
                                 spice_netlist.placed(layout))


def test_cells_in_kit_port_order_on_the_cosimulated_ports():
    text, count, empty = convert()
    lines = text.splitlines()
    assert ".subckt burst_controller clk code1 code0 q1 q0 vdd vss" in lines
    assert "xcode_q_1___DFF_PP0_ n_code_q_1_ clk code1 vdd vss cell_ff" in lines
    assert "x_2_ q1 n_code_q_1_ vdd vss cell_inv" in lines
    assert "x_3_ q0 clk code0 vdd vss cell_ff" in lines
    assert (count, empty) == (4, 3)


def test_open_output_gets_a_node_of_its_own():
    lines = convert()[0].splitlines()
    assert "xclkload0 xclkload0_y_open clk vdd vss cell_inv" in lines


def test_kit_definitions_follow_and_physical_cells_are_left_out():
    lines = convert()[0].splitlines()
    assert ".subckt cell_ff Q CLK D VDD VSS" in lines
    assert "XN0 Q D VSS VSS sg13_lv_nmos w=0.5u l=0.13u" in lines
    assert not any("cell_fill" in line for line in lines)


@pytest.mark.parametrize("change, message", [
    (("cell_inv _2_", "cell_nand _2_"), "not in the kit"),
    (("(.CLK(clk),\n    .D(code[0]),", "(.CLK(clk),"), "not connected"),
    (("endmodule", " assign q[0] = clk;\nendmodule"), "assignment"),
    ((".D(code[0])", ".D(1'b0)"), "constant"),
    (("output [1:0] q;", "output [2:0] q;"), "differ"),
])
def test_faults_in_the_routed_netlist_are_refused(change, message):
    with pytest.raises(spice_netlist.NetlistError, match=message):
        convert(ROUTED.replace(*change))


def test_cell_with_devices_only_in_the_layout_is_refused():
    layout = LAYOUT.replace("FILLER_2 cell_fill", "FILLER_2 cell_inv")
    with pytest.raises(spice_netlist.NetlistError, match="missing from the netlist"):
        convert(layout=layout)


def test_layout_without_components_is_refused():
    with pytest.raises(spice_netlist.NetlistError, match="COMPONENTS"):
        convert(layout="DIEAREA ( 0 0 ) ( 1 1 ) ;\n")


def test_command_writes_the_subcircuit(tmp_path):
    files = {"routed.v": ROUTED, "routed.def": LAYOUT, "cosim.spice": COSIM, "kit.spice": KIT, "kit.lef": LEF}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    out = tmp_path / "out" / "controller.spice"
    spice_netlist.main(["spice_netlist.py", *(str(tmp_path / name) for name in files), str(out)])
    assert out.read_text().startswith("* burst_controller: the routed netlist")
