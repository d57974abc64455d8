"""Curves of the datasheet, from a sign-off run's folders and the margin model's records in them."""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

from . import macro_post, snm, stimulus
from .model import CELL_SIGMA_LIMIT

BUTTERFLY = Path("spec/read_snm/sf_temp_125_vdd_1.5")
READ_ACCESS = Path("spec/read_access/ss_temp_-40_vdd_1.5")
MODEL = Path("spec/model")
VALUES = Path("spec/values.csv")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:orange", "fs": "tab:green"}
DPI = 100


class DatasheetError(RuntimeError):
    pass


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def run_value(run, row, where):
    """One value of the run's spec/values.csv, so that a curve can be held to the figure the run judged."""
    path = run / VALUES
    try:
        with path.open() as stream:
            found = [float(line["value"]) for line in csv.DictReader(stream) if line["row"] == row and line["where"] == where]
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if len(found) != 1:
        raise DatasheetError(f"{path} holds {len(found)} values of {row} at {where}, not one")
    return found[0]


def butterfly(run, out):
    folder = run / BUTTERFLY
    curve_a = snm.read_wrdata(folder / "butterfly_a.txt")
    curve_b = snm.read_wrdata(folder / "butterfly_b.txt")
    lobes = snm.lobes(curve_a, curve_b)
    judged = run_value(run, "read_snm", "sf temp=125 vdd=1.5")
    if abs(1e3 * lobes.snm - judged) > 0.01:
        raise DatasheetError(f"the butterfly files give {1e3 * lobes.snm:.3f} mV, the run judged {judged} mV")
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(4.6, 4.4), dpi=DPI)
    axes.plot(curve_a[:, 0], curve_a[:, 1], color="tab:blue", label="q forced, qb")
    axes.plot(curve_b[:, 0], curve_b[:, 1], color="tab:red", label="qb forced, q")
    for (start, end), size in zip(snm.squares(curve_a, curve_b), (lobes.q0, lobes.q1)):
        q = [start[0], end[0], end[0], start[0], start[0]]
        qb = [start[1], start[1], end[1], end[1], start[1]]
        axes.plot(q, qb, color="grey", linewidth=1)
        axes.annotate(f"{1e3 * size:.0f} mV", (max(start[0], end[0]), max(start[1], end[1])), fontsize=8,
                      xytext=(3, 3), textcoords="offset points")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title(f"Read butterfly, sf, 125 C, 1.5 V: read SNM {1e3 * lobes.snm:.1f} mV", fontsize=9)
    axes.set_aspect("equal")
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_butterfly.png")
    plt.close(figure)
    return lobes


def model_records(run):
    records = {}
    for corner in CORNERS:
        path = run / MODEL / corner / "model.json"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: the model bench did not run at {corner}")
        try:
            records[corner] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
    return records


def margins(records, out):
    plt = _pyplot()
    figure, (snm_axes, sigma_axes) = plt.subplots(1, 2, figsize=(9.6, 4.0), dpi=DPI)
    for corner, record in records.items():
        rows = sorted(record["supplies"], key=lambda row: row["vdd"])
        volts = [row["vdd"] for row in rows]
        label = f"{corner}, {record['temp_c']:g} C"
        snm_axes.plot(volts, [row["read_snm_mv"] for row in rows], "o-", markersize=3, color=COLOURS[corner], label=label)
        sigma_axes.plot(volts, [row["sigma_lobe"] for row in rows], "o-", markersize=3, color=COLOURS[corner], label=f"{label}, each lobe")
        sigma_axes.plot(volts, [row["sigma_smaller"] for row in rows], "--", color=COLOURS[corner], linewidth=1)
        crossing = record["vmin_v"]["sigma_lobe"]["volts"]
        if crossing is not None:
            sigma_axes.plot([crossing], [CELL_SIGMA_LIMIT], "v", color=COLOURS[corner], markersize=7)
    snm_axes.axhline(120, color="grey", linestyle=":")
    snm_axes.axvspan(1.5, 1.95, color="grey", alpha=0.1)
    snm_axes.set_xlabel("supply (V)")
    snm_axes.set_ylabel("read SNM (mV)")
    snm_axes.set_title("Read SNM, model at zero deviation", fontsize=9)
    snm_axes.legend(fontsize=7)
    sigma_axes.axhline(CELL_SIGMA_LIMIT, color="grey", linestyle=":")
    sigma_axes.axvspan(1.5, 1.95, color="grey", alpha=0.1)
    sigma_axes.set_xlabel("supply (V)")
    sigma_axes.set_ylabel("read cell sigma (mean / sigma)")
    sigma_axes.set_title("Cell sigma: each lobe (solid, Vmin marked), smaller lobe (dashed)", fontsize=9)
    for axes in (snm_axes, sigma_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_margins.png")
    plt.close(figure)


def read_access(run, out):
    """Reads of words 5 and 10 in chain mode (left) and self-timed (right), with the replica's nets."""
    waves = macro_post.read_waves(run / READ_ACCESS / macro_post.WAVES)
    access = {mode: run_value(run, row, "ss temp=-40 vdd=1.5")
              for mode, row in ((0, "read_access"), (1, "read_access_self_timed"))}
    bench = stimulus.BENCHES["read_access"]
    firsts = {0: bench.window, 1: bench.self_timed_window + 1}
    plt = _pyplot()
    panels = (
        (("clk", "clk"), ("xmem.wl5", "wl5"), ("xmem.wl10", "wl10"), ("replica_wl", "rwl")),
        (("last_bl", "bl"), ("last_blb", "blb"), ("last_sl", "sl"), ("last_slb", "slb")),
        (("last_sen", "sen"), ("xmem.sen_replica", "sen_replica"), (f"dout{stimulus.SENSED_COLUMN}", f"dout{stimulus.SENSED_COLUMN}")),
    )
    figure, grid = plt.subplots(len(panels), 2, figsize=(9.6, 5.8), dpi=DPI, sharey=True)
    for mode, column in ((0, 0), (1, 1)):
        first = stimulus.rising_edge(firsts[mode])
        start, stop = first - 2, first + 2 * stimulus.PERIOD_NS - 8
        shown = (waves["time"] >= start) & (waves["time"] <= stop)
        time = waves["time"][shown]
        for row, panel in enumerate(panels):
            axes = grid[row][column]
            for name, label in panel:
                axes.plot(time, waves[name][shown], label=label, linewidth=1)
            axes.legend(fontsize=7, ncol=4, loc="center right")
            axes.grid(alpha=0.3)
            if column == 0:
                axes.set_ylabel("V")
        words = "chain" if mode == 0 else "self-timed"
        grid[0][column].set_title(f"{words}: reads of words 5 and 10, read access {access[mode]:.2f} ns", fontsize=9)
        grid[-1][column].set_xlabel("time (ns)")
    figure.suptitle(f"ss, -40 C, 1.5 V, extracted column, replica and decoder, bit {stimulus.SENSED_COLUMN} "
                    "(access is the worst bit and polarity)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_read_access.png")
    plt.close(figure)


def _crossing(found):
    if found["volts"] is not None:
        return f"{found['volts']:.3f} V"
    if found["below"] is not None:
        return f"below {found['below']:.2f} V"
    return f"above {found['above']:.2f} V"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/sram16x16", help="a sign-off run's folder")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        lobes = butterfly(run, out)
        records = model_records(run)
        margins(records, out)
        read_access(run, out)
    except (OSError, KeyError, DatasheetError, snm.ButterflyError, macro_post.PostError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    print(f"read SNM at sf, 125 C, 1.5 V: {1e3 * lobes.snm:.1f} mV")
    for corner, record in records.items():
        forms = [f"{_crossing(record['vmin_v'][form])} ({words})" for form, words in (("sigma_lobe", "each lobe"), ("sigma_smaller", "smaller lobe"))]
        print(f"{corner}, {record['temp_c']:g} C: Vmin {', '.join(forms)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
