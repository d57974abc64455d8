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


def read_snapshot(path, at):
    """Voltage of every storage node at time at (ns), from a first line 'time seconds' and lines of 'node volts'.
    The node names are those of the schematic or of the extracted column, whichever the deck saved."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing: the deck did not write its storage snapshot")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 1:
            raise PostError(f"{path}: {fields[0]} has no value (its measurement failed)")
        if len(fields) == 2:
            try:
                values[fields[0].lower()] = float(fields[1])
            except ValueError:
                raise PostError(f"{path}: {fields[0]} has the value {fields[1]!r}, not a number") from None
    if "time" not in values:
        raise PostError(f"{path} does not say when it was taken")
    if abs(values["time"] * 1e9 - at) > 1e-3:
        raise PostError(f"{path} was taken at {values['time'] * 1e9:g} ns, not at the window start, {at:g} ns")
    names = [stimulus.storage_nodes(netlist) for netlist in stimulus.NETLISTS]
    nodes = max(names, key=lambda candidates: sum(node in values for node in candidates))
    missing = [node for node in nodes if node not in values]
    if missing:
        raise PostError(f"{path} lacks {len(missing)} storage nodes, {missing[0]} first")
    return {node: values[node] for node in nodes}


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


def access_time(waves, bench, vdd):
    """Clock at half swing to dout at half swing in ns, worst over every bit that changes in a read."""
    worst = None
    for cycle, word, held in stimulus.reads(bench):
        clock = _clock_edge(waves, cycle, vdd)
        end = stimulus.rising_edge(cycle) + stimulus.PERIOD_NS
        for bit in range(stimulus.BITS):
            new, old = (word >> bit) & 1, (held >> bit) & 1
            if new == old:
                continue
            at = first_crossing(waves, f"dout{bit}", vdd / 2, clock, end, 1 if new else -1)
            if at is None:
                raise PostError(f"dout{bit} does not {'rise' if new else 'fall'} through half swing in read cycle {cycle}")
            if worst is None or at - clock > worst:
                worst = at - clock
    if worst is None:
        raise PostError(f"bench {bench.name} has no read that changes a dout")
    return worst


def _senses(waves, bench, vdd):
    """(cycle, address, bit read by the last column, time of sen's rising half swing) for every read."""
    found = []
    for cycle, operation, address, word in stimulus.replay(bench):
        if operation != "read":
            continue
        edge = stimulus.rising_edge(cycle)
        at = first_crossing(waves, "last_sen", vdd / 2, edge, edge + stimulus.HALF_NS, 1)
        if at is None:
            raise PostError(f"sen of column {stimulus.SENSED_COLUMN} does not rise through half swing in read cycle {cycle}")
        found.append((cycle, address, (word >> stimulus.SENSED_COLUMN) & 1, at))
    if not found:
        raise PostError(f"bench {bench.name} has no read")
    return found


def _split(waves, bench, vdd, true, complement):
    """true minus complement of the last column when its sen rises through half swing, signed so that a right
    read is positive, in mV, worse of the reads of 0 and of 1."""
    worst = {}
    for _, _, bit, at in _senses(waves, bench, vdd):
        split = sample(waves, true, at) - sample(waves, complement, at)
        split = 1e3 * (split if bit else -split)
        worst[bit] = min(split, worst.get(bit, split))
    return min(worst.values())


def latch_split(waves, bench, vdd):
    return _split(waves, bench, vdd, "last_sl", "last_slb")


def bitline_split(waves, bench, vdd):
    return _split(waves, bench, vdd, "last_bl", "last_blb")


def wordline_to_sense(waves, bench, vdd):
    """Read wordline rising through half swing to sen of the last column doing the same, in ns, shortest of the reads."""
    shortest = None
    for cycle, address, _, sense in _senses(waves, bench, vdd):
        edge = stimulus.rising_edge(cycle)
        rise = first_crossing(waves, f"xmem.wl{address}", vdd / 2, edge, sense, 1)
        if rise is None:
            raise PostError(f"wl{address} does not rise through half swing before sen in read cycle {cycle}")
        if shortest is None or sense - rise < shortest:
            shortest = sense - rise
    return shortest


def bit_errors(waves, bench, vdd):
    """Bits not at their expected valid level at 9.5 and 19.9 ns into every read, each time counted."""
    errors = 0
    for cycle, word, _ in stimulus.reads(bench):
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


def supply_power(waves, bench, vdd):
    """Average power in mW drawn from vdd and from vdd_array over the window, a whole number of cycles."""
    start, stop = stimulus.window_start(bench), stimulus.stop_time(bench)
    core = -vdd * average(waves, "i(vvdd)", start, stop) * 1e3
    array = -vdd * average(waves, "i(vvdd_array)", start, stop) * 1e3
    return core, array


def array_current(waves, bench):
    """Average current in uA drawn from vdd_array over the window."""
    start, stop = stimulus.window_start(bench), stimulus.stop_time(bench)
    return -average(waves, "i(vvdd_array)", start, stop) * 1e6


def figures(bench_name, folder, vdd):
    if bench_name not in stimulus.BENCHES:
        raise PostError(f"no macro bench named {bench_name!r}; known: {', '.join(stimulus.BENCHES)}")
    bench = stimulus.BENCHES[bench_name]
    folder = Path(folder)
    waves = read_waves(folder / WAVES)
    snapshot = read_snapshot(folder / SNAPSHOT, stimulus.window_start(bench))

    found = {}
    if bench_name == "read_access":
        found["t_access_ns"] = access_time(waves, bench, vdd)
        found["split_mv"] = latch_split(waves, bench, vdd)
        found["bl_split_mv"] = bitline_split(waves, bench, vdd)
        found["t_wl_sen_ns"] = wordline_to_sense(waves, bench, vdd)
    elif bench_name == "pattern":
        found["bit_errors"] = bit_errors(waves, bench, vdd)
        found["dout_write_changes"] = write_changes(waves, bench, vdd)
    elif bench_name == "power":
        core, array = supply_power(waves, bench, vdd)
        found["p_mw"] = core + array
        found["p_vdd_mw"] = core
        found["p_array_mw"] = array
    elif bench_name == "standby":
        found["i_array_ua"] = array_current(waves, bench)
    found["midrail_nodes"] = midrail_nodes(snapshot, vdd)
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
