"""Tests of the symmetry figures that the column_caps bench reads from an extracted netlist."""

import pytest

from sram import column_caps

NETLIST = """* column, extracted by Magic
.subckt column wl0 pch_b we sae din dout vdd vdd_array vss
X0 bl wl0 q0 vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 blb wl0 qb0 vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X2 xsa_sl xsa_slb xsa_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29
+ w=2 l=0.5
X3 xsa_tail xsa_sl xsa_slb vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
C0 bl vss 12.0f
C1 blb vss 12.1f
C2 xsa_sl xsa_slb 0.7f
C3 xsa_sl vss 2.8f
C4 xsa_slb vss 2.85f
.ends
"""


def test_wire_and_junctions_per_net():
    nets = column_caps.nets_of(NETLIST, "column")
    assert nets["bl"].wire_f == pytest.approx(12.0e-15)
    assert nets["xsa_sl"].wire_f == pytest.approx(3.5e-15)  # coupling counts on both nets
    assert nets["xsa_slb"].wire_f == pytest.approx(3.55e-15)
    assert nets["xsa_sl"].area_um2 == pytest.approx(0.58)
    assert nets["xsa_slb"].perimeter_um == pytest.approx(4.58)
    assert nets["xsa_tail"].area_um2 == pytest.approx(0.58)


def test_symmetry_figures():
    figures = column_caps.symmetry(column_caps.nets_of(NETLIST, "column"))
    assert figures["sl_wire_diff_pct"] == pytest.approx(100 * 0.05 / 3.525)
    assert figures["sl_junction_area_diff_pct"] == 0
    assert figures["bl_wire_diff_pct"] == pytest.approx(100 * 0.1 / 12.05)


def test_drain_shared_on_one_side_shows_in_junctions():
    lopsided = NETLIST.replace("X3 xsa_tail xsa_sl xsa_slb vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58",
                               "X3 xsa_tail xsa_sl xsa_slb vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29")
    figures = column_caps.symmetry(column_caps.nets_of(lopsided, "column"))
    assert figures["sl_junction_area_diff_pct"] == pytest.approx(100 * 0.29 / 0.435)
    assert figures["sl_wire_diff_pct"] < 2


def test_device_without_junction_geometry_fails():
    bare = NETLIST.replace("ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15\nX1", "w=0.5 l=0.15\nX1")
    with pytest.raises(column_caps.NetlistError, match="has no ad"):
        column_caps.nets_of(bare, "column")


def test_missing_subcircuit_or_net_fails():
    with pytest.raises(column_caps.NetlistError, match="no subcircuit column"):
        column_caps.nets_of(NETLIST.replace(".subckt column", ".subckt other"), "column")
    without_latch = "\n".join(line for line in NETLIST.splitlines() if "xsa_" not in line and not line.startswith("+"))
    with pytest.raises(column_caps.NetlistError, match="xsa_sl"):
        column_caps.symmetry(column_caps.nets_of(without_latch, "column"))


def test_values_with_scale_suffixes():
    assert column_caps._value("3.1f") == pytest.approx(3.1e-15)
    assert column_caps._value("2u") == pytest.approx(2e-6)
    assert column_caps._value("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(column_caps.NetlistError):
        column_caps._value("lots")
