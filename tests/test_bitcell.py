"""cells/bitcell.spice holds the point that the sizing study chose."""

from pathlib import Path

from sram import cell, study

ROOT = Path(__file__).resolve().parents[1]


def devices(text):
    cards = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    return {card[0]: card[1:] for card in cards}


def test_bitcell_is_the_chosen_point():
    rows = study.read_csv(ROOT / "doc" / "study" / "sizing_study.csv")
    chosen = study.chosen_point(rows)
    sizes = cell.Sizes(w_pg=chosen["w_pg"], w_pd=chosen["w_pd"], w_pu=chosen["w_pu"])
    assert devices((ROOT / "cells" / "bitcell.spice").read_text()) == devices(cell.subckt(sizes))


def test_footprint_does_not_depend_on_the_pass_gate():
    areas = {cell.Sizes(w_pg=w, w_pd=0.84, w_pu=0.42).area_um2() for w in (0.42, 0.6, 0.84)}
    assert len(areas) == 1
    assert cell.Sizes(w_pg=0.42, w_pd=1.26, w_pu=0.42).area_um2() > areas.pop()
