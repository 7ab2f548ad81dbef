"""Sequencer wire table and kit cell check tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import check_kit_cells  # noqa: E402
import flow_wires  # noqa: E402
import yosys_to_spice  # noqa: E402

# Routed block with a two-buffer clock tree: CLK (2 fF) feeds buffer 7, whose
# net ck1 (3 fF) feeds buffer 8, whose net ck2 (4 fF) reaches three flip-flops.
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*C_UNIT 1 PF

*NAME_MAP
*1 CLK
*2 A[0]
*3 ck1
*4 ck2
*5 count\\[1\\]

*PORTS
CLK I
A[0] O

*D_NET *1 0.002
*CONN
*P CLK I
*I *7:A I *D sky130_fd_sc_hd__clkbuf_8
*CAP
*END

*D_NET *2 0.0011
*CONN
*P A[0] O
*I *9:Q O *D sky130_fd_sc_hd__dfrtp_1
*CAP
*END

*D_NET *3 0.003
*CONN
*I *7:X O *D sky130_fd_sc_hd__clkbuf_8
*I *8:A I *D sky130_fd_sc_hd__clkbuf_4
*CAP
*END

*D_NET *4 0.004
*CONN
*I *8:X O *D sky130_fd_sc_hd__clkbuf_4
*I *9:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I *10:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I *11:CLK I *D sky130_fd_sc_hd__dfrtp_1
*CAP
*END

*D_NET *5 0.0005
*CONN
*I *10:Q O *D sky130_fd_sc_hd__dfrtp_1
*I *11:D I *D sky130_fd_sc_hd__dfrtp_1
*CAP
*END
"""


def test_clock_tree_folds_into_its_root(tmp_path):
    path = tmp_path / "routed.spef"
    path.write_text(SPEF)
    nets = flow_wires.read_spef(path)
    print(f"nets: {nets}")
    assert set(nets) == {"CLK", "A0", "count_1"}
    assert nets["CLK"] == pytest.approx((9.0, 3))
    assert nets["A0"] == pytest.approx((1.1, 1))
    assert nets["count_1"] == pytest.approx((0.5, 1))


def test_pin_capacitance_is_refused(tmp_path):
    path = tmp_path / "routed.spef"
    path.write_text(SPEF.replace("PIN_CAP NONE", "PIN_CAP C"))
    with pytest.raises(ValueError):
        flow_wires.read_spef(path)


def test_wire_estimate_rules():
    table = ({"CLK": (9.0, 3), "A0": (1.1, 1)}, {1: 1.0, 2: 2.0, 4: 6.0})
    print("estimates by name, by count and beyond the table")
    assert yosys_to_spice.wire_estimate("A0", 1, table) == pytest.approx(1.1)
    assert yosys_to_spice.wire_estimate("CLK", 6, table) == pytest.approx(18.0)
    assert yosys_to_spice.wire_estimate("other", 2, table) == pytest.approx(2.0)
    assert yosys_to_spice.wire_estimate("other", 3, table) == pytest.approx(3.0)
    assert yosys_to_spice.wire_estimate("other", 8, table) == pytest.approx(12.0)


def test_garbled_wire_table_fails(tmp_path):
    path = tmp_path / "wires.txt"
    path.write_text("net CLK 2.0\n")
    with pytest.raises(yosys_to_spice.MappingError):
        yosys_to_spice.read_wire_table(path)


def test_changed_device_width_is_caught(tmp_path):
    kit = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n" \
          "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n" \
          "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n"
    good = ".subckt lubsr6_hd_inv_1 A VGND VNB VPB VPWR Y\n" \
           "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15\n" \
           "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\n" \
           "C0 A VGND 0.1f\n.ends lubsr6_hd_inv_1\n"
    (tmp_path / "kit.spice").write_text(kit)
    reference = check_kit_cells.subckts(tmp_path / "kit.spice")["sky130_fd_sc_hd__inv_1"]
    for text, same in ((good, True), (good.replace("w=0.65", "w=0.42"), False)):
        (tmp_path / "cell.spice").write_text(text)
        cell = check_kit_cells.subckts(tmp_path / "cell.spice")["lubsr6_hd_inv_1"]
        print(f"extracted devices {dict(cell['devices'])}")
        assert (cell["devices"] == reference["devices"]) is same
