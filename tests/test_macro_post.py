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


def write_snapshot(folder, bench, changes=None, netlist=stimulus.NETLIST):
    levels = stimulus.initial_levels(bench, netlist)
    lines = [f"time {stimulus.window_start(bench) * 1e-9:.6e}"]
    for node in stimulus.storage_nodes(netlist):
        volts = (changes or {}).get(node, VDD * levels[node])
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


def read_path(bench, splits, bitline_splits, leads):
    """Read wordlines, sen, latch and bitlines of the last column. sen crosses half swing 1 ns after each read's
    edge, leads[cycle] ns after its wordline, when sl - slb is splits[cycle] and bl - blb is bitline_splits[cycle]."""
    sen_t, sen_v = [0.0], [0.0]
    columns = {}
    for cycle, operation, address, _ in stimulus.replay(bench):
        if operation != "read":
            continue
        edge = stimulus.rising_edge(cycle)
        step(sen_t, sen_v, edge + 1.0, VDD)
        step(sen_t, sen_v, edge + 10.0, 0.0)
        line_t, line_v = [0.0], [0.0]
        step(line_t, line_v, edge + 1.0 - leads[cycle], VDD)
        step(line_t, line_v, edge + 8.0, 0.0)
        line_t.append(stimulus.stop_time(bench))
        line_v.append(0.0)
        columns[f"xmem.wl{address}"] = (line_t, line_v)
    sen_t.append(stimulus.stop_time(bench))
    sen_v.append(sen_v[-1])
    columns["last_sen"] = (sen_t, sen_v)
    columns.update(_pair(bench, "sl", splits))
    columns.update(_pair(bench, "bl", bitline_splits))
    return columns


def read_access_folder(folder, delay=None, splits=None, bitline_splits=None, leads=None):
    bench = stimulus.BENCHES["read_access"]
    columns = {"clk": clock()}
    columns.update(douts(bench, delay))
    columns.update(read_path(bench, splits or {2: -0.2, 3: 0.2}, bitline_splits or {2: -0.3, 3: 0.3},
                             leads or {2: 0.7, 3: 0.7}))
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
    reads = stimulus.reads(stimulus.BENCHES["read_access"])
    rising = np.bitwise_or.reduce([word & ~held & 0xFFFF for _, word, held in reads])
    falling = np.bitwise_or.reduce([~word & held & 0xFFFF for _, word, held in reads])
    assert rising == 0xFFFF and falling == 0xFFFF


def test_pattern_reads_checkerboard_then_inverse():
    bench = stimulus.BENCHES["pattern"]
    assert len(bench.cycles) == 64
    assert [word for _, word, _ in stimulus.reads(bench)] == list(stimulus.CHECKERBOARD) + list(stimulus.INVERSE)


# read access

@pytest.mark.parametrize("rising, falling", [(2.0, 1.2), (1.2, 2.6)])
def test_access_time_is_the_worst_bit_and_polarity(tmp_path, rising, falling):
    read_access_folder(tmp_path, lambda cycle, bit, up: (rising if up else falling) if bit == 6 else 1.0)
    found = macro_post.figures("read_access", tmp_path, VDD)
    assert found["t_access_ns"] == pytest.approx(max(rising, falling), abs=2e-3)


def test_access_time_fails_when_a_dout_never_turns(tmp_path):
    read_access_folder(tmp_path, lambda cycle, bit, up: 30.0 if bit == 9 else 1.0)
    with pytest.raises(macro_post.PostError, match="dout9"):
        macro_post.figures("read_access", tmp_path, VDD)


@pytest.mark.parametrize("zero, one, expected", [(-0.15, 0.12, 120.0), (-0.11, 0.18, 110.0), (-0.2, -0.05, -50.0)])
def test_latch_split_is_the_worse_read_and_keeps_its_sign(tmp_path, zero, one, expected):
    # bit 15 reads 0 in cycle 2 and 1 in cycle 3, and a right read of 0 leaves sl below slb
    read_access_folder(tmp_path, splits={2: zero, 3: one})
    assert macro_post.figures("read_access", tmp_path, VDD)["split_mv"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("zero, one, expected", [(-0.9, 0.3, 300.0), (-0.25, 1.1, 250.0)])
def test_bitline_split_is_the_worse_read(tmp_path, zero, one, expected):
    read_access_folder(tmp_path, bitline_splits={2: zero, 3: one})
    assert macro_post.figures("read_access", tmp_path, VDD)["bl_split_mv"] == pytest.approx(expected, abs=0.5)


def test_swapped_bitlines_give_a_negative_split(tmp_path):
    read_access_folder(tmp_path, bitline_splits={2: 0.4, 3: -0.4})
    assert macro_post.figures("read_access", tmp_path, VDD)["bl_split_mv"] == pytest.approx(-400.0, abs=0.5)


@pytest.mark.parametrize("first, second", [(0.3, 0.9), (0.9, 0.3)])
def test_wordline_to_sense_is_the_shorter_read(tmp_path, first, second):
    read_access_folder(tmp_path, leads={2: first, 3: second})
    assert macro_post.figures("read_access", tmp_path, VDD)["t_wl_sen_ns"] == pytest.approx(0.3, abs=2e-3)


def test_wordline_of_the_word_read_is_the_one_timed(tmp_path):
    # cycle 2 reads word 5 and cycle 3 word 10; a wordline named for another word is not read
    read_access_folder(tmp_path)
    path = tmp_path / macro_post.WAVES
    path.write_text(path.read_text().replace("v(xmem.wl10)", "v(xmem.wl11)", 1))
    with pytest.raises(macro_post.PostError, match="xmem.wl10"):
        macro_post.figures("read_access", tmp_path, VDD)


def test_wordline_that_rises_after_sen_fails(tmp_path):
    read_access_folder(tmp_path, leads={2: 0.7, 3: -0.2})
    with pytest.raises(macro_post.PostError, match="wl10 does not rise"):
        macro_post.figures("read_access", tmp_path, VDD)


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
    with pytest.raises(macro_post.PostError, match="lacks 16 storage nodes"):
        macro_post.figures("pattern", tmp_path, VDD)


# pattern

def test_clean_pattern_has_no_errors(tmp_path):
    pattern_folder(tmp_path)
    found = macro_post.figures("pattern", tmp_path, VDD)
    assert found == {"bit_errors": 0, "dout_write_changes": 0, "midrail_nodes": 0}


def test_late_bit_is_an_error_at_9_5_ns_only(tmp_path):
    # cycle 20 reads word 4 and turns bit 4 up; here it is at half swing 9.5 ns after the edge
    bench = stimulus.BENCHES["pattern"]
    pattern_folder(tmp_path, douts(bench, lambda cycle, bit, up: 9.45 if (bit, cycle) == (4, 20) else 1.5))
    assert macro_post.figures("pattern", tmp_path, VDD)["bit_errors"] == 1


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
    assert macro_post.figures("pattern", tmp_path, VDD)["bit_errors"] == 2 * 32


def test_dout_glitch_counts_twice_in_a_write_cycle_and_not_in_a_read(tmp_path):
    columns = douts(stimulus.BENCHES["pattern"])
    for bit, cycle in ((7, 40), (8, 21)):  # cycle 40 writes and cycle 21 reads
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
    assert macro_post.figures("pattern", tmp_path, VDD)["midrail_nodes"] == 3


# power and standby

def test_power_is_averaged_over_the_window_only(tmp_path):
    # 1 mA and 2 mA in the warm-up, then 100 uA and 140 uA from vdd and a steady 50 uA from vdd_array
    bench = stimulus.BENCHES["power"]
    start, stop = stimulus.window_start(bench), stimulus.stop_time(bench)
    middle = (start + stop) / 2
    core = ([0, start - 1, start - 0.01, middle - 0.01, middle + 0.01, stop],
            [-1e-3, -1e-3, -100e-6, -100e-6, -140e-6, -140e-6])
    array = ([0, start - 0.02, start - 0.01, stop], [-2e-3, -2e-3, -50e-6, -50e-6])
    write_waves(tmp_path, {"i(vvdd)": core, "i(vvdd_array)": array})
    write_snapshot(tmp_path, bench)
    found = macro_post.figures("power", tmp_path, VDD)
    assert found["p_vdd_mw"] == pytest.approx(VDD * 0.120, rel=1e-3)
    assert found["p_array_mw"] == pytest.approx(VDD * 0.050, rel=1e-3)
    assert found["p_mw"] == pytest.approx(VDD * 0.170, rel=1e-3)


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

    path.write_text("\n".join(["time 5.000000e-08"] + lines[1:]) + "\n")
    with pytest.raises(macro_post.PostError, match="window start"):
        macro_post.figures("pattern", tmp_path, VDD)

    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(macro_post.PostError, match="lacks 3"):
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
    assert done.stdout.splitlines() == ["bit_errors = 0", "dout_write_changes = 0", "midrail_nodes = 0"]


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


def test_bad_supply_or_bench_name_exits_non_zero(tmp_path):
    pattern_folder(tmp_path)
    assert run_post("pattern", tmp_path, vdd="").returncode != 0
    assert run_post("patern", tmp_path).returncode != 0
