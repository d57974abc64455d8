"""Tests of the weak read cell: its direction in threshold space and the devices it lands on."""

import math

import pytest

from sram import weak_cell
from sram.cell import DEVICES

# word 3's cell as an extraction writes it, terminals in either order, among devices of other words
COLUMN = """* column, extracted by Magic
.subckt column wl0 wl1 wl2 wl3 pch_b we sae din dout vdd vdd_array vss
X0 q3 wl3 bl vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 blb wl3 qb3 vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X2 vss qb3 q3 vss sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.84 as=0.18 ps=1.84 w=0.63 l=0.15
X3 qb3 q3 vss vss sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.84 as=0.18 ps=1.84 w=0.63 l=0.15
X4 vdd_array qb3 q3 vdd_array sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X5 qb3 q3 vdd_array vdd_array sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X6 q13 wl13 bl vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X7 bl xwd_we_gate xwd_pull_bl vss sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
Cw1 bl q3 5.4e-17
.ends
"""


def test_devices_are_found_by_their_terminals():
    assert weak_cell.column_devices(COLUMN, 3) == {"xpg1": "x0", "xpg2": "x1", "xpd1": "x2", "xpd2": "x3",
                                                   "xpu1": "x4", "xpu2": "x5"}


def test_word_13_is_not_taken_for_word_3():
    with pytest.raises(weak_cell.WeakCellError, match="word 13"):
        weak_cell.column_devices(COLUMN, 13)


def test_missing_or_doubled_device_fails():
    with pytest.raises(weak_cell.WeakCellError, match="xpu2"):
        weak_cell.column_devices(COLUMN.replace("X5 qb3 q3 vdd_array", "X5 qb3 q4 vdd_array"), 3)
    doubled = COLUMN.replace("Cw1", "X8 bl wl3 q3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\nCw1")
    with pytest.raises(weak_cell.WeakCellError, match="two devices"):
        weak_cell.column_devices(doubled, 3)
    with pytest.raises(weak_cell.WeakCellError, match="no subcircuit"):
        weak_cell.column_devices(COLUMN.replace(".subckt column", ".subckt other"), 3)


def test_schematic_devices_are_the_cell_instance_paths():
    assert weak_cell.schematic_devices(3)["xpg1"] == "xbit3.xpg1"


def currents(slopes, nominal=80e-6):
    """Nominal current, then the plus and minus runs of each device for the given slope per sigma."""
    found = [nominal]
    for slope in slopes:
        found += [nominal + slope * weak_cell.STEP_SIGMA, nominal - slope * weak_cell.STEP_SIGMA]
    return found


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_direction_is_against_the_gradient_and_4_5_sigma_long(first, second):
    sigma = {instance: 0.01 * (index + 1) for index, (instance, *_) in enumerate(DEVICES)}
    slopes = [-first * 1e-6, 0, -second * 1e-6, 0, 0, 0]
    volts, in_sigma = weak_cell.direction(currents(slopes), sigma)
    assert math.hypot(*in_sigma.values()) == pytest.approx(weak_cell.WEAK_SIGMA)
    # a current that falls with a threshold is weakened by raising that threshold
    assert in_sigma["xpg1"] == pytest.approx(4.5 * first / 5.0)
    assert in_sigma["xpd1"] == pytest.approx(4.5 * second / 5.0)
    assert in_sigma["xpg2"] == 0
    assert volts["xpd1"] == pytest.approx(in_sigma["xpd1"] * sigma["xpd1"])


def test_flat_or_short_or_dead_currents_fail():
    sigma = {instance: 0.01 for instance, *_ in DEVICES}
    with pytest.raises(weak_cell.WeakCellError, match="does not move"):
        weak_cell.direction(currents([0] * 6), sigma)
    with pytest.raises(weak_cell.WeakCellError, match="not 13"):
        weak_cell.direction(currents([1e-6] * 6)[:-1], sigma)
    with pytest.raises(weak_cell.WeakCellError, match="not positive"):
        weak_cell.direction(currents([1e-6] * 6, nominal=-1e-9), sigma)


def test_control_lines_alter_each_device_of_the_last_column():
    devices = weak_cell.column_devices(COLUMN, 3)
    volts = {instance: 0.001 * (index + 1) for index, (instance, *_) in enumerate(DEVICES)}
    text = weak_cell.control_text(volts, dict.fromkeys(volts, 1.0), 0.64, devices)
    alters = [line for line in text.splitlines() if line.startswith("alter")]
    assert len(alters) == 6
    assert alters[0] == ("alter @m.xmem.xcol15.x0.msky130_fd_pr__nfet_01v8[delvto] = "
                         "@m.xmem.xcol15.x0.msky130_fd_pr__nfet_01v8[delvto] + 0.001")
    assert "msky130_fd_pr__pfet_01v8" in alters[4]
    assert text.splitlines()[0] == weak_cell.HEADER.strip()
