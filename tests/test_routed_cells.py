import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("routed_cells", ROOT / "flow" / "routed_cells.py")
routed_cells = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(routed_cells)
# A routed netlist's SPEF cut to three nets, as OpenROAD writes it: a name map, then each net's
# total capacitance in pF on its *D_NET line.
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "lfsr_counter"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 CLKL
*2 STATE[0]
*3 _02_

*D_NET *1 0.00607313
*CONN
*P *1 I
*END

*D_NET *2 0.0034
*CONN
*P *2 O
*END

*D_NET *3 0.012
*CONN
*END
"""
KIT_SPICE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
             / "sg13g2_stdcell.spice")


@pytest.fixture(scope="module")
def order():
    return routed_cells.kit_order(KIT_SPICE.read_text())


def test_cells_take_the_kit_spice_pin_order(order):
    lines = routed_cells.cells((CASES / "flow_routed_small.v").read_text(), order)
    assert lines == [
        "XSTATE_0___DFF_NN0_ STATE0 _02_ STATE13 net1 VDDL VSS sg13g2_dfrbpq_1",
        "Xfanout1 net1 RSTN VDDL VSS sg13g2_buf_2",
        "X_27_ _02_ CLKL VDDL VDDL VSS sg13g2_nor2b_1",
    ]


def test_wires_lump_each_net_in_picofarads():
    lines = routed_cells.wires(SPEF)
    assert lines == ["Cwire0 CLKL VSS 0.00607313p", "Cwire1 STATE0 VSS 0.0034p", "Cwire2 _02_ VSS 0.012p"]


def test_unknown_cell_fails(order):
    text = (CASES / "flow_routed_small.v").read_text().replace("sg13g2_buf_2", "sg13g2_buf_99")
    with pytest.raises(routed_cells.NetlistError, match="sg13g2_buf_99"):
        routed_cells.cells(text, order)


@pytest.mark.parametrize("old, new", [(".B_N(1'b1),", ""), (".D(STATE[13]),", ".D(),")])
def test_open_pin_fails(order, old, new):
    text = (CASES / "flow_routed_small.v").read_text().replace(old, new)
    with pytest.raises(routed_cells.NetlistError):
        routed_cells.cells(text, order)


def test_empty_netlist_fails(order):
    with pytest.raises(routed_cells.NetlistError):
        routed_cells.cells("module lfsr_counter (); endmodule\n", order)


@pytest.mark.parametrize("old, new", [("*C_UNIT 1 PF", "*C_UNIT 1 FF"), ("*D_NET *2 0.0034", "*D_NET *2 small"),
                                      ("*D_NET", "*NET")])
def test_garbled_spef_fails(old, new):
    text = SPEF.replace(old, new)
    with pytest.raises(routed_cells.NetlistError):
        routed_cells.wires(text)


def test_built_netlist_has_the_counter_ports():
    netlist = ROOT / "build" / "rtl" / "lfsr_counter_cells.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make rtl"
    header = [line for line in netlist.read_text().splitlines() if line.startswith(".SUBCKT")]
    assert header == [".SUBCKT lfsr_counter " + " ".join(routed_cells.PORTS)]
