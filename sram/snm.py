"""Static noise margin of a 6T cell from its butterfly curves."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT2 = math.sqrt(2.0)
GRID_POINTS = 2001


class ButterflyError(ValueError):
    """The curves cannot give a margin: missing, garbled or not a butterfly."""


@dataclass(frozen=True)
class Lobes:
    q0: float  # lobe of the state q = 0 (upper left), volts, negative once gone
    q1: float  # lobe of the state q = 1 (lower right)

    @property
    def snm(self):
        return min(self.q0, self.q1)


def _rotated(points, name):
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 3:
        raise ButterflyError(f"curve {name} needs three or more (q, qb) points, got shape {points.shape}")
    if not np.all(np.isfinite(points)):
        raise ButterflyError(f"curve {name} holds a value that is not finite")
    u = (points[:, 0] - points[:, 1]) / ROOT2
    v = (points[:, 0] + points[:, 1]) / ROOT2
    if u[-1] < u[0]:
        u, v = u[::-1], v[::-1]
    if np.any(np.diff(u) <= 0):
        raise ButterflyError(f"curve {name} is not single valued in the turned axes (is it an inverter's transfer curve?)")
    return u, v


def _separation(curve_a, curve_b):
    """u, vA(u), vB(u) on a common grid of the turned axes."""
    ua, va = _rotated(curve_a, "A")
    ub, vb = _rotated(curve_b, "B")
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not high > low:
        raise ButterflyError("the two curves share no range in the turned axes")
    u = np.linspace(low, high, GRID_POINTS)
    return u, np.interp(u, ua, va), np.interp(u, ub, vb)


def _lobe_peaks(d):
    """Grid indices of the q0 and q1 lobes' largest separations.

    We take the larger lobe first, because its peak is always a real lobe, and
    look for the other one only beyond that peak. Otherwise the corner past a
    stable point, where d has the other sign by a few millivolts, would be
    taken for a lobe.
    """
    if np.all(d > 0) or np.all(d < 0):
        raise ButterflyError("the curves never cross, so they are not the two halves of one cell")
    peak_q0, peak_q1 = int(np.argmax(d)), int(np.argmin(d))
    if d[peak_q0] >= -d[peak_q1]:
        return peak_q0, peak_q0 + int(np.argmin(d[peak_q0:]))
    return int(np.argmax(d[:peak_q1 + 1])), peak_q1


def lobes(curve_a, curve_b):
    """Signed lobe sizes in volts. curve_a: (q, qb) with q forced; curve_b: (q, qb) with qb forced.

    In axes turned by 45 degrees (u along q = -qb, v along q = qb) both curves
    are single valued, and d(u) = vA(u) - vB(u). The lobe of q = 0 is where
    d > 0 and the lobe of q = 1 where d < 0. The side of the largest square in
    a lobe is its largest |d| over sqrt(2). A lobe that is gone gets a negative
    size, the smallest separation of the curves where it used to be.
    """
    _, va, vb = _separation(curve_a, curve_b)
    d = va - vb
    q0, q1 = _lobe_peaks(d)
    return Lobes(float(d[q0] / ROOT2), float(-d[q1] / ROOT2))


def squares(curve_a, curve_b):
    """For each lobe (q0, q1), the two ends of its largest square's diagonal as (q, qb) points."""
    u, va, vb = _separation(curve_a, curve_b)
    found = []
    for peak in _lobe_peaks(va - vb):
        ends = [((u[peak] + v) / ROOT2, (v - u[peak]) / ROOT2) for v in (va[peak], vb[peak])]
        found.append(tuple(ends))
    return tuple(found)


def read_wrdata(path, columns=(1, 3)):
    """(q, qb) points from an ngspice wrdata file of v(q) and v(qb)."""
    path = Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path}: no such file (did the sweep run?)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ButterflyError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) <= max(columns):
            raise ButterflyError(f"{path}:{number}: {len(values)} columns, {max(columns) + 1} needed")
        rows.append([values[column] for column in columns])
    if not rows:
        raise ButterflyError(f"{path}: empty")
    return np.array(rows)


def lobes_from_files(path_a, path_b):
    return lobes(read_wrdata(path_a), read_wrdata(path_b))
