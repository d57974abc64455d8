"""Tests of the sizing study's write deck: one cell a side on its own wordline, and what its log must hold."""

import pytest

from sram import cell, spice, study

CHOSEN = cell.Sizes(w_pg=0.50, w_pd=0.63, w_pu=0.42)
NOMINAL = [study.Case("nominal")]


def log_of(sides):
    """A write deck's log with (flipped, margin) printed for each side of the nominal case."""
    lines = []
    for number, (flipped, margin) in enumerate(sides, start=1):
        lines.append(f"nominal_side{number}_flipped = {flipped}")
        if margin is not None:
            lines.append(f"nominal_side{number} = {margin}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, second", [(0.3587, 0.3886), (0.3886, 0.3587)])
def test_each_side_keeps_its_own_margin(first, second):
    found = study.parse_write(log_of([(1, first), (1, second)]), NOMINAL)
    assert found == {"nominal": (first, second)}


@pytest.mark.parametrize("side", [0, 1])
def test_a_side_that_did_not_flip_fails(side):
    sides = [(1, 0.39), (1, 0.39)]
    sides[side] = (0, 0.39)
    with pytest.raises(spice.SpiceError, match=f"side {side + 1} of nominal"):
        study.parse_write(log_of(sides), NOMINAL)


def test_a_missing_or_garbled_margin_fails():
    with pytest.raises(spice.SpiceError, match="not measured"):
        study.parse_write(log_of([(1, 0.39), (1, None)]), NOMINAL)
    with pytest.raises(spice.SpiceError, match="side 1"):
        study.parse_write("nominal_side1_flipped = yes\nnominal_side1 = 0.39\n", NOMINAL)
    with pytest.raises(spice.SpiceError):
        study.parse_write("", NOMINAL)


def test_each_sweep_moves_only_its_own_wordline():
    deck = study.write_deck(CHOSEN, "fs", -40, 1.5, NOMINAL)
    assert "x1 low high wl1 q1 qb1 vdd 0 bitcell" in deck
    assert "x2 high low wl2 q2 qb2 vdd 0 bitcell" in deck
    sweeps = [line for line in deck.splitlines() if line.startswith("dc ")]
    assert [line.split()[1] for line in sweeps] == ["vwl1", "vwl2"]
    assert "vwl1 wl1 0 0" in deck and "vwl2 wl2 0 0" in deck


# Side 1's pass gate one kit sigma weaker lowers side 1's trip point by
# about 38 mV at fs, -40 C, 1.5 V, and side 2's by about 8 mV. With both cells
# on one wordline, side 2's flip carried side 1 over one step later, so the
# two sides read within a step of each other.
def test_one_side_cannot_carry_the_other(tmp_path):
    chosen = [case for case in study.cases(CHOSEN) if case.label in ("nominal", "xpg1_plus")]
    found = study.write_margins(tmp_path, CHOSEN, ("fs", -40, 1.5), chosen)
    nominal, weaker = found["nominal"], found["xpg1_plus"]
    assert nominal[0] == pytest.approx(nominal[1], abs=1e-3)
    assert weaker[1] - weaker[0] > 0.02
    assert nominal[0] - weaker[0] > 0.02
