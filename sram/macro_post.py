"""Figures of the macro benches, from the waveforms and the storage snapshot their decks write."""

import os
import sys
from pathlib import Path

import numpy as np

from . import stimulus

WAVES = "waves.txt"
SNAPSHOT = "storage.txt"

MIDRAIL = (0.2, 0.8)
VALID_LOW = 0.3
VALID_HIGH = 0.7
SAMPLE_NS = (9.5, 19.9)


class PostError(RuntimeError):
    """A figure cannot be measured from what the deck wrote."""


def _vector_name(name):
    name = name.strip().lower()
    if name.endswith("#branch"):
        return f"i({name[:-7]})"
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name; time in ns."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing: the deck did not write its waveforms")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise PostError(f"{path} holds {len(lines)} lines, not a header and waveform rows")
    names = [_vector_name(name) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise PostError(f"{path} does not start with a header whose first name is time")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PostError(f"{path} holds a row that is not numbers: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise PostError(f"{path} has rows whose length differs from its header of {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise PostError(f"{path} holds a value that is not finite")
    time = rows[:, 0] * 1e9
    if np.any(np.diff(time) < 0):
        raise PostError(f"{path} has a time column that goes backwards")
    waves = {name: rows[:, index] for index, name in enumerate(names)}
    waves["time"] = time
    return waves


def read_snapshots(path, times):
    """Voltage of every storage node at each time (ns), from a first line 'storage', then for each time a line
    'time seconds' and lines of 'node volts'. The node names are those of any naming in stimulus.NETLISTS,
    whichever the deck saved."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing: the deck did not write its storage snapshot")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "storage":
        raise PostError(f"{path} does not start with the line 'storage'")
    blocks = []
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 1:
            raise PostError(f"{path}: {fields[0]} has no value (its measurement failed)")
        if len(fields) != 2:
            raise PostError(f"{path}: line not understood: {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise PostError(f"{path}: {fields[0]} has the value {fields[1]!r}, not a number") from None
        if fields[0].lower() == "time":
            blocks.append((value * 1e9, {}))
        elif not blocks:
            raise PostError(f"{path}: {fields[0]} comes before any time line")
        else:
            blocks[-1][1][fields[0].lower()] = value
    if len(blocks) != len(times):
        raise PostError(f"{path} holds {len(blocks)} snapshots, not {len(times)}")
    found = []
    for (taken, values), at in zip(blocks, times):
        if abs(taken - at) > 1e-3:
            raise PostError(f"{path}: a snapshot was taken at {taken:g} ns, not at the window start, {at:g} ns")
        names = [stimulus.storage_nodes(netlist) for netlist in stimulus.NETLISTS]
        nodes = max(names, key=lambda candidates: sum(node in values for node in candidates))
        missing = [node for node in nodes if node not in values]
        if missing:
            raise PostError(f"{path} lacks {len(missing)} storage nodes at {at:g} ns, {missing[0]} first")
        found.append({node: values[node] for node in nodes})
    return found


def _wave(waves, name):
    if name not in waves:
        raise PostError(f"the waveforms hold no vector {name}")
    return waves[name]


def _cover(waves, start, stop):
    time = waves["time"]
    if time[0] > start + 1e-6 or time[-1] < stop - 1e-6:
        raise PostError(f"the waveforms span {time[0]:g} to {time[-1]:g} ns, not {start:g} to {stop:g} ns")


def sample(waves, name, at):
    _cover(waves, at, at)
    return float(np.interp(at, waves["time"], _wave(waves, name)))


def crossings(time, values, level, start, stop):
    """Times in [start, stop] at which values cross level, with +1 for rising and -1 for falling."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= at <= stop:
            found.append((float(at), 1 if v1 > v0 else -1))
    return found


def first_crossing(waves, name, level, start, stop, direction):
    _cover(waves, start, stop)
    for at, sense in crossings(waves["time"], _wave(waves, name), level, start, stop):
        if sense == direction:
            return at
    return None


def _clock_edge(waves, cycle, vdd):
    edge = stimulus.rising_edge(cycle)
    at = first_crossing(waves, "clk", vdd / 2, edge - stimulus.EDGE_NS, edge + stimulus.HALF_NS, 1)
    if at is None:
        raise PostError(f"the clock does not rise through half swing in cycle {cycle}")
    return at


def _in_mode(bench, cycle, mode, skip=()):
    return (mode is None or bench.cycles[cycle].self_timed == mode) and cycle not in skip


def _dout_turn(waves, bit, level, start, stop, vdd, cycle):
    """Time at which dout of bit crosses half swing towards level in [start, stop] ns."""
    at = first_crossing(waves, f"dout{bit}", vdd / 2, start, stop, 1 if level else -1)
    if at is None:
        raise PostError(f"dout{bit} does not {'rise' if level else 'fall'} through half swing in read cycle {cycle}")
    return at


def access_time(waves, bench, vdd, mode=None, skip=()):
    """Clock at half swing to dout at half swing in ns, worst over every bit that changes in a read of the mode
    (0 chain, 1 self-timed, None both), leaving out the cycles in skip."""
    worst = None
    for cycle, word, held in stimulus.reads(bench):
        if not _in_mode(bench, cycle, mode, skip):
            continue
        clock = _clock_edge(waves, cycle, vdd)
        end = stimulus.rising_edge(cycle) + stimulus.PERIOD_NS
        for bit in range(stimulus.BITS):
            new, old = (word >> bit) & 1, (held >> bit) & 1
            if new == old:
                continue
            at = _dout_turn(waves, bit, new, clock, end, vdd, cycle)
            if worst is None or at - clock > worst:
                worst = at - clock
    if worst is None:
        raise PostError(f"bench {bench.name} has no read in that mode that changes a dout")
    return worst


def _senses(waves, bench, vdd, mode=None, skip=()):
    """(cycle, address, bit read by the last column, time of sen's rising half swing) for every read of the mode."""
    found = []
    for cycle, operation, address, word in stimulus.replay(bench):
        if operation != "read" or not _in_mode(bench, cycle, mode, skip):
            continue
        edge = stimulus.rising_edge(cycle)
        at = first_crossing(waves, "last_sen", vdd / 2, edge, edge + stimulus.HALF_NS, 1)
        if at is None:
            raise PostError(f"sen of column {stimulus.SENSED_COLUMN} does not rise through half swing in read cycle {cycle}")
        found.append((cycle, address, (word >> stimulus.SENSED_COLUMN) & 1, at))
    if not found:
        raise PostError(f"bench {bench.name} has no read in that mode")
    return found


def _split(waves, bench, vdd, true, complement, mode=None, skip=()):
    """true minus complement of the last column when its sen rises through half swing, signed so that a right
    read is positive, in mV, worse of the reads of 0 and of 1."""
    worst = {}
    for _, _, bit, at in _senses(waves, bench, vdd, mode, skip):
        split = sample(waves, true, at) - sample(waves, complement, at)
        split = 1e3 * (split if bit else -split)
        worst[bit] = min(split, worst.get(bit, split))
    return min(worst.values())


def latch_split(waves, bench, vdd, mode=None, skip=()):
    return _split(waves, bench, vdd, "last_sl", "last_slb", mode, skip)


def bitline_split(waves, bench, vdd, mode=None, skip=()):
    return _split(waves, bench, vdd, "last_bl", "last_blb", mode, skip)


def _wordline_rise(waves, cycle, address, vdd, stop):
    edge = stimulus.rising_edge(cycle)
    rise = first_crossing(waves, f"xmem.wl{address}", vdd / 2, edge, stop, 1)
    if rise is None:
        raise PostError(f"wl{address} does not rise through half swing in cycle {cycle}")
    return rise


def wordline_to_sense(waves, bench, vdd, mode=None, skip=()):
    """Read wordline rising through half swing to sen of the last column doing the same, in ns, shortest of the reads."""
    shortest = None
    for cycle, address, _, sense in _senses(waves, bench, vdd, mode, skip):
        rise = _wordline_rise(waves, cycle, address, vdd, sense)
        if shortest is None or sense - rise < shortest:
            shortest = sense - rise
    return shortest


def sense_to_dout(waves, bench, vdd, mode=None, skip=()):
    """sen of the last column rising through half swing to its dout crossing half swing, in ns, longest of the
    reads that change that dout."""
    held = {cycle: old for cycle, _, old in stimulus.reads(bench)}
    longest = None
    bit = stimulus.SENSED_COLUMN
    for cycle, _, value, sense in _senses(waves, bench, vdd, mode, skip):
        if (held[cycle] >> bit) & 1 == value:
            continue
        end = stimulus.rising_edge(cycle) + stimulus.PERIOD_NS
        at = _dout_turn(waves, bit, value, sense, end, vdd, cycle)
        if longest is None or at - sense > longest:
            longest = at - sense
    if longest is None:
        raise PostError(f"bench {bench.name} has no read in that mode that changes dout{bit}")
    return longest


def _after_wordline(waves, bench, vdd, name, label):
    """Time from the read wordline at half swing to the vector name rising through half swing, in ns, for
    every self-timed read."""
    found = []
    for cycle, operation, address, _ in stimulus.replay(bench):
        if operation != "read" or not bench.cycles[cycle].self_timed:
            continue
        edge = stimulus.rising_edge(cycle)
        rise = first_crossing(waves, name, vdd / 2, edge, edge + stimulus.HALF_NS, 1)
        if rise is None:
            raise PostError(f"{label} does not rise through half swing in self-timed read cycle {cycle}")
        found.append(rise - _wordline_rise(waves, cycle, address, vdd, edge + stimulus.HALF_NS))
    if not found:
        raise PostError(f"bench {bench.name} has no self-timed read")
    return found


def replica_lag(waves, bench, vdd):
    """Replica wordline at half swing minus the read wordline at half swing, in ns, smallest over the
    self-timed reads. The last column's wordline is the same net as the decoder's output, because the
    extraction carries capacitance only."""
    return min(_after_wordline(waves, bench, vdd, "replica_wl", "the replica wordline"))


def sense_lag(waves, bench, vdd):
    """The last column's sen at half swing minus sen_replica at half swing, in ns, largest over the self-timed
    reads. A column left on its delay chain fires well after sen_replica."""
    largest = None
    for cycle, _, _, sense in _senses(waves, bench, vdd, 1):
        edge = stimulus.rising_edge(cycle)
        replica = first_crossing(waves, "xmem.sen_replica", vdd / 2, edge, edge + stimulus.HALF_NS, 1)
        if replica is None:
            raise PostError(f"sen_replica does not rise through half swing in self-timed read cycle {cycle}")
        if largest is None or sense - replica > largest:
            largest = sense - replica
    return largest


def wordline_to_replica(waves, bench, vdd):
    """Read wordline at half swing to sen_replica at half swing, in ns, shortest over the self-timed reads."""
    return min(_after_wordline(waves, bench, vdd, "xmem.sen_replica", "sen_replica"))


def write_close_margin(waves, bench, vdd, mode=None):
    """The last column's local we falling through 90 % minus the written wordline falling through 10 %, in ns,
    smallest over the writes of the mode."""
    smallest = None
    for cycle, operation, address, _ in stimulus.replay(bench):
        if operation != "write" or not _in_mode(bench, cycle, mode):
            continue
        edge = stimulus.rising_edge(cycle)
        end = edge + stimulus.HALF_NS
        closed = first_crossing(waves, f"xmem.wl{address}", 0.1 * vdd, edge, end, -1)
        released = first_crossing(waves, "last_we", 0.9 * vdd, edge, end, -1)
        if closed is None or released is None:
            raise PostError(f"wl{address} or the local we does not fall in write cycle {cycle}")
        if smallest is None or released - closed < smallest:
            smallest = released - closed
    if smallest is None:
        raise PostError(f"bench {bench.name} has no write in that mode")
    return smallest


def bit_errors(waves, bench, vdd, mode=None):
    """Bits not at their expected valid level at 9.5 and 19.9 ns into every read of the mode, each time counted."""
    errors = 0
    for cycle, word, _ in stimulus.reads(bench):
        if not _in_mode(bench, cycle, mode):
            continue
        edge = stimulus.rising_edge(cycle)
        for offset in SAMPLE_NS:
            for bit in range(stimulus.BITS):
                volts = sample(waves, f"dout{bit}", edge + offset)
                if (word >> bit) & 1:
                    errors += volts <= VALID_HIGH * vdd
                else:
                    errors += volts >= VALID_LOW * vdd
    return errors


def write_changes(waves, bench, vdd):
    """Half-swing crossings of any dout during write cycles."""
    changes = 0
    for cycle in stimulus.writes(bench):
        start = stimulus.rising_edge(cycle)
        stop = start + stimulus.PERIOD_NS
        _cover(waves, start, stop)
        for bit in range(stimulus.BITS):
            changes += len(crossings(waves["time"], _wave(waves, f"dout{bit}"), vdd / 2, start, stop))
    return changes


def midrail_nodes(snapshot, vdd):
    low, high = MIDRAIL[0] * vdd, MIDRAIL[1] * vdd
    return sum(1 for volts in snapshot.values() if low < volts < high)


def average(waves, name, start, stop):
    """Mean of a vector over [start, stop] ns, by the trapezoid rule on its own time points."""
    _cover(waves, start, stop)
    time = waves["time"]
    values = _wave(waves, name)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    points = np.interp(grid, time, values)
    return float(np.sum((points[1:] + points[:-1]) * np.diff(grid)) / 2 / (stop - start))


def supply_power(waves, bench, vdd, mode=0):
    """Average power in mW drawn from vdd and from vdd_array over the chain window (mode 0) or the self-timed
    window (mode 1), each a whole number of cycles."""
    if mode:
        start, stop = stimulus.rising_edge(bench.self_timed_window), stimulus.stop_time(bench)
    elif bench.self_timed_window is not None:
        start, stop = stimulus.window_start(bench), stimulus.rising_edge(bench.self_timed_window)
    else:
        start, stop = stimulus.window_start(bench), stimulus.stop_time(bench)
    core = -vdd * average(waves, "i(vvdd)", start, stop) * 1e3
    array = -vdd * average(waves, "i(vvdd_array)", start, stop) * 1e3
    return core, array


def array_current(waves, bench):
    """Average current in uA drawn from vdd_array over the window."""
    start, stop = stimulus.window_start(bench), stimulus.stop_time(bench)
    return -average(waves, "i(vvdd_array)", start, stop) * 1e6


def weak_reads(bench):
    """Read cycles of the weak cell's word, which the self-timed figures of the ordinary reads leave out."""
    return tuple(cycle for cycle, operation, address, _ in stimulus.replay(bench)
                 if operation == "read" and address == stimulus.WEAK_WORD and bench.name == "read_access")


def figures(bench_name, folder, vdd):
    if bench_name not in stimulus.BENCHES:
        raise PostError(f"no macro bench named {bench_name!r}; known: {', '.join(stimulus.BENCHES)}")
    bench = stimulus.BENCHES[bench_name]
    folder = Path(folder)
    waves = read_waves(folder / WAVES)
    times = [stimulus.rising_edge(cycle) for cycle in stimulus.snapshot_cycles(bench)]
    snapshots = read_snapshots(folder / SNAPSHOT, times)

    found = {}
    if bench_name == "read_access":
        weak = weak_reads(bench)
        ordinary = tuple(cycle for cycle in range(len(bench.cycles)) if cycle not in weak)
        found["t_access_ns"] = access_time(waves, bench, vdd, 0)
        found["split_mv"] = latch_split(waves, bench, vdd, 0)
        found["bl_split_mv"] = bitline_split(waves, bench, vdd, 0)
        found["t_wl_sen_ns"] = wordline_to_sense(waves, bench, vdd, 0)
        found["t_sen_dout_ns"] = sense_to_dout(waves, bench, vdd, 0)
        found["self_timed_access_ns"] = access_time(waves, bench, vdd, 1, weak)
        found["self_timed_split_mv"] = latch_split(waves, bench, vdd, 1, weak)
        found["self_timed_bl_split_mv"] = bitline_split(waves, bench, vdd, 1, weak)
        found["self_timed_wl_sen_ns"] = wordline_to_sense(waves, bench, vdd, 1, weak)
        found["self_timed_sen_dout_ns"] = sense_to_dout(waves, bench, vdd, 1, weak)
        found["weak_split_mv"] = latch_split(waves, bench, vdd, 1, ordinary)
        found["weak_access_ns"] = access_time(waves, bench, vdd, 1, ordinary)
        found["replica_lag_ns"] = replica_lag(waves, bench, vdd)
        found["sense_lag_ns"] = sense_lag(waves, bench, vdd)
        found["wl_replica_ns"] = wordline_to_replica(waves, bench, vdd)
        found["we_margin_ns"] = write_close_margin(waves, bench, vdd)
        found["self_timed_we_margin_ns"] = write_close_margin(waves, bench, vdd, 1)
    elif bench_name == "pattern":
        found["bit_errors"] = bit_errors(waves, bench, vdd, 0)
        found["self_timed_bit_errors"] = bit_errors(waves, bench, vdd, 1)
        found["dout_write_changes"] = write_changes(waves, bench, vdd)
    elif bench_name == "power":
        core, array = supply_power(waves, bench, vdd, 0)
        found["p_mw"] = core + array
        found["p_vdd_mw"] = core
        found["p_array_mw"] = array
        core, array = supply_power(waves, bench, vdd, 1)
        found["self_timed_mw"] = core + array
        found["self_timed_vdd_mw"] = core
        found["self_timed_array_mw"] = array
    elif bench_name == "standby":
        found["i_array_ua"] = array_current(waves, bench)
    elif bench_name == "macro_rw":
        found["bit_errors"] = bit_errors(waves, bench, vdd)
    found["midrail_nodes"] = midrail_nodes(snapshots[0], vdd)
    if len(snapshots) > 1:
        found["self_timed_midrail_nodes"] = midrail_nodes(snapshots[1], vdd)
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m sram.macro_post BENCH", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    try:
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        try:
            vdd = float(vdd)
        except (TypeError, ValueError):
            raise PostError(f"SIGNOFF_VDD is {vdd!r}, not a supply in volts") from None
        found = figures(argv[0], folder, vdd)
    except PostError as error:
        print(f"macro_post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
