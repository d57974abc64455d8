"""Command bench model: fits the margin surfaces of the bitcell at this corner and checks them on the transistors."""

import json
import math
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, model, snm, spice
from .cell import DEVICES

ROOT = Path(__file__).resolve().parent.parent
READ_DECK = ROOT / "benches" / "read_snm.sp"

SUPPLIES = (1.95, 1.8, 1.5, 1.2)
# tried in turn, read only, until the lower end of Vmin is bracketed
LOW_SUPPLIES = (1.1, 1.0, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3)
CHECK_SUPPLY = 1.5
CHECK_SAMPLES = 30
CHECK_SEED = 31

SWEEP_STEP = 0.002
WORDLINE_STEP = 0.002
WORDLINE_OVERDRIVE = 0.6  # past VDD, so that a cell that needs more still gives a negative margin
# The check samples sweep the wordline only this far either side of the
# zero-deviation trip points (about five write sigmas). A sample that is not
# held at the start or not flipped at the end is swept again in full.
CHECK_WINDOW = 0.2
INSTANCES = tuple(instance for instance, *_ in DEVICES)


@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float

    @property
    def sigma_vt(self):
        return kit.sigma_vt(self.model, self.width, self.length)


def cell_devices(text, name="bitcell"):
    """The six devices of the bitcell subcircuit in a netlist, by instance name."""
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not body:
        raise model.ModelError(f"no subcircuit {name} in the netlist")
    found = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        positional = [word for word in words if "=" not in word]
        try:
            found[words[0].lower()] = Device(positional[5], float(sizes["w"]), float(sizes["l"]))
        except (IndexError, KeyError, ValueError):
            raise model.ModelError(f"device line not understood: {line.strip()}") from None
    missing = [instance for instance in INSTANCES if instance not in found]
    if missing:
        raise model.ModelError(f"the bitcell has no {', '.join(missing)}")
    return {instance: found[instance] for instance in INSTANCES}


# one ngspice process a supply

def _deviations(tops, point, devices):
    lines, undo = [], []
    for instance, sigmas in zip(INSTANCES, point):
        if sigmas == 0:
            continue
        device = devices[instance]
        volts = float(sigmas) * device.sigma_vt
        for top in tops:
            lines += spice.deviation_lines(f"{top}.{instance}", device.model, volts)
            undo += spice.restore_lines(f"{top}.{instance}", device.model, volts)
    return lines, undo


# Each write side is swept in a circuit of its own. With both cells in one
# circuit, the step at which one cell flipped often failed to converge, and the
# solver's restart knocked the other cell over early, by up to 70 mV at fs.
# side, its cell, the node written low and the other one
WRITE_SIDES = ((1, "x2 low high wl q2 qb2 vdd 0 bitcell", "q2", "qb2"),
               (2, "x3 high low wl q3 qb3 vdd 0 bitcell", "qb3", "q3"))


def _write_circuit(vdd, header, netlist, side):
    number, cell, falling, rising = side
    return "\n".join([
        f"margin model write side {number} at {vdd} V",
        f".include {header}",
        f".include {netlist}",
        f"vsup vdd 0 {vdd}",
        "vwl wl 0 0",
        "vlow low 0 0",
        f"vhigh high 0 {vdd}",
        cell,
        f".nodeset v({falling})={vdd} v({rising})=0",
        ".end",
        "",
    ])


def _write_sweeps(side, top, devices, points, check_points):
    """Control lines for one side: a full sweep at each point, then a windowed sweep at each check point."""
    number, cell, falling, rising = side
    instance, nodes = cell.split()[0], f"v({falling}) v({rising})"
    found = [f"source write{number}.cir"]
    windowed = False
    for index, point in enumerate(points):
        apply, undo = _deviations([instance], point, devices)
        found += apply + [f"dc vwl 0 {top:.3f} {WORDLINE_STEP}", f"wrdata w{index}_{number}.txt {nodes}"] + undo
        if len(check_points) and not windowed and not np.any(point):
            windowed = True
            found += [
                f"let held = vecmax(v(wl) * (v({falling}) gt v({rising})))",
                f"let wlstart = held - {CHECK_WINDOW}",
                f"let wlstop = held + {CHECK_WINDOW}",
                "if wlstart lt 0",
                "  let wlstart = 0",
                "end",
                f"if wlstop gt {top:.3f}",
                f"  let wlstop = {top:.3f}",
                "end",
                'set wlstart = "$&wlstart"',
                'set wlstop = "$&wlstop"',
            ]
    for index, point in enumerate(check_points):
        apply, undo = _deviations([instance], point, devices)
        found += apply + [
            f"dc vwl $wlstart $wlstop {WORDLINE_STEP}",
            f"let final = length(v({falling})) - 1",
            f"if v({falling})[0] le v({rising})[0] or v({falling})[final] gt v({rising})[final]",
            f"  dc vwl 0 {top:.3f} {WORDLINE_STEP}",
            "end",
            f"wrdata c{index}_{number}.txt {nodes}",
        ] + undo
    return found


def supply_decks(header, netlist, vdd, devices, read_points, write_points, check_points=()):
    """The read deck, whose control block also loads and runs the write circuits, and those circuits by file name.

    Each fixture is its own circuit, so that a sweep solves only the cell it
    needs. The read sweeps write r<i>_a and r<i>_b, each write side w<i>_<side>
    and its checks c<i>_<side>, in which the node written low comes first.
    """
    top = vdd + WORDLINE_OVERDRIVE
    read = [
        f"margin model read points at {vdd} V",
        f".include {header}",
        f".include {netlist}",
        f"vsup vdd 0 {vdd}",
        f"vwl wl 0 {vdd}",
        f"vbl bl 0 {vdd}",
        f"vblb blb 0 {vdd}",
        "",
        "* one source forces q, then qb",
        "vs s 0 0",
        "rq s q 1e-3",
        "rqb s qb 1e12",
        "x1 bl blb wl q qb vdd 0 bitcell",
        "",
        ".control",
        "set wr_singlescale",
    ]
    for index, point in enumerate(read_points):
        apply, undo = _deviations(["x1"], point, devices)
        read += apply
        read += ["alter rq = 1e-3", "alter rqb = 1e12", f"dc vs 0 {vdd} {SWEEP_STEP}", f"wrdata r{index}_a.txt v(q) v(qb)",
                 "alter rq = 1e12", "alter rqb = 1e-3", f"dc vs 0 {vdd} {SWEEP_STEP}", f"wrdata r{index}_b.txt v(q) v(qb)"]
        read += undo

    if len(check_points) and all(np.any(point) for point in write_points):
        raise model.ModelError("the write checks take their window from a write point without deviations")
    circuits = {}
    if len(write_points):
        for side in WRITE_SIDES:
            circuits[f"write{side[0]}.cir"] = _write_circuit(vdd, header, netlist, side)
            read += _write_sweeps(side, top, devices, write_points, check_points)
    return "\n".join(read + [".endc", ".end", ""]), circuits


def read_lobes(folder, count):
    return [snm.lobes(snm.read_wrdata(folder / f"r{i}_a.txt", (1, 2)), snm.read_wrdata(folder / f"r{i}_b.txt", (1, 2)))
            for i in range(count)]


class Unwritten(model.ModelError):
    """The cell never flips inside the wordline sweep."""


def _first_fall(wordline, difference, path):
    below = np.nonzero(difference <= 0)[0]
    if len(below) == 0:
        raise Unwritten(f"{path}: the cell never flips inside the wordline sweep")
    k = below[0]
    if k == 0:
        raise model.ModelError(f"{path}: the cell holds the wrong state before the wordline opens")
    if np.any(difference[k:] > 0):
        raise model.ModelError(f"{path}: the cell flips back after {wordline[k]:.3f} V, so a sweep point did not converge")
    share = difference[k - 1] / (difference[k - 1] - difference[k])
    return wordline[k - 1] + share * (wordline[k] - wordline[k - 1])


def sweep_margin(path, vdd):
    """VDD minus the wordline voltage at which the write flips the cell, from columns of the node written low and the other."""
    wordline, falling, rising = snm.read_wrdata(path, (0, 1, 2)).T
    if not np.all(np.isfinite([wordline, falling, rising])):
        raise model.ModelError(f"{path}: a value is not finite")
    return vdd - _first_fall(wordline, falling - rising, path)


def write_margins(folder, vdd, count):
    """(side 1, side 2) at each point."""
    return [tuple(sweep_margin(folder / f"w{i}_{side}.txt", vdd) for side, *_ in WRITE_SIDES) for i in range(count)]


def write_error(folder, vdd, sides, points):
    """Largest |surface - transistors| write margin in volts over the check points, each side against its own surface.

    A check cell that never flips, even in the full sweep, has no margin to
    compare, so its error is infinite and the row fails rather than the bench.
    """
    worst = 0.0
    for index, point in enumerate(points):
        for (side, *_), surface in zip(WRITE_SIDES, sides):
            try:
                margin = sweep_margin(folder / f"c{index}_{side}.txt", vdd)
            except Unwritten as error:
                print(f"model: {error}", file=sys.stderr)
                worst = math.inf
                continue
            worst = max(worst, abs(float(surface(point)[0]) - margin))
    return worst


# figures of one supply

@dataclass
class Supply:
    vdd: float
    lobe_q0: model.Surface
    lobe_q1: model.Surface
    residual_mv: float
    write: tuple | None = None  # side 1 and side 2 surfaces
    snm_error_mv: float | None = None
    wm_error_mv: float | None = None

    @property
    def snm_mv(self):
        return 1e3 * min(self.lobe_q0.b0, self.lobe_q1.b0)

    def figures(self):
        q0, q1 = self.lobe_q0.cell_sigma(), self.lobe_q1.cell_sigma()
        found = {"vdd": self.vdd, "read_snm_mv": self.snm_mv, "lobe_q0_mv": 1e3 * self.lobe_q0.b0,
                 "lobe_q1_mv": 1e3 * self.lobe_q1.b0, "sigma_smaller": model.smaller_lobe_sigma(self.lobe_q0, self.lobe_q1),
                 "sigma_lobe_q0": q0, "sigma_lobe_q1": q1, "sigma_lobe": min(q0, q1),
                 "fit_residual_mv": self.residual_mv, "snm_error_mv": self.snm_error_mv,
                 "wm_error_mv": self.wm_error_mv, "write_margin_mv": None, "write_sigma": None}
        if self.write:
            found["write_margin_mv"] = 1e3 * min(side.b0 for side in self.write)
            found["write_sigma"] = min(side.cell_sigma() for side in self.write)
        return found


def run_supply(folder, header, netlist, vdd, devices, with_write, check_points):
    design = model.central_composite()
    reads = np.vstack([design, check_points])
    writes, write_checks = (design, check_points) if with_write else ([], [])
    deck, circuits = supply_decks(header, netlist, vdd, devices, reads, writes, write_checks)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in circuits.items():
        (folder / name).write_text(text)
    spice.run(folder, "points", deck)
    lobes = read_lobes(folder, len(reads))
    fitted = lobes[:len(design)]
    q0, residual_q0 = model.fit(design, [lobe.q0 for lobe in fitted])
    q1, residual_q1 = model.fit(design, [lobe.q1 for lobe in fitted])
    residual = 1e3 * float(np.max(np.abs(np.concatenate([residual_q0, residual_q1]))))
    supply = Supply(vdd, q0, q1, residual)
    if len(check_points):
        transistors = np.array([lobe.snm for lobe in lobes[len(design):]])
        predicted = np.minimum(q0(check_points), q1(check_points))
        supply.snm_error_mv = 1e3 * float(np.max(np.abs(predicted - transistors)))
    if with_write:
        sides = np.array(write_margins(folder, vdd, len(design)))
        supply.write = (model.fit(design, sides[:, 0])[0], model.fit(design, sides[:, 1])[0])
        if len(check_points):
            supply.wm_error_mv = 1e3 * write_error(folder, vdd, supply.write, check_points)
    return supply


def plain_read_snm(folder, header, netlist, vdd):
    """Read SNM from the read_snm bench's own deck at this supply, with the sign-off's header and cell."""
    text = READ_DECK.read_text()
    text = re.sub(r"(?im)^\.lib\s.*$", f".include {header}", text, count=1)
    text = re.sub(r"(?im)^\.include\s+\S*cells/bitcell\.spice\s*$", f".include {netlist}", text)
    if f".include {netlist}" not in text:
        raise model.ModelError(f"{READ_DECK} no longer includes the bitcell where expected")
    text = text.replace("{vdd}", repr(vdd))
    spice.run(folder, "read_snm", text)
    return snm.lobes_from_files(folder / "butterfly_a.txt", folder / "butterfly_b.txt").snm


def _tag(vdd):
    return f"{vdd:.2f}".rstrip("0").replace(".", "v")


def main():
    started = time.time()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run this as a signoff command bench", file=sys.stderr)
        return 2

    try:
        devices = cell_devices(netlist.read_text())
        checks = np.random.default_rng(CHECK_SEED).standard_normal((CHECK_SAMPLES, model.FACTORS))
        supplies = [run_supply(folder / f"vdd_{_tag(vdd)}", header, netlist, vdd, devices, True, checks) for vdd in SUPPLIES]

        figures = [supply.figures() for supply in supplies]
        added = []
        for vdd in LOW_SUPPLIES:
            if max(figures[-1]["sigma_smaller"], figures[-1]["sigma_lobe"]) < model.CELL_SIGMA_LIMIT:
                break
            supply = run_supply(folder / f"vdd_{_tag(vdd)}", header, netlist, vdd, devices, False, checks)
            supplies.append(supply)
            figures.append(supply.figures())
            added.append(vdd)

        check_mv = 1e3 * plain_read_snm(folder / "read_snm", header, netlist, CHECK_SUPPLY)
        at_check = next(supply for supply in supplies if supply.vdd == CHECK_SUPPLY)
    except (OSError, ValueError, model.ModelError, snm.ButterflyError, spice.SpiceError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    volts = [row["vdd"] for row in figures]
    crossings = {form: model.vmin(volts, [row[form] for row in figures]) for form in ("sigma_smaller", "sigma_lobe")}
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {"corner": corner, "process": os.environ.get("SIGNOFF_PROCESS", corner), "temp_c": temp,
              "design_points": len(model.central_composite()), "check_samples": CHECK_SAMPLES, "supplies": figures,
              "added_supplies": added, "vmin_v": {form: crossing.__dict__ for form, crossing in crossings.items()},
              "read_snm_deck_mv": check_mv, "wall_seconds": time.time() - started,
              "cpu_seconds": children.ru_utime + children.ru_stime}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    in_range = [row for row in figures if row["vdd"] >= min(SUPPLIES)]
    print(f"snm_error_mv = {max(row['snm_error_mv'] for row in in_range):.3f}")
    print(f"wm_error_mv = {max(row['wm_error_mv'] for row in in_range):.3f}")
    below = [row["snm_error_mv"] for row in figures if row["vdd"] < min(SUPPLIES)]
    if below:
        print(f"snm_error_below_range_mv = {max(below):.3f}")
    print(f"snm_check_mv = {check_mv - at_check.snm_mv:.3f}")
    for row in figures:
        tag = _tag(row["vdd"])
        print(f"snm_{tag}_mv = {row['read_snm_mv']:.3f}")
        print(f"sigma_smaller_{tag} = {row['sigma_smaller']:.3f}")
        print(f"sigma_lobe_{tag} = {row['sigma_lobe']:.3f}")
        print(f"sigma_q0_{tag} = {row['sigma_lobe_q0']:.3f}")
        print(f"sigma_q1_{tag} = {row['sigma_lobe_q1']:.3f}")
        print(f"fit_residual_{tag}_mv = {row['fit_residual_mv']:.3f}")
        if row["write_margin_mv"] is not None:
            print(f"wm_{tag}_mv = {row['write_margin_mv']:.3f}")
            print(f"write_sigma_{tag} = {row['write_sigma']:.3f}")
    for form, name in (("sigma_smaller", "vmin"), ("sigma_lobe", "vmin_lobe")):
        crossing = crossings[form]
        if crossing.volts is not None:
            print(f"{name}_v = {crossing.volts:.3f}")
        elif crossing.below is not None:
            print(f"{name}_below_v = {crossing.below:.3f}")
        else:
            print(f"{name}_above_v = {crossing.above:.3f}")
    print(f"model_cpu_s = {record['cpu_seconds']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
