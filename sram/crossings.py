"""Each block's shortest bench once at the corner crossings of the supply and temperature ranges."""

import argparse
import csv
import datetime
import os
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram16x16.toml"


@dataclass(frozen=True)
class Crossing:
    corner: str
    vdd: float
    temp: int

    @property
    def label(self):
        return f"{self.corner}, {self.vdd:g} V, {self.temp} C"

    @property
    def folder(self):
        return f"{self.corner}_{self.vdd:g}v_{self.temp}c"


@dataclass(frozen=True)
class Figure:
    block: str
    bench: str
    name: str
    unit: str
    row: str = None  # the row whose limit the figure is held to, read from values.csv
    own_check: str = None  # what the bench checks itself, failing the run otherwise


# Slow and cold at both supplies, fast and hot at the low supply, and the two
# skews at the high supply at both ends.
CROSSINGS = (
    Crossing("ss", 1.5, -40),
    Crossing("ss", 1.95, -40),
    Crossing("ff", 1.5, 125),
    Crossing("fs", 1.95, -40),
    Crossing("fs", 1.95, 125),
    Crossing("sf", 1.95, -40),
    Crossing("sf", 1.95, 125),
)

READ_PATH = "row decoder, precharge, write driver, sense timing"
SELF_TIMED_PATH = "replica column, self-timed sense"
FIGURES = (
    Figure("bitcell", "read_snm", "snm_mv", "mV", "read_snm"),
    Figure("bitcell", "write_margin", "wm_mv", "mV", "write_margin"),
    Figure("sense amplifier", "sa_offset", "offset_mv", "mV",
           own_check="latch resolved at both end points, dout followed it"),
    Figure(READ_PATH, "read_access", "t_access_ns", "ns", "read_access"),
    Figure(READ_PATH, "read_access", "split_mv", "mV", "latch_split"),
    Figure(READ_PATH, "read_access", "midrail_nodes", "", "midrail_read_access"),
    Figure(READ_PATH, "read_access", "t_wl_sen_ns", "ns"),
    Figure(READ_PATH, "read_access", "bl_split_mv", "mV"),
    Figure(READ_PATH, "read_access", "we_margin_ns", "ns", "write_close_margin"),
    Figure(SELF_TIMED_PATH, "read_access", "self_timed_access_ns", "ns", "read_access_self_timed"),
    Figure(SELF_TIMED_PATH, "read_access", "self_timed_split_mv", "mV", "self_timed_latch_split"),
    Figure(SELF_TIMED_PATH, "read_access", "weak_split_mv", "mV", "weak_cell_latch_split"),
    Figure(SELF_TIMED_PATH, "read_access", "replica_lag_ns", "ns", "replica_wordline_lag"),
    Figure(SELF_TIMED_PATH, "read_access", "sense_lag_ns", "ns", "sense_enable_lag"),
    Figure(SELF_TIMED_PATH, "read_access", "self_timed_wl_sen_ns", "ns"),
)
BENCHES = tuple(dict.fromkeys(figure.bench for figure in FIGURES))

PASSIVES = ("The macro holds no resistor or capacitor of the kit (its only capacitors are the extracted wire "
            "of the column, the replica column and the decoder, and the replica's rwl load is PMOS gates), so no "
            "crossing of passives against transistors applies.")

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class CrossingError(RuntimeError):
    """A figure of a crossing run cannot be read."""


@dataclass
class Result:
    figure: Figure
    crossing: Crossing
    command: str
    date: str
    value: float = None
    limit: str = ""
    worked: bool = None  # None where no row bounds the figure
    problem: str = ""


# rows and their limits

def load_rows(config=CONFIG):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    rows = {}
    pending = [ROOT / config]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        rows.update({row["name"]: row for row in data.get("spec", [])})
        included = data.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
    return rows


def judge(value, row):
    """Whether value meets the row's min and max, and the limit in words."""
    words, met = [], True
    if "min" in row:
        words.append(f"at least {row['min']:g}")
        met = met and value >= row["min"]
    if "max" in row:
        words.append(f"at most {row['max']:g}")
        met = met and value <= row["max"]
    if not words:
        raise CrossingError(f"row {row['name']} has no limit")
    return met, " and ".join(words)


# one run of one bench

def command(bench, crossing, folder, config=CONFIG):
    return ["signoff", "sim", config, bench, "--corner", crossing.corner, "--at", f"vdd={crossing.vdd:g}",
            "--at", f"temp={crossing.temp}", "--samples", "0", "--out", str(folder), "-j", "1"]


def read_values(folder):
    """values.csv of a signoff sim run: row name to a list of (where, value)."""
    path = Path(folder, "spec", "values.csv")
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                found.setdefault(line["row"], []).append((line["where"], float(line["value"])))
            except (KeyError, TypeError, ValueError):
                raise CrossingError(f"{path} holds a line that is not a row, place and number: {line}") from None
    return found


def read_printed(folder, bench):
    """Figures printed as 'name = number' by the one run of a bench, in its deck's and its post's logs."""
    runs = sorted(path for path in Path(folder, "spec", bench).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise CrossingError(f"{folder}/spec/{bench} holds {len(runs)} runs, not one")
    found = {}
    for log in ("run.log", "post.log"):
        path = runs[0] / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match:
                name, value = match.group(1), float(match.group(2))
                if found.get(name, value) != value:
                    raise CrossingError(f"{runs[0]} prints {name} twice with different values")
                found[name] = value
    return found


def figure_value(figure, folder):
    """A row's figure from values.csv, or a printed one from the run's logs."""
    if figure.row:
        places = read_values(folder).get(figure.row, [])
        if len(places) != 1:
            raise CrossingError(f"{folder}/spec/values.csv holds {len(places)} values of row {figure.row}, not one")
        return places[0][1]
    printed = read_printed(folder, figure.bench)
    if figure.name not in printed:
        raise CrossingError(f"the {figure.bench} run in {folder} printed no {figure.name}")
    return printed[figure.name]


def results_of(bench, crossing, folder, command_line, date, rows):
    found = []
    for figure in (figure for figure in FIGURES if figure.bench == bench):
        result = Result(figure, crossing, command_line, date)
        try:
            result.value = figure_value(figure, folder)
            if figure.row:
                if figure.row not in rows:
                    raise CrossingError(f"no row {figure.row} in {CONFIG}")
                result.worked, result.limit = judge(result.value, rows[figure.row])
            elif figure.own_check:
                result.worked, result.limit = True, figure.own_check
        except CrossingError as error:
            result.worked, result.problem = False, str(error)
        found.append(result)
    return found


def run_one(bench, crossing, build, rows):
    folder = Path(build).resolve() / f"{crossing.folder}_{bench}"
    line = command(bench, crossing, os.path.relpath(folder, ROOT))
    date = datetime.date.today().isoformat()
    done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    results = results_of(bench, crossing, folder, shlex.join(line), date, rows)
    if done.returncode != 0:
        for result in results:
            if result.value is None:
                result.problem += f" (signoff sim exited with {done.returncode}, see {folder}/sim.log)"
    return results


# the document

def _number(value, unit):
    if unit == "ns":
        return f"{value:.2f}"
    if unit == "mV":
        return f"{value:.0f}" if abs(value) >= 10 else f"{value:.2f}"
    return f"{value:g}"


def _figure_text(result):
    if result.value is None:
        return f"{result.figure.name} not measured"
    unit = f" {result.figure.unit}" if result.figure.unit else ""
    return f"{result.figure.name} = {_number(result.value, result.figure.unit)}{unit}"


def _worked_text(result):
    if result.problem:
        return f"no: {result.problem}"
    if result.worked is None:
        return "recorded, no row"
    return f"{'yes' if result.worked else 'no'} ({result.limit})"


def _cell(texts):
    """A list-table cell of one line per text."""
    if len(texts) == 1:
        return texts[0]
    return "\n       ".join(f"| {text}" for text in texts)


INTRODUCTION = (
    "The sign-off corners pair each process corner with one supply and one temperature. Here each block's "
    "shortest bench is run once, with no mismatch, at crossings of the specification's ranges (1.5 to 1.95 V, "
    "-40 to 125 C): slow and cold at both supplies, fast and hot at the low supply, and both skews at the high "
    "supply at both temperature ends. Of these, only ss at 1.5 V and -40 C is also a sign-off corner. The longer "
    "macro benches (pattern, power, standby) and mismatch samples are not run here.",

    "A figure has worked when it meets the limit of the row it stands for, although the sign-off holds that "
    "row at its own corners only. The sense amplifier bench fails its run unless the latch resolves at both end "
    "points of its search and dout follows it, so a printed offset means that it worked. The read path's "
    "tracking figures (t_wl_sen_ns and self_timed_wl_sen_ns, from the read wordline to sense enable in each "
    "mode, and bl_split_mv, the bitline split at sense enable) have no row and are recorded for comparison. "
    "The replica column is judged here through the self-timed figures of the read_access runs, which read "
    "with it in place; its own replica_rw bench is not run at the crossings.",
)


def table_text(results, passives=PASSIVES):
    paragraphs = INTRODUCTION + (
        "read_snm, write_margin and sa_offset run on the schematic bitcell and sense amplifier, as their rows "
        "do in the sign-off. read_access runs with the drawn column, extracted, in all 16 places, the drawn "
        "replica column and the drawn decoder, both extracted. Each line names the command "
        "and date of its run, and "
        "``make crossings`` runs them all again.",
    )
    lines = [".. Generated by python3 -m sram.crossings (make crossings). Do not edit.", "",
             "Corner crossings", "================", ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 100) + [""]
    lines += [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Block"] + [f"     - {name}" for name in ("Bench", "Condition", "Figure", "Worked", "Run")]

    runs = {}
    for result in results:
        runs.setdefault((result.crossing, result.figure.bench), []).append(result)
    for found in runs.values():
        first = found[0]
        cells = (first.figure.block, first.figure.bench, first.crossing.label,
                 _cell([_figure_text(result) for result in found]), _cell([_worked_text(result) for result in found]),
                 f"``{first.command}`` ({first.date})")
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]

    lines += ["", "Passives against transistors", "----------------------------", ""]
    lines += textwrap.wrap(passives, 100)
    lines += ["", "Misses", "------", ""]
    missed = [result for result in results if result.worked is False]
    if missed:
        lines += [f"* {result.figure.bench} at {result.crossing.label}: {_figure_text(result)}, {_worked_text(result)}"
                  for result in missed]
    else:
        lines.append("Every figure with a row met it at every crossing above.")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sram.crossings", description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "crossings", help="folder for the runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossings.rst", help="document to write")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, each on one core")
    options = parser.parse_args(argv)

    rows = load_rows()
    # macro runs first, because they take a minute or two each and the cell runs a second
    work = [(bench, crossing) for crossing in CROSSINGS for bench in BENCHES]
    work.sort(key=lambda item: item[0] != "read_access")
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        batches = dict(zip(work, pool.map(lambda item: run_one(*item, options.build, rows), work)))
    results = [result for crossing in CROSSINGS for bench in BENCHES for result in batches[bench, crossing]]

    options.out.write_text(table_text(results))
    print(f"wrote {options.out}")
    failed = [result for result in results if result.problem]
    missed = [result for result in results if result.worked is False and not result.problem]
    for result in failed:
        print(f"crossings: {result.figure.bench} at {result.crossing.label}: {result.problem}", file=sys.stderr)
    for result in missed:
        print(f"crossings: {result.figure.bench} {_figure_text(result)} at {result.crossing.label} misses "
              f"{result.limit}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
