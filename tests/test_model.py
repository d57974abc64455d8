"""Tests of the margin model's own code: design, fit, moments, Vmin and its reading of simulation output."""

import itertools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram import model, model_bench, snm

ROOT = Path(__file__).resolve().parent.parent
KNOWN = np.arange(1, model.TERMS + 1) * np.array([1, -1] * (model.TERMS // 2)) / 40.0


# design of experiment

def test_design_is_the_six_factor_ccd():
    design = model.central_composite()
    assert design.shape == (45, 6)
    cube, axial = design[:32], design[32:44]
    assert np.all(np.abs(cube) == 1)
    assert np.allclose(np.prod(cube, axis=1), 1)  # F = ABCDE
    assert len({tuple(row) for row in cube}) == 32
    assert np.allclose(np.sort(np.abs(axial).max(axis=1)), 32 ** 0.25)
    assert np.all(design[44] == 0)


def test_cube_keeps_interactions_clear():
    cube = model.basis(model.central_composite()[:32])[:, 1:]
    linear_and_pairs = np.hstack([cube[:, :6], cube[:, 12:]])
    gram = linear_and_pairs.T @ linear_and_pairs
    assert np.allclose(gram, 32 * np.eye(21))


# fit

def test_known_surface_is_recovered_exactly():
    design = model.central_composite()
    truth = model.Surface.from_coefficients(KNOWN)
    surface, residuals = model.fit(design, truth(design))
    assert np.allclose(surface.coefficients(), KNOWN, atol=1e-12)
    assert np.max(np.abs(residuals)) < 1e-12


def test_coefficients_round_trip():
    surface = model.Surface.from_coefficients(KNOWN)
    assert np.allclose(surface.coefficients(), KNOWN)
    assert np.allclose(surface.a, surface.a.T)
    x = np.array([[0.3, -1.2, 0.5, 2.0, -0.7, 0.1]])
    pairs = itertools.combinations(range(6), 2)
    by_hand = KNOWN[0] + KNOWN[1:7] @ x[0] + KNOWN[7:13] @ x[0] ** 2 + sum(c * x[0, i] * x[0, j] for c, (i, j) in zip(KNOWN[13:], pairs))
    assert surface(x)[0] == pytest.approx(by_hand)


def test_too_few_points_are_refused():
    design = model.central_composite()[:20]
    with pytest.raises(model.ModelError, match="rank"):
        model.fit(design, np.zeros(20))


def test_a_response_that_is_not_finite_is_refused():
    design = model.central_composite()
    values = np.zeros(len(design))
    values[3] = np.nan
    with pytest.raises(model.ModelError, match="finite"):
        model.fit(design, values)


# moments

def test_closed_form_moments_match_a_large_sample():
    # a lobe-like surface: 200 mV, tens of mV a sigma, a few mV of curvature and interaction
    coefficients = np.concatenate([[0.2], [0.03, -0.025, 0.02, -0.02, 0.01, -0.008], [-0.004, 0.003, -0.002, 0.002, 0.001, -0.001],
                                   0.002 * np.sin(np.arange(15))])
    surface = model.Surface.from_coefficients(coefficients)
    samples = 1_000_000
    y = surface(np.random.default_rng(3).standard_normal((samples, 6)))
    standard_error = np.std(y) / np.sqrt(samples)
    assert abs(surface.mean() - np.mean(y)) < 4 * standard_error
    assert surface.mean() != pytest.approx(surface.b0, abs=10 * standard_error)  # the trace term matters here
    assert surface.variance() == pytest.approx(np.var(y), rel=1e-2)


def test_linear_surface_moments():
    surface = model.Surface(0.2, np.array([0.03, 0.0, 0.04, 0.0, 0.0, 0.0]), np.zeros((6, 6)))
    assert surface.mean() == pytest.approx(0.2)
    assert surface.variance() == pytest.approx(0.05 ** 2)
    assert surface.cell_sigma() == pytest.approx(4.0)


def test_smaller_lobe_of_two_equal_lobes_is_that_lobe():
    lobe = model.Surface(0.2, np.array([0.03, 0.0, 0.04, 0.0, 0.0, 0.0]), np.zeros((6, 6)))
    assert model.smaller_lobe_sigma(lobe, lobe) == pytest.approx(4.0, rel=1e-2)


def test_smaller_lobe_reads_higher_than_either_lobe_alone_for_mirrored_lobes():
    q0 = model.Surface(0.2, np.array([0.03, -0.03, 0.02, -0.02, 0.0, 0.0]), np.zeros((6, 6)))
    q1 = model.Surface(0.2, -q0.b, np.zeros((6, 6)))
    assert model.smaller_lobe_sigma(q0, q1) > q0.cell_sigma()


# Vmin

def test_vmin_interpolates_a_known_crossing():
    found = model.vmin([1.95, 1.5, 1.2, 1.0], [8.0, 6.0, 5.0, 4.0])
    assert found.volts == pytest.approx(1.1)
    assert found.below is None and found.above is None


def test_vmin_takes_supplies_in_either_order():
    supplies, sigmas = [1.0, 1.2, 1.5, 1.95], [3.5, 5.1, 6.0, 8.0]
    forward = model.vmin(supplies, sigmas)
    backward = model.vmin(supplies[::-1], sigmas[::-1])
    assert forward.volts == pytest.approx(1.2 - 0.2 * 0.6 / 1.6)
    assert backward.volts == pytest.approx(forward.volts)


def test_vmin_not_bracketed_gives_a_bound():
    above_everywhere = model.vmin([1.2, 1.5, 1.8], [6.0, 7.0, 8.0])
    assert above_everywhere.volts is None and above_everywhere.below == pytest.approx(1.2)
    below_everywhere = model.vmin([1.2, 1.5, 1.8], [3.0, 3.5, 4.0])
    assert below_everywhere.volts is None and below_everywhere.above == pytest.approx(1.8)


def test_vmin_needs_two_supplies():
    with pytest.raises(model.ModelError):
        model.vmin([1.5], [6.0])
    with pytest.raises(model.ModelError):
        model.vmin([1.5, 1.2], [6.0, float("nan")])


# reading what ngspice wrote

CELL = """* bitcell
.subckt bitcell bl blb wl q qb vdd vss
xpg1 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.500 l=0.150
xpg2 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.500 l=0.150
xpd1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.630 l=0.150
xpd2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.630 l=0.150
xpu1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
xpu2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.150
.ends bitcell
"""


def test_cell_devices_read_sizes():
    devices = model_bench.cell_devices(CELL)
    assert list(devices) == list(model_bench.INSTANCES)
    assert devices["xpd1"].width == pytest.approx(0.63)
    assert devices["xpu2"].model == "sky130_fd_pr__pfet_01v8"


def test_cell_without_a_device_fails():
    with pytest.raises(model.ModelError, match="xpu2"):
        model_bench.cell_devices(CELL.replace("xpu2", "* xpu2"))
    with pytest.raises(model.ModelError, match="no subcircuit"):
        model_bench.cell_devices(CELL.replace("bitcell", "nocell"))


def write_sweep(path, wordline, *columns):
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in zip(wordline, *columns)) + "\n")


def test_write_margin_of_a_known_flip(tmp_path):
    wordline = np.linspace(0, 2.1, 1051)
    flips = (0.9, 1.1)
    q2 = np.where(wordline < flips[0], 1.5, 0.0) + 0.0
    qb2 = 1.5 - q2
    qb3 = np.where(wordline < flips[1], 1.5, 0.0)
    q3 = 1.5 - qb3
    write_sweep(tmp_path / "w0.txt", wordline, q2, qb2, q3, qb3)
    (side1, side2), = model_bench.write_margins(tmp_path, 1.5, 1)
    assert side1 == pytest.approx(1.5 - flips[0], abs=0.002)
    assert side2 == pytest.approx(1.5 - flips[1], abs=0.002)


def test_write_without_a_flip_fails(tmp_path):
    wordline = np.linspace(0, 2.1, 1051)
    high, low = np.full_like(wordline, 1.5), np.zeros_like(wordline)
    write_sweep(tmp_path / "w0.txt", wordline, high, low, low, high)
    with pytest.raises(model.ModelError, match="never flips"):
        model_bench.write_margins(tmp_path, 1.5, 1)


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(snm.ButterflyError, match="no such file"):
        model_bench.read_lobes(tmp_path, 1)
    (tmp_path / "w0.txt").write_text("0.0 1.5 0.0 0.0 1.5\n0.1 1.5 oops 0.0 1.5\n")
    with pytest.raises(snm.ButterflyError, match="not a row of numbers"):
        model_bench.write_margins(tmp_path, 1.5, 1)
    (tmp_path / "w0.txt").write_text("0.0 1.5 0.0\n")
    with pytest.raises(snm.ButterflyError, match="columns"):
        model_bench.write_margins(tmp_path, 1.5, 1)


def test_bench_outside_signoff_says_so(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "sram.model_bench"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "signoff command bench" in done.stderr


def test_failed_simulation_exits_non_zero(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    header = tmp_path / "header.spice"
    header.write_text("* no models, so ngspice cannot find the devices\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, "-m", "sram.model_bench"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "error: model" in done.stderr
    assert "snm_error_mv" not in done.stdout
