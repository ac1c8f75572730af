# =============================================================================
# test_logic.py  Tests of the decoder netlists and logic bench
# =============================================================================
import pytest

from benches import gates, logic

KIT = """\
* two cells in the kit's form
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
"""

MODELS = """\
module sg13g2_inv_1 (Y, A);
	output Y;
	input A;
	not (Y, A);
	specify
		(A => Y) = (0.0,0.0);
	endspecify
endmodule
module sg13g2_nand2_1 (Y, A, B);
	output Y;
	input A, B;
	nand (Y, A, B);
	specify
		ifnone (posedge A => (Y : A)) = (0.0,0.0);
	endspecify
endmodule
"""

# y = a0 & a1 through a NAND and an inverter, ports declared as sel[1:0], y
NETLIST = {"modules": {"gain_control": {
    "ports": {"sel": {"direction": "input", "bits": [2, 3]},
              "y": {"direction": "output", "bits": [4]}},
    "cells": {"$abc$7": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
              "$abc$8": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [4]}}},
}}}


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(KIT)
    return gates.read_kit(path)


def spice(kit):
    return gates.to_spice(NETLIST, kit, "test")


# ---- testbench result line ----
def test_failures_read_from_the_one_result_line():
    assert logic.read_failures("FAIL gain=9: lb state 8\nfailures = 12\n$finish called\n") == 12
    assert logic.read_failures("failures = 0\n") == 0


@pytest.mark.parametrize("output", ["", "$finish called at 6400\n", "failures = 0\nfailures = 0\n",
                                    "failures = x\n", "failures = -1\n", "failures: 0\n"])
def test_missing_or_garbled_result_fails(output):
    with pytest.raises(logic.LogicError):
        logic.read_failures(output)


# ---- kit views ----
def test_kit_pin_order_and_mos_count(kit):
    assert kit["sg13g2_inv_1"] == {"pins": ["Y", "A", "VDD", "VSS"], "mos": 2}
    assert kit["sg13g2_nand2_1"] == {"pins": ["Y", "A", "B", "VDD", "VSS"], "mos": 4}


def test_specify_blocks_dropped_and_outputs_found():
    models = logic.functional_models(MODELS)
    assert "specify" not in models and "nand (Y, A, B);" in models
    assert logic.output_pins(models) == {"sg13g2_inv_1": {"Y"}, "sg13g2_nand2_1": {"Y"}}
    with pytest.raises(logic.LogicError):
        logic.functional_models("module m (Y); output Y; endmodule\n")


# ---- SPICE from the Yosys netlist ----
def test_spice_pins_follow_the_ports_and_the_kit(kit):
    text, cells, mos = spice(kit)
    lines = text.splitlines()
    assert lines[lines.index(".subckt gain_control") + 1] == "+ sel0 sel1 y vcc vss"
    assert "x1 n5 sel0 sel1 vcc vss sg13g2_nand2_1" in lines
    assert "x2 y n5 vcc vss sg13g2_inv_1" in lines
    assert (cells, mos) == (2, 6)


def test_unknown_cell_fails(kit):
    del kit["sg13g2_inv_1"]
    with pytest.raises(gates.GatesError, match="sg13g2_inv_1"):
        spice(kit)


def test_constant_or_shared_port_fails(kit):
    ports = NETLIST["modules"]["gain_control"]["ports"]
    for bits in (["0"], [3]):
        saved = ports["y"]["bits"]
        ports["y"]["bits"] = bits
        try:
            with pytest.raises(gates.GatesError):
                spice(kit)
        finally:
            ports["y"]["bits"] = saved


# ---- Verilog from the SPICE netlist ----
def test_verilog_rebuilds_buses_and_connections(kit):
    text = logic.verilog_from_spice(spice(kit)[0], kit, logic.output_pins(MODELS))
    assert "module gain_control (sel, y);" in text
    assert "  input [1:0] sel;" in text and "  output y;" in text
    assert "  assign sel0 = sel[0];" in text and "  assign sel1 = sel[1];" in text
    assert "  sg13g2_nand2_1 x1 (.Y(n5), .A(sel0), .B(sel1));" in text
    assert "  sg13g2_inv_1 x2 (.Y(y), .A(n5));" in text


@pytest.mark.parametrize("change", [
    ("x2 y n5 vcc vss sg13g2_inv_1", "x2 y n5 vss vcc sg13g2_inv_1"),     # supplies swapped
    ("x2 y n5 vcc vss sg13g2_inv_1", "x2 n5 y vcc vss sg13g2_inv_1"),     # n5 driven twice
    ("x2 y n5 vcc vss sg13g2_inv_1", "x2 y n5 vcc vss sg13g2_inv_9"),     # no such cell
    ("x2 y n5 vcc vss sg13g2_inv_1", "x2 y vcc vcc vss sg13g2_inv_1"),    # input on a supply
    (".subckt gain_control", ".subckt gain_ctrl"),
    (".ends gain_control", ""),
])
def test_broken_netlist_fails(kit, change):
    text = spice(kit)[0].replace(*change)
    with pytest.raises(logic.LogicError):
        logic.verilog_from_spice(text, kit, logic.output_pins(MODELS))
