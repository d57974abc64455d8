"""Second-order response surfaces of the cell's read lobes and write trip points over its six threshold deviations."""

import itertools
import math
from dataclasses import dataclass

import numpy as np

FACTORS = 6
TERMS = (FACTORS + 1) * (FACTORS + 2) // 2  # 28
CELL_SIGMA_LIMIT = 4.5


class ModelError(RuntimeError):
    pass


# design of experiment

def central_composite(factors=FACTORS):
    """Circumscribed central composite design in units of each factor's sigma.

    The cube is the half fraction 2^(k-1) whose last factor is the product of
    the others (resolution VI for six factors), so every two-factor interaction
    is clear of the main effects and of each other. The axial points sit at the
    rotatable distance alpha = (cube runs)^(1/4), and one centre run completes
    it: 32 + 12 + 1 = 45 runs for six factors.
    """
    base = np.array(list(itertools.product((-1.0, 1.0), repeat=factors - 1)))
    cube = np.hstack([base, np.prod(base, axis=1, keepdims=True)])
    alpha = len(cube) ** 0.25
    axial = np.vstack([sign * alpha * np.eye(factors)[i] for i in range(factors) for sign in (-1.0, 1.0)])
    return np.vstack([cube, axial, np.zeros((1, factors))])


def basis(points):
    """Rows of [1, x_i, x_i^2, x_i x_j (i < j)] for each point."""
    points = np.atleast_2d(np.asarray(points, dtype=float))
    pairs = list(itertools.combinations(range(points.shape[1]), 2))
    columns = [np.ones(len(points))] + [points[:, i] for i in range(points.shape[1])]
    columns += [points[:, i] ** 2 for i in range(points.shape[1])]
    columns += [points[:, i] * points[:, j] for i, j in pairs]
    return np.column_stack(columns)


# the surface y = b0 + b.x + x'Ax

@dataclass(frozen=True)
class Surface:
    b0: float
    b: np.ndarray
    a: np.ndarray  # symmetric: a[i][i] = beta_ii, a[i][j] = beta_ij / 2

    @classmethod
    def from_coefficients(cls, coefficients, factors=FACTORS):
        coefficients = np.asarray(coefficients, dtype=float)
        if len(coefficients) != (factors + 1) * (factors + 2) // 2:
            raise ModelError(f"{len(coefficients)} coefficients for {factors} factors")
        b = coefficients[1:factors + 1]
        a = np.diag(coefficients[factors + 1:2 * factors + 1])
        for value, (i, j) in zip(coefficients[2 * factors + 1:], itertools.combinations(range(factors), 2)):
            a[i, j] = a[j, i] = value / 2
        return cls(float(coefficients[0]), b, a)

    def coefficients(self):
        pairs = itertools.combinations(range(len(self.b)), 2)
        return np.concatenate([[self.b0], self.b, np.diag(self.a), [2 * self.a[i, j] for i, j in pairs]])

    def __call__(self, points):
        points = np.atleast_2d(np.asarray(points, dtype=float))
        return self.b0 + points @ self.b + np.einsum("ni,ij,nj->n", points, self.a, points)

    def mean(self):
        """E[y] for x ~ N(0, I): b0 + trace(A)."""
        return self.b0 + float(np.trace(self.a))

    def variance(self):
        """Var[y] for x ~ N(0, I): |b|^2 + 2 trace(A^2)."""
        return float(self.b @ self.b + 2 * np.trace(self.a @ self.a))

    def cell_sigma(self):
        return self.mean() / math.sqrt(self.variance())


def fit(points, values):
    """Least-squares surface through the design's responses, with its residuals."""
    points = np.atleast_2d(np.asarray(points, dtype=float))
    matrix = basis(points)
    values = np.asarray(values, dtype=float)
    if len(values) != len(matrix):
        raise ModelError(f"{len(values)} responses for {len(matrix)} design points")
    if not np.all(np.isfinite(values)):
        raise ModelError("a response is not finite")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ModelError(f"the design gives rank {rank}, {matrix.shape[1]} coefficients needed")
    surface = Surface.from_coefficients(coefficients, points.shape[1])
    return surface, values - matrix @ coefficients


# cell sigma

def smaller_lobe_sigma(lobe_q0, lobe_q1, samples=200_000, seed=7):
    """Mean over sigma of min(q0, q1), from a fixed-seed Gaussian sample of the two surfaces.

    The minimum of two quadratics has no closed form, and its spread is skewed.
    """
    x = np.random.default_rng(seed).standard_normal((samples, len(lobe_q0.b)))
    smaller = np.minimum(lobe_q0(x), lobe_q1(x))
    return float(np.mean(smaller) / np.std(smaller))


@dataclass(frozen=True)
class Crossing:
    """Where cell sigma falls to the limit: a supply, or a bound when the supplies do not bracket it."""
    volts: float | None = None
    below: float | None = None  # every supply run is above the limit: Vmin lies below this one
    above: float | None = None  # every supply run is below the limit: Vmin lies above this one


def vmin(supplies, sigmas, limit=CELL_SIGMA_LIMIT):
    """The highest supply at which cell sigma falls to the limit, by linear interpolation."""
    if len(supplies) != len(sigmas) or len(supplies) < 2:
        raise ModelError("Vmin needs two or more supplies, each with its cell sigma")
    order = np.argsort(supplies)[::-1]
    volts = np.asarray(supplies, dtype=float)[order]
    sigma = np.asarray(sigmas, dtype=float)[order]
    if not np.all(np.isfinite(sigma)):
        raise ModelError("a cell sigma is not finite")
    if sigma[0] < limit:
        return Crossing(above=float(volts[0]))
    for high in range(len(volts) - 1):
        if sigma[high] >= limit > sigma[high + 1]:
            share = (sigma[high] - limit) / (sigma[high] - sigma[high + 1])
            return Crossing(volts=float(volts[high] + share * (volts[high + 1] - volts[high])))
    return Crossing(below=float(volts[-1]))
