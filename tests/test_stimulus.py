"""Tests of the generated bench includes and the net names of the column and macro netlists."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from sram import stimulus

ROOT = Path(__file__).resolve().parent.parent
MACRO_DECKS = ("read_access", "pattern", "power", "standby", "macro_rw")


def test_committed_includes_are_up_to_date():
    texts = stimulus.generated_texts()
    assert sorted(path.name for path in stimulus.GENERATED_FOLDER.iterdir()) == sorted(texts)
    for name, text in texts.items():
        assert (stimulus.GENERATED_FOLDER / name).read_text() == text, name


# names

def test_schematic_names():
    nodes = stimulus.storage_nodes("schematic")
    assert len(nodes) == len(set(nodes)) == stimulus.BITS * (2 * stimulus.WORDS + 2) + 2
    assert {"xmem.xcol0.q0", "xmem.xcol15.qb15", "xmem.xcol3.xsa.hold", "xmem.xcol3.xsa.holdb",
            "xmem.xrep.xsa.hold", "xmem.xrep.xsa.holdb"} <= set(nodes)
    assert stimulus.probe_nodes("schematic") == {
        "last_bl_node": "xmem.xcol15.bl", "last_blb_node": "xmem.xcol15.blb", "last_sl_node": "xmem.xcol15.xsa.sl",
        "last_slb_node": "xmem.xcol15.xsa.slb", "last_sen_node": "xmem.xcol15.xsa.sen",
        "last_we_node": "xmem.xcol15.xwd.we_gate", "replica_wl_node": "xmem.xrep.rwl"}


def test_extracted_names_flatten_only_the_nets_inside_blocks():
    nodes = stimulus.storage_nodes("extracted")
    assert len(nodes) == len(set(nodes)) == stimulus.BITS * (2 * stimulus.WORDS + 2) + 2
    assert {"xmem.xcol0.q0", "xmem.xcol15.qb15", "xmem.xcol3.xsa_hold", "xmem.xcol3.xsa_holdb",
            "xmem.xrep.xsa_hold", "xmem.xrep.xsa_holdb"} <= set(nodes)
    assert not [node for node in nodes if node.count(".") != 2]
    assert stimulus.probe_nodes("extracted") == {
        "last_bl_node": "xmem.xcol15.bl", "last_blb_node": "xmem.xcol15.blb", "last_sl_node": "xmem.xcol15.xsa_sl",
        "last_slb_node": "xmem.xcol15.xsa_slb", "last_sen_node": "xmem.xcol15.xsa_sen",
        "last_we_node": "xmem.xcol15.xwd_we_gate", "replica_wl_node": "xmem.xrep.rwl"}


def test_flat_names_put_every_inner_net_one_level_below_the_macro():
    nodes = stimulus.storage_nodes("flat")
    assert len(nodes) == len(set(nodes)) == stimulus.BITS * (2 * stimulus.WORDS + 2) + 2
    assert {"xmem.xcol0_q3", "xmem.xcol15_qb15", "xmem.xcol0_xsa_hold", "xmem.xcol3_xsa_holdb",
            "xmem.xrep_xsa_hold", "xmem.xrep_xsa_holdb"} <= set(nodes)
    assert not [node for node in nodes if node.count(".") != 1]
    assert stimulus.probe_nodes("flat") == {
        "last_bl_node": "xmem.xcol15_bl", "last_blb_node": "xmem.xcol15_blb", "last_sl_node": "xmem.xcol15_xsa_sl",
        "last_slb_node": "xmem.xcol15_xsa_slb", "last_sen_node": "xmem.xcol15_xsa_sen",
        "last_we_node": "xmem.xcol15_xwd_we_gate", "replica_wl_node": "xmem.xrep_rwl"}


def test_levels_follow_the_image_under_every_naming():
    bench = stimulus.BENCHES["read_access"]
    for netlist, cell, hold in (("schematic", "xmem.xcol{}.{}", "xsa.hold"), ("extracted", "xmem.xcol{}.{}", "xsa_hold"),
                                ("flat", "xmem.xcol{}_{}", "xsa_hold")):
        levels = stimulus.initial_levels(bench, netlist)
        # word 10 holds 0x5555 and the others 0xAAAA; dout starts at 0xAAAA
        assert levels[cell.format(0, "q10")] == 1 and levels[cell.format(0, "qb10")] == 0
        assert levels[cell.format(0, "q5")] == 0 and levels[cell.format(1, "q5")] == 1
        assert levels[cell.format(0, hold)] == 0 and levels[cell.format(1, hold)] == 1
        assert set(levels) == set(stimulus.storage_nodes(netlist))


def test_unknown_netlist_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        stimulus.storage_nodes("nokit")


# generated text

def test_snapshot_starts_1_ps_before_each_window():
    for name, starts in (("read_access", "49.999n 89.999n"), ("pattern", "9.999n 649.999n"),
                         ("power", "49.999n 209.999n"), ("standby", "29.999n"), ("macro_rw", "49.999n 89.999n")):
        assert f"set snapshot_times = ( {starts} )\n" in stimulus.ic_text(stimulus.BENCHES[name])


def test_self_timed_changes_only_while_the_clock_is_low():
    for bench in stimulus.BENCHES.values():
        start, changes = stimulus._bus_levels(bench, "self_timed")
        assert start == bench.cycles[0].self_timed
        for at, _ in changes:
            into_cycle = (at - stimulus.FIRST_EDGE_NS) % stimulus.PERIOD_NS
            assert stimulus.HALF_NS < into_cycle < stimulus.PERIOD_NS - stimulus.EDGE_NS


def test_benches_run_both_modes():
    for name in ("read_access", "pattern", "power"):
        bench = stimulus.BENCHES[name]
        reads = [cycle.self_timed for cycle in bench.cycles if cycle.op == "read"]
        writes = [cycle.self_timed for cycle in bench.cycles if cycle.op == "write"]
        assert set(reads) == {0, 1}, name
        assert set(writes) == {0, 1}, name
        assert bench.cycles[bench.self_timed_window].self_timed == 1
        assert not [cycle for cycle in bench.cycles[bench.self_timed_window:] if not cycle.self_timed] or name == "pattern"


def test_pattern_reads_every_word_in_each_mode_after_each_background():
    bench = stimulus.BENCHES["pattern"]
    assert len(bench.cycles) == 96
    for first in (0, 48):
        writes = bench.cycles[first:first + 16]
        assert [cycle.op for cycle in writes] == ["write"] * 16
        for block in (bench.cycles[first + 16:first + 32], bench.cycles[first + 32:first + 48]):
            assert [cycle.address for cycle in block] == list(range(16))
            assert {cycle.op for cycle in block} == {"read"}
        assert bench.cycles[first + 16].self_timed != bench.cycles[first + 32].self_timed


def test_macro_rw_writes_in_chain_mode_and_reads_both_words_in_each_mode():
    bench = stimulus.BENCHES["macro_rw"]
    assert [(cycle.op, cycle.address, cycle.self_timed) for cycle in bench.cycles] == [
        ("write", 5, 0), ("write", 10, 0), ("read", 5, 0), ("read", 10, 0), ("read", 5, 1), ("read", 10, 1)]
    assert (bench.cycles[0].data, bench.cycles[1].data) == (0x5555, 0xAAAA)
    # each word is written over its inverse, and every read turns every dout
    assert (bench.image[5], bench.image[10]) == (0xAAAA, 0x5555)
    assert [word ^ held for _, word, held in stimulus.reads(bench)] == [stimulus.MASK] * 4
    assert (bench.window, bench.self_timed_window) == (2, 4)
    assert stimulus.stop_time(bench) == 130.0


def test_each_bench_has_its_own_naming_unless_one_is_given():
    texts = stimulus.generated_texts()
    assert "v(xmem.xcol15_xsa_hold)=" in texts["macro_rw_ic.spice"]
    assert "xmem.xcol7_xsa_holdb" in texts["macro_rw_nodes.spice"]
    assert "set last_sl_node = xmem.xcol15_xsa_sl\n" in texts["macro_rw_nodes.spice"]
    assert "v(xmem.xcol15.xsa_hold)=" in texts["pattern_ic.spice"]
    assert "xmem.xcol7.xsa_holdb" in texts["macro_nodes.spice"]
    schematic = stimulus.generated_texts("schematic")
    assert sorted(schematic) == sorted(texts)
    assert "v(xmem.xcol15.xsa.hold)=" in schematic["macro_rw_ic.spice"]
    assert "xmem.xcol7.xsa.holdb" in schematic["macro_rw_nodes.spice"]
    assert "xmem.xcol7.xsa.holdb" in schematic["macro_nodes.spice"]


def test_generator_writes_extracted_names(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sram.stimulus", "--netlist", "extracted", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(stimulus.generated_texts())
    nodes = (tmp_path / "macro_nodes.spice").read_text()
    assert "set last_sl_node = xmem.xcol15.xsa_sl\n" in nodes and "xmem.xcol7.xsa_holdb" in nodes
    image = (tmp_path / "pattern_ic.spice").read_text()
    assert "v(xmem.xcol15.xsa_hold)=" in image and "v(xmem.xrep.xsa_hold)=" in image
    for path in tmp_path.iterdir():
        assert "xsa." not in path.read_text(), path.name
    assert "v(xmem.xcol15.xsa_hold)=" in (tmp_path / "macro_rw_ic.spice").read_text()


def test_generator_writes_schematic_names_for_every_bench(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sram.stimulus", "--netlist", "schematic", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(stimulus.generated_texts())
    for path in tmp_path.iterdir():
        assert "xsa_" not in path.read_text() and "_q0" not in path.read_text(), path.name
    assert "v(xmem.xrep.xsa.hold)=" in (tmp_path / "macro_rw_ic.spice").read_text()


def test_generator_refuses_an_unknown_netlist(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sram.stimulus", "--netlist", "nokit", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert not list(tmp_path.iterdir())


# the decks

@pytest.mark.parametrize("name", MACRO_DECKS)
def test_macro_deck_holds_no_inner_column_name(name):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    assert not re.search(r"xcol\d", deck)


@pytest.mark.parametrize("name", MACRO_DECKS)
def test_macro_deck_takes_the_snapshot_after_its_own_control_block(name):
    lines = [line.strip() for line in (ROOT / "benches" / f"{name}.sp").read_text().splitlines()]
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    includes = [include for include in includes if include != "../build/generated/weak_cell.spice"]
    nodes = stimulus.nodes_file(stimulus.BENCHES[name])
    assert includes[-4:] == [f"generated/{nodes}", f"generated/{name}_stimulus.spice",
                             f"generated/{name}_ic.spice", "generated/storage_snapshot.spice"]
    snapshot = lines.index(".include generated/storage_snapshot.spice")
    assert snapshot > max(index for index, line in enumerate(lines) if line == ".endc")
    assert lines[snapshot + 1:] == [".end"]
