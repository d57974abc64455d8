"""Tests of the macro bench figures on waveforms with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram import macro_post, stimulus

VDD = 1.8
ROOT = Path(__file__).resolve().parent.parent


# files in the deck's formats

def write_waves(folder, columns):
    """columns: name -> (times in ns, values), each piecewise linear, written on their common time points."""
    grid = np.unique(np.concatenate([np.asarray(times, dtype=float) for times, _ in columns.values()]))
    names = list(columns)
    lines = [" time " + " ".join(name if name.startswith("i(") else f"v({name})" for name in names)]
    table = [np.interp(grid, *columns[name]) for name in names]
    for row, at in enumerate(grid):
        lines.append(f" {at * 1e-9:.12e} " + " ".join(f"{column[row]:.9e}" for column in table))
    Path(folder, macro_post.WAVES).write_text("\n".join(lines) + "\n")


def write_snapshot(folder, bench, changes=None, netlist=stimulus.NETLIST, later=None):
    """One snapshot at each window start: changes apply to the first, later to the second."""
    levels = stimulus.initial_levels(bench, netlist)
    lines = ["storage"]
    for index, cycle in enumerate(stimulus.snapshot_cycles(bench)):
        lines.append(f"time {stimulus.rising_edge(cycle) * 1e-9:.6e}")
        for node in stimulus.storage_nodes(netlist):
            volts = ((changes if index == 0 else later) or {}).get(node, VDD * levels[node])
            lines.append(f"{node} {volts:g}")
    Path(folder, macro_post.SNAPSHOT).write_text("\n".join(lines) + "\n")


# waveforms

def clock():
    times, values = [0.0], [0.0]
    for cycle in range(70):
        edge = stimulus.rising_edge(cycle)
        times += [edge, edge + 0.1, edge + 10, edge + 10.1]
        values += [0.0, VDD, VDD, 0.0]
    return times, values


def step(times, values, at, new, ramp=0.2):
    """Append a ramp to level new whose half swing falls at time at."""
    times += [at - ramp / 2, at + ramp / 2]
    values += [values[-1], new]


def douts(bench, delay=None):
    """dout waves that take each read's word delay(cycle, bit, rising) ns after the clock's half swing."""
    delay = delay or (lambda cycle, bit, rising: 1.5)
    waves = {}
    for bit in range(stimulus.BITS):
        times, values = [0.0], [VDD * ((bench.dout >> bit) & 1)]
        for cycle, word, held in stimulus.reads(bench):
            new, old = (word >> bit) & 1, (held >> bit) & 1
            if new != old:
                step(times, values, stimulus.rising_edge(cycle) + 0.05 + delay(cycle, bit, new == 1), VDD * new)
        times.append(stimulus.stop_time(bench))
        values.append(values[-1])
        waves[f"dout{bit}"] = (times, values)
    return waves


def _pair(bench, name, splits):
    """Waves of the last column's name and name + 'b', whose difference is splits[cycle] when sen crosses."""
    true_t, true_v, complement_t, complement_v = [0.0], [VDD], [0.0], [VDD]
    for cycle, _, _ in stimulus.reads(bench):
        edge = stimulus.rising_edge(cycle)
        # the lower node falls linearly from edge + 0.5, so it is |split| down when sen crosses
        low_t, low_v = (complement_t, complement_v) if splits[cycle] > 0 else (true_t, true_v)
        low_t += [edge + 0.5, edge + 1.5, edge + 10.0, edge + 10.5]
        low_v += [VDD, VDD - 2 * abs(splits[cycle]), VDD - 2 * abs(splits[cycle]), VDD]
    for times, values in ((true_t, true_v), (complement_t, complement_v)):
        times.append(stimulus.stop_time(bench))
        values.append(values[-1])
    return {f"last_{name}": (true_t, true_v), f"last_{name}b": (complement_t, complement_v)}


def read_path(bench, splits, bitline_splits, leads, replica_lags, sense_lags, close_margins):
    """Wordlines, sen, latch and bitlines of the last column, and the replica's wordline and sen_replica. sen
    crosses half swing 1 ns after each read's edge, leads[cycle] ns after its wordline, when sl - slb is
    splits[cycle] and bl - blb is bitline_splits[cycle]. In a self-timed read the replica wordline crosses
    replica_lags[cycle] after the wordline and sen_replica sense_lags[cycle] before sen. In a write the
    wordline falls through half swing 8.0 ns after the edge and the local we close_margins[cycle] later."""
    stop = stimulus.stop_time(bench)
    sen_t, sen_v = [0.0], [0.0]
    replica_t, replica_v = [0.0], [0.0]
    sense_t, sense_v = [0.0], [0.0]
    we_t, we_v = [0.0], [0.0]
    lines = {}
    for cycle, operation, address, _ in stimulus.replay(bench):
        edge = stimulus.rising_edge(cycle)
        line_t, line_v = lines.setdefault(f"xmem.wl{address}", ([0.0], [0.0]))
        if operation == "write":
            step(line_t, line_v, edge + 1.0, VDD)
            step(line_t, line_v, edge + 8.0, 0.0)
            step(we_t, we_v, edge + 0.8, VDD)
            step(we_t, we_v, edge + 8.0 + close_margins[cycle], 0.0)
            continue
        step(sen_t, sen_v, edge + 1.0, VDD)
        step(sen_t, sen_v, edge + 10.0, 0.0)
        wordline = edge + 1.0 - leads[cycle]
        step(line_t, line_v, wordline, VDD)
        step(line_t, line_v, edge + 8.0, 0.0)
        if bench.cycles[cycle].self_timed:
            step(replica_t, replica_v, wordline + replica_lags[cycle], VDD)
            step(replica_t, replica_v, edge + 8.0, 0.0)
            step(sense_t, sense_v, edge + 1.0 - sense_lags[cycle], VDD)
            step(sense_t, sense_v, edge + 10.0, 0.0)
    columns = {}
    for name, (times, values) in list(lines.items()) + [("last_sen", (sen_t, sen_v)), ("replica_wl", (replica_t, replica_v)),
                                                        ("xmem.sen_replica", (sense_t, sense_v)), ("last_we", (we_t, we_v))]:
        times.append(stop)
        values.append(values[-1])
        columns[name] = (times, values)
    columns.update(_pair(bench, "sl", splits))
    columns.update(_pair(bench, "bl", bitline_splits))
    return columns


READS = (2, 3, 5, 6, 7)
WRITES = (0, 1, 4)


def read_access_folder(folder, delay=None, splits=None, bitline_splits=None, leads=None, replica_lags=None,
                       sense_lags=None, close_margins=None):
    bench = stimulus.BENCHES["read_access"]
    columns = {"clk": clock()}
    columns.update(douts(bench, delay))
    default = {2: -0.2, 3: 0.2, 5: -0.25, 6: 0.25, 7: -0.15}
    columns.update(read_path(bench, splits or default, bitline_splits or {key: 1.5 * value for key, value in default.items()},
                             leads or dict.fromkeys(READS, 0.7), replica_lags or dict.fromkeys(READS, 0.05),
                             sense_lags or dict.fromkeys(READS, 0.1), close_margins or dict.fromkeys(WRITES, 0.3)))
    write_waves(folder, columns)
    write_snapshot(folder, bench)


def pattern_folder(folder, columns=None, snapshot=None):
    bench = stimulus.BENCHES["pattern"]
    write_waves(folder, columns or douts(bench))
    write_snapshot(folder, bench, snapshot)


def with_points(wave, points, drop=None):
    """A wave with points (time, value) added, after dropping its own points inside drop = (start, stop)."""
    kept = [(at, value) for at, value in zip(*wave) if not (drop and drop[0] <= at <= drop[1])]
    merged = sorted(kept + list(points))
    return [at for at, _ in merged], [value for _, value in merged]


# cycle lists and generated files

def test_every_read_is_of_a_word_written_before_it():
    for bench in stimulus.BENCHES.values():
        written = set()
        for _, operation, address, _ in stimulus.replay(bench):
            if operation == "write":
                written.add(address)
            else:
                assert address in written


def test_read_access_turns_every_dout_both_ways():
    bench = stimulus.BENCHES["read_access"]
    for mode in (0, 1):
        reads = [(word, held) for cycle, word, held in stimulus.reads(bench) if bench.cycles[cycle].self_timed == mode]
        rising = np.bitwise_or.reduce([word & ~held & 0xFFFF for word, held in reads])
        falling = np.bitwise_or.reduce([~word & held & 0xFFFF for word, held in reads])
        assert rising == 0xFFFF and falling == 0xFFFF


def test_weak_cell_is_read_self_timed_and_turns_its_dout():
    bench = stimulus.BENCHES["read_access"]
    assert macro_post.weak_reads(bench) == (7,)
    cycle, word, held = stimulus.reads(bench)[-1]
    assert bench.cycles[cycle].address == stimulus.WEAK_WORD and bench.cycles[cycle].self_timed
    assert (word >> stimulus.SENSED_COLUMN) & 1 != (held >> stimulus.SENSED_COLUMN) & 1


# read access

@pytest.mark.parametrize("rising, falling", [(2.0, 1.2), (1.2, 2.6)])
def test_access_time_is_the_worst_bit_and_polarity(tmp_path, rising, falling):
    read_access_folder(tmp_path, lambda cycle, bit, up: (rising if up else falling) if bit == 6 and cycle < 4 else 1.0)
    found = macro_post.figures("read_access", tmp_path, VDD)
    assert found["t_access_ns"] == pytest.approx(max(rising, falling), abs=2e-3)
    assert found["self_timed_access_ns"] == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("ordinary, weak", [(1.7, 2.3), (2.3, 1.7)])
def test_self_timed_access_leaves_the_weak_cell_out(tmp_path, ordinary, weak):
    read_access_folder(tmp_path, lambda cycle, bit, up: {6: ordinary, 7: weak}.get(cycle, 1.0) if bit == 15 else 1.0)
    found = macro_post.figures("read_access", tmp_path, VDD)
    assert found["self_timed_access_ns"] == pytest.approx(ordinary, abs=2e-3)
    assert found["weak_access_ns"] == pytest.approx(weak, abs=2e-3)
    assert found["t_access_ns"] == pytest.approx(1.0, abs=2e-3)


def test_access_time_fails_when_a_dout_never_turns(tmp_path):
    read_access_folder(tmp_path, lambda cycle, bit, up: 30.0 if bit == 9 else 1.0)
    with pytest.raises(macro_post.PostError, match="dout9"):
        macro_post.figures("read_access", tmp_path, VDD)


@pytest.mark.parametrize("zero, one, expected", [(-0.15, 0.12, 120.0), (-0.11, 0.18, 110.0), (-0.2, -0.05, -50.0)])
def test_latch_split_is_the_worse_read_and_keeps_its_sign(tmp_path, zero, one, expected):
    # bit 15 reads 0 in cycles 2, 5 and 7 and 1 in cycles 3 and 6, and a right read of 0 leaves sl below slb
    read_access_folder(tmp_path, splits={2: zero, 3: one, 5: -0.3, 6: 0.3, 7: -0.3})
    found = macro_post.figures("read_access", tmp_path, VDD)
    assert found["split_mv"] == pytest.approx(expected, abs=0.5)
    assert found["self_timed_split_mv"] == pytest.approx(300.0, abs=0.5)


@pytest.mark.parametrize("ordinary, weak", [(-0.25, -0.12), (-0.12, -0.25)])
def test_weak_split_is_the_weak_cell_read_alone(tmp_path, ordinary, weak):
    read_access_folder(tmp_path, splits={2: -0.3, 3: 0.3, 5: ordinary, 6: 0.3, 7: weak})
    found = macro_post.figures("read_access", tmp_path, VDD)
    assert found["self_timed_split_mv"] == pytest.approx(-1e3 * ordinary, abs=0.5)
    assert found["weak_split_mv"] == pytest.approx(-1e3 * weak, abs=0.5)


@pytest.mark.parametrize("zero, one, expected", [(-0.9, 0.3, 300.0), (-0.25, 1.1, 250.0)])
def test_bitline_split_is_the_worse_read(tmp_path, zero, one, expected):
    read_access_folder(tmp_path, bitline_splits={2: zero, 3: one, 5: -1.0, 6: 1.0, 7: -1.0})
    assert macro_post.figures("read_access", tmp_path, VDD)["bl_split_mv"] == pytest.approx(expected, abs=0.5)


def test_swapped_bitlines_give_a_negative_split(tmp_path):
    read_access_folder(tmp_path, bitline_splits={2: 0.4, 3: -0.4, 5: -0.4, 6: 0.4, 7: -0.4})
    found = macro_post.figures("read_access", tmp_path, VDD)
    assert found["bl_split_mv"] == pytest.approx(-400.0, abs=0.5)
    assert found["self_timed_bl_split_mv"] == pytest.approx(400.0, abs=0.5)


@pytest.mark.parametrize("first, second", [(0.3, 0.9), (0.9, 0.3)])
def test_wordline_to_sense_is_the_shorter_read(tmp_path, first, second):
    read_access_folder(tmp_path, leads={2: first, 3: second, 5: 0.5, 6: 0.45, 7: 0.2})
    found = macro_post.figures("read_access", tmp_path, VDD)
    assert found["t_wl_sen_ns"] == pytest.approx(0.3, abs=2e-3)
    assert found["self_timed_wl_sen_ns"] == pytest.approx(0.45, abs=2e-3)


def test_wordline_of_the_word_read_is_the_one_timed(tmp_path):
    # cycles 3 and 6 read word 10; a wordline named for another word is not read
    read_access_folder(tmp_path)
    path = tmp_path / macro_post.WAVES
    path.write_text(path.read_text().replace("v(xmem.wl10)", "v(xmem.wl11)", 1))
    with pytest.raises(macro_post.PostError, match="xmem.wl10"):
        macro_post.figures("read_access", tmp_path, VDD)


def test_wordline_that_rises_after_sen_fails(tmp_path):
    read_access_folder(tmp_path, leads={2: 0.7, 3: -0.2, 5: 0.7, 6: 0.7, 7: 0.7})
    with pytest.raises(macro_post.PostError, match="wl10 does not rise"):
        macro_post.figures("read_access", tmp_path, VDD)


def test_sense_to_dout_is_the_slowest_read_of_its_mode(tmp_path):
    # dout15 turns 0.05 + delay ns after the edge and sen 1.0 ns after it; the weak read, cycle 7, is left out
    delays = {2: 1.6, 3: 1.9, 5: 1.4, 6: 1.3, 7: 2.5}
    read_access_folder(tmp_path, lambda cycle, bit, up: delays[cycle] if bit == 15 else 1.0)
    found = macro_post.figures("read_access", tmp_path, VDD)
    assert found["t_sen_dout_ns"] == pytest.approx(0.95, abs=2e-3)
    assert found["self_timed_sen_dout_ns"] == pytest.approx(0.45, abs=2e-3)


@pytest.mark.parametrize("lags, expected", [({5: 0.05, 6: -0.03, 7: 0.1}, -0.03), ({5: 0.2, 6: 0.08, 7: 0.1}, 0.08)])
def test_replica_lag_is_the_smallest_and_keeps_its_sign(tmp_path, lags, expected):
    read_access_folder(tmp_path, replica_lags=lags)
    assert macro_post.figures("read_access", tmp_path, VDD)["replica_lag_ns"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("lags, expected", [({5: 0.12, 6: 0.4, 7: 0.1}, 0.4), ({5: 0.6, 6: 0.1, 7: 0.1}, 0.6)])
def test_sense_lag_is_the_largest(tmp_path, lags, expected):
    read_access_folder(tmp_path, sense_lags=lags)
    assert macro_post.figures("read_access", tmp_path, VDD)["sense_lag_ns"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("leads, lags, expected", [({5: 0.7, 6: 0.5, 7: 0.6}, {5: 0.1, 6: 0.1, 7: 0.3}, 0.3),
                                                   ({5: 0.9, 6: 0.8, 7: 0.6}, {5: 0.1, 6: 0.2, 7: 0.1}, 0.5)])
def test_wordline_to_replica_is_the_shortest(tmp_path, leads, lags, expected):
    read_access_folder(tmp_path, leads={**leads, 2: 0.7, 3: 0.7}, sense_lags=lags)
    assert macro_post.figures("read_access", tmp_path, VDD)["wl_replica_ns"] == pytest.approx(expected, abs=2e-3)


def test_sen_replica_that_never_fires_fails(tmp_path):
    read_access_folder(tmp_path)
    path = tmp_path / macro_post.WAVES
    path.write_text(path.read_text().replace("v(xmem.sen_replica)", "v(xmem.sen_replica_old)", 1))
    with pytest.raises(macro_post.PostError, match="sen_replica"):
        macro_post.figures("read_access", tmp_path, VDD)


@pytest.mark.parametrize("margins, expected", [({0: 0.3, 1: 0.25, 4: 0.5}, 0.25), ({0: 0.3, 1: 0.4, 4: 0.2}, 0.2),
                                               ({0: 0.1, 1: 0.4, 4: 0.4}, 0.1)])
def test_write_close_margin_is_the_smallest_over_both_modes(tmp_path, margins, expected):
    # the wordline ramp is at 10 % 0.08 ns after its half swing, and we at 90 % 0.08 ns before its own
    read_access_folder(tmp_path, close_margins=margins)
    found = macro_post.figures("read_access", tmp_path, VDD)
    assert found["we_margin_ns"] == pytest.approx(expected - 0.16, abs=2e-3)
    assert found["self_timed_we_margin_ns"] == pytest.approx(margins[4] - 0.16, abs=2e-3)


def test_extracted_names_in_the_snapshot_are_read(tmp_path):
    bench = stimulus.BENCHES["pattern"]
    write_waves(tmp_path, douts(bench))
    nodes = stimulus.storage_nodes("extracted")
    write_snapshot(tmp_path, bench, {nodes[-1]: 0.5 * VDD, nodes[3]: 0.4 * VDD}, netlist="extracted")
    assert macro_post.figures("pattern", tmp_path, VDD)["midrail_nodes"] == 2


def test_snapshot_with_names_of_neither_netlist_fails(tmp_path):
    pattern_folder(tmp_path)
    path = tmp_path / macro_post.SNAPSHOT
    # holdb in the other netlist's naming, hold in this one's
    text = path.read_text()
    swapped = text.replace("xsa.holdb", "xsa_holdb") if "xsa.holdb" in text else text.replace("xsa_holdb", "xsa.holdb")
    path.write_text(swapped)
    with pytest.raises(macro_post.PostError, match="lacks 17 storage nodes"):
        macro_post.figures("pattern", tmp_path, VDD)


# pattern

def test_clean_pattern_has_no_errors(tmp_path):
    pattern_folder(tmp_path)
    found = macro_post.figures("pattern", tmp_path, VDD)
    assert found == {"bit_errors": 0, "self_timed_bit_errors": 0, "dout_write_changes": 0, "midrail_nodes": 0,
                     "self_timed_midrail_nodes": 0}


@pytest.mark.parametrize("cycle, chain, self_timed", [(20, 1, 0), (36, 0, 1), (68, 0, 1), (84, 1, 0)])
def test_late_bit_is_an_error_at_9_5_ns_only_in_its_own_mode(tmp_path, cycle, chain, self_timed):
    # cycle 20 reads word 4 in chain mode, 36 self-timed, and 68 and 84 the inverse in each mode; each read
    # turns bit 4, which here is at half swing 9.5 ns after the edge
    bench = stimulus.BENCHES["pattern"]
    pattern_folder(tmp_path, douts(bench, lambda at, bit, up: 9.45 if (bit, at) == (4, cycle) else 1.5))
    found = macro_post.figures("pattern", tmp_path, VDD)
    assert (found["bit_errors"], found["self_timed_bit_errors"]) == (chain, self_timed)


def test_bit_that_sags_before_the_next_edge_is_an_error(tmp_path):
    # cycle 17 reads word 1 (0xAAAA), whose bit 3 is 1: it sags to 0.6 VDD at 19.9 ns
    bench = stimulus.BENCHES["pattern"]
    columns = douts(bench)
    edge = stimulus.rising_edge(17)
    columns["dout3"] = with_points(columns["dout3"], [(edge + 12, VDD), (edge + 19.9, 0.6 * VDD), (edge + 20.5, VDD)],
                                   drop=(edge + 12, edge + 21))
    pattern_folder(tmp_path, columns)
    assert macro_post.figures("pattern", tmp_path, VDD)["bit_errors"] == 1


def test_inverted_dout_reads_every_bit_wrong(tmp_path):
    columns = douts(stimulus.BENCHES["pattern"])
    times, values = columns["dout0"]
    columns["dout0"] = (times, [VDD - value for value in values])
    pattern_folder(tmp_path, columns)
    found = macro_post.figures("pattern", tmp_path, VDD)
    assert found["bit_errors"] == found["self_timed_bit_errors"] == 2 * 32


def test_dout_glitch_counts_twice_in_a_write_cycle_and_not_in_a_read(tmp_path):
    columns = douts(stimulus.BENCHES["pattern"])
    for bit, cycle in ((7, 50), (8, 21)):  # cycle 50 writes and cycle 21 reads
        at = stimulus.rising_edge(cycle) + 12.0
        level = float(np.interp(at, *columns[f"dout{bit}"]))
        columns[f"dout{bit}"] = with_points(columns[f"dout{bit}"], [(at - 0.2, level), (at, VDD - level), (at + 0.2, level)])
    pattern_folder(tmp_path, columns)
    found = macro_post.figures("pattern", tmp_path, VDD)
    assert found["dout_write_changes"] == 2
    assert found["bit_errors"] == 0


def test_midrail_count_takes_the_band_between_0_2_and_0_8_vdd(tmp_path):
    nodes = stimulus.storage_nodes()
    changes = {nodes[0]: 0.5 * VDD, nodes[1]: 0.21 * VDD, nodes[100]: 0.79 * VDD, nodes[-1]: 0.19 * VDD,
               nodes[-2]: 0.81 * VDD}
    pattern_folder(tmp_path, snapshot=changes)
    found = macro_post.figures("pattern", tmp_path, VDD)
    assert (found["midrail_nodes"], found["self_timed_midrail_nodes"]) == (3, 0)


def test_midrail_count_of_the_self_timed_window_is_its_own(tmp_path):
    bench = stimulus.BENCHES["pattern"]
    write_waves(tmp_path, douts(bench))
    nodes = stimulus.storage_nodes()
    write_snapshot(tmp_path, bench, later={nodes[5]: 0.5 * VDD, nodes[-1]: 0.5 * VDD})
    found = macro_post.figures("pattern", tmp_path, VDD)
    assert (found["midrail_nodes"], found["self_timed_midrail_nodes"]) == (0, 2)


# macro_rw

def macro_rw_folder(folder, columns=None, snapshot=None, later=None):
    bench = stimulus.BENCHES["macro_rw"]
    write_waves(folder, columns or douts(bench))
    write_snapshot(folder, bench, snapshot, netlist="flat", later=later)


def test_clean_macro_rw_has_no_errors(tmp_path):
    macro_rw_folder(tmp_path)
    assert macro_post.figures("macro_rw", tmp_path, VDD) == {"bit_errors": 0, "midrail_nodes": 0,
                                                              "self_timed_midrail_nodes": 0}


@pytest.mark.parametrize("cycle", [2, 3, 4, 5])
def test_macro_rw_counts_a_late_bit_in_either_mode(tmp_path, cycle):
    bench = stimulus.BENCHES["macro_rw"]
    macro_rw_folder(tmp_path, douts(bench, lambda at, bit, up: 9.45 if (bit, at) == (11, cycle) else 1.5))
    assert macro_post.figures("macro_rw", tmp_path, VDD)["bit_errors"] == 1


def test_macro_rw_counts_every_bit_of_a_word_never_written(tmp_path):
    # dout keeps its first word 0xAAAA, which is right only in the reads of word 10
    bench = stimulus.BENCHES["macro_rw"]
    stuck = {f"dout{bit}": ([0.0, stimulus.stop_time(bench)], [VDD * ((0xAAAA >> bit) & 1)] * 2)
             for bit in range(stimulus.BITS)}
    macro_rw_folder(tmp_path, stuck)
    assert macro_post.figures("macro_rw", tmp_path, VDD)["bit_errors"] == 2 * 2 * stimulus.BITS


def test_macro_rw_reads_flat_names_in_its_snapshot(tmp_path):
    nodes = stimulus.storage_nodes("flat")
    assert "xmem.xcol0_q0" in nodes
    macro_rw_folder(tmp_path, snapshot={nodes[0]: 0.5 * VDD}, later={nodes[-1]: 0.4 * VDD, nodes[7]: 0.6 * VDD})
    found = macro_post.figures("macro_rw", tmp_path, VDD)
    assert (found["midrail_nodes"], found["self_timed_midrail_nodes"]) == (1, 2)


# power and standby

def test_power_is_averaged_over_each_window_only(tmp_path):
    # 1 mA and 2 mA in the warm-up, then 100 uA and 140 uA from vdd and a steady 50 uA from vdd_array in the
    # chain window, and 80 uA and 30 uA in the self-timed window
    bench = stimulus.BENCHES["power"]
    start, split, stop = stimulus.window_start(bench), stimulus.rising_edge(bench.self_timed_window), stimulus.stop_time(bench)
    middle = (start + split) / 2
    core = ([0, start - 1, start - 0.01, middle - 0.01, middle + 0.01, split - 0.01, split + 0.01, stop],
            [-1e-3, -1e-3, -100e-6, -100e-6, -140e-6, -140e-6, -80e-6, -80e-6])
    array = ([0, start - 0.02, start - 0.01, split - 0.01, split + 0.01, stop], [-2e-3, -2e-3, -50e-6, -50e-6, -30e-6, -30e-6])
    write_waves(tmp_path, {"i(vvdd)": core, "i(vvdd_array)": array})
    write_snapshot(tmp_path, bench)
    found = macro_post.figures("power", tmp_path, VDD)
    assert found["p_vdd_mw"] == pytest.approx(VDD * 0.120, rel=2e-3)
    assert found["p_array_mw"] == pytest.approx(VDD * 0.050, rel=2e-3)
    assert found["p_mw"] == pytest.approx(VDD * 0.170, rel=2e-3)
    assert found["self_timed_vdd_mw"] == pytest.approx(VDD * 0.080, rel=2e-3)
    assert found["self_timed_array_mw"] == pytest.approx(VDD * 0.030, rel=2e-3)
    assert found["self_timed_mw"] == pytest.approx(VDD * 0.110, rel=2e-3)


def test_standby_current_is_in_microamps_and_positive(tmp_path):
    bench = stimulus.BENCHES["standby"]
    write_waves(tmp_path, {"i(vvdd_array)": ([0, 5, 6, stimulus.stop_time(bench)], [-1e-3, -1e-3, -2.5e-6, -2.5e-6])})
    write_snapshot(tmp_path, bench)
    assert macro_post.figures("standby", tmp_path, VDD)["i_array_ua"] == pytest.approx(2.5, rel=1e-6)


# inputs that cannot give a figure

def test_waves_that_stop_early_fail(tmp_path):
    bench = stimulus.BENCHES["power"]
    write_waves(tmp_path, {"i(vvdd)": ([0, 100], [-1e-4, -1e-4]), "i(vvdd_array)": ([0, 100], [-1e-4, -1e-4])})
    write_snapshot(tmp_path, bench)
    with pytest.raises(macro_post.PostError, match="span"):
        macro_post.figures("power", tmp_path, VDD)


def test_missing_vector_fails(tmp_path):
    bench = stimulus.BENCHES["standby"]
    write_waves(tmp_path, {"i(vvdd)": ([0, 100], [-1e-4, -1e-4])})
    write_snapshot(tmp_path, bench)
    with pytest.raises(macro_post.PostError, match="vvdd_array"):
        macro_post.figures("standby", tmp_path, VDD)


def test_bad_snapshot_fails(tmp_path):
    pattern_folder(tmp_path)
    path = tmp_path / macro_post.SNAPSHOT
    lines = path.read_text().splitlines()

    failed = list(lines)
    failed[6] = failed[6].split()[0]
    path.write_text("\n".join(failed) + "\n")
    with pytest.raises(macro_post.PostError, match="no value"):
        macro_post.figures("pattern", tmp_path, VDD)

    path.write_text("\n".join(["storage", "time 5.000000e-08"] + lines[2:]) + "\n")
    with pytest.raises(macro_post.PostError, match="window start"):
        macro_post.figures("pattern", tmp_path, VDD)

    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(macro_post.PostError, match="lacks 3"):
        macro_post.figures("pattern", tmp_path, VDD)

    second = [index for index, line in enumerate(lines) if line.startswith("time")][1]
    path.write_text("\n".join(lines[:second]) + "\n")
    with pytest.raises(macro_post.PostError, match="1 snapshots, not 2"):
        macro_post.figures("pattern", tmp_path, VDD)

    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(macro_post.PostError, match="storage"):
        macro_post.figures("pattern", tmp_path, VDD)


# the command

def run_post(bench, folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, "-m", "sram.macro_post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    pattern_folder(tmp_path)
    done = run_post("pattern", tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["bit_errors = 0", "self_timed_bit_errors = 0", "dout_write_changes = 0",
                                        "midrail_nodes = 0", "self_timed_midrail_nodes = 0"]


def test_missing_files_exit_non_zero_with_a_message(tmp_path):
    done = run_post("pattern", tmp_path)
    assert done.returncode != 0
    assert "waves.txt is missing" in done.stderr
    assert "=" not in done.stdout


def test_garbled_waves_exit_non_zero(tmp_path):
    pattern_folder(tmp_path)
    path = tmp_path / macro_post.WAVES
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x")
    path.write_text("\n".join(lines) + "\n")
    done = run_post("pattern", tmp_path)
    assert done.returncode != 0 and "not numbers" in done.stderr


def test_post_prints_the_figures_of_macro_rw(tmp_path):
    macro_rw_folder(tmp_path)
    done = run_post("macro_rw", tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["bit_errors = 0", "midrail_nodes = 0", "self_timed_midrail_nodes = 0"]


def test_bad_supply_or_bench_name_exits_non_zero(tmp_path):
    pattern_folder(tmp_path)
    assert run_post("pattern", tmp_path, vdd="").returncode != 0
    assert run_post("patern", tmp_path).returncode != 0
