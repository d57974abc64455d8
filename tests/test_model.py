"""Tests of the margin model's own code: design, fit, moments, Vmin and its reading of simulation output."""

import itertools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram import model, model_bench, snm, spice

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


def write_sweep(path, trip, vdd=1.5, step=0.002):
    """One side's sweep whose nodes cross steeply but linearly at trip, so that its margin is exactly vdd - trip."""
    wordline = np.arange(0, vdd + 0.6 + step / 2, step)
    difference = np.clip(100 * (trip - wordline), -vdd, vdd)
    rows = zip(wordline, (vdd + difference) / 2, (vdd - difference) / 2)
    path.write_text("".join(f"{w:.12e} {falling:.12e} {rising:.12e}\n" for w, falling, rising in rows))


def test_write_margin_of_a_known_flip(tmp_path):
    write_sweep(tmp_path / "w0_1.txt", 0.9)
    write_sweep(tmp_path / "w0_2.txt", 1.137)
    (side1, side2), = model_bench.write_margins(tmp_path, 1.5, 1)
    assert side1 == pytest.approx(0.6, abs=1e-6)
    assert side2 == pytest.approx(0.363, abs=1e-6)


def test_write_margin_goes_negative_past_vdd(tmp_path):
    write_sweep(tmp_path / "w0_1.txt", 1.73)
    assert model_bench.sweep_margin(tmp_path / "w0_1.txt", 1.5) == pytest.approx(-0.23, abs=1e-6)


def test_write_without_a_flip_fails(tmp_path):
    write_sweep(tmp_path / "w0_1.txt", 5.0)
    with pytest.raises(model_bench.Unwritten, match="never flips"):
        model_bench.sweep_margin(tmp_path / "w0_1.txt", 1.5)


def test_write_from_the_wrong_state_fails(tmp_path):
    write_sweep(tmp_path / "w0_1.txt", -0.1)
    with pytest.raises(model.ModelError, match="wrong state"):
        model_bench.sweep_margin(tmp_path / "w0_1.txt", 1.5)


def test_write_that_flips_back_fails(tmp_path):
    path = tmp_path / "w0_1.txt"
    write_sweep(path, 1.1)
    rows = path.read_text().splitlines()
    rows[500] = f"{500 * 0.002:.12e} 0 1.5"  # one point flipped 100 mV early, as a failed solver step left it
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(model.ModelError, match="flips back"):
        model_bench.sweep_margin(path, 1.5)


# write surfaces against the transistors

def linear(b0, slopes):
    return model.Surface(b0, np.array(slopes, dtype=float), np.zeros((6, 6)))


SIDES = (linear(0.40, [0.01, 0, 0, 0, 0, 0]), linear(0.30, [0, -0.02, 0, 0, 0, 0]))
POINTS = np.array([[1.0, 0, 0, 0, 0, 0], [0, 1.0, 0, 0, 0, 0]])  # side 1 predicts 0.41, 0.40; side 2 0.30, 0.28


def write_checks(folder, margins, vdd=1.5):
    for index, pair in enumerate(margins):
        for side, margin in zip((1, 2), pair):
            write_sweep(folder / f"c{index}_{side}.txt", vdd - margin, vdd)


def test_write_error_of_known_margins(tmp_path):
    write_checks(tmp_path, [(0.403, 0.298), (0.409, 0.283)])
    assert model_bench.write_error(tmp_path, 1.5, SIDES, POINTS) == pytest.approx(0.009, abs=1e-6)


def test_write_error_holds_each_side_to_its_own_surface(tmp_path):
    write_checks(tmp_path, [(0.41, 0.30), (0.40, 0.28)])
    assert model_bench.write_error(tmp_path, 1.5, SIDES, POINTS) == pytest.approx(0.0, abs=1e-6)
    assert model_bench.write_error(tmp_path, 1.5, SIDES[::-1], POINTS) == pytest.approx(0.12, abs=1e-6)


@pytest.mark.parametrize("margins, worst", [
    ([(0.417, 0.300), (0.400, 0.284)], 0.007),
    ([(0.410, 0.304), (0.393, 0.280)], 0.007),
    ([(0.411, 0.296), (0.400, 0.280)], 0.004),
    ([(0.410, 0.302), (0.401, 0.286)], 0.006),
])
def test_write_error_takes_the_worst_point_and_side(tmp_path, margins, worst):
    write_checks(tmp_path, margins)
    assert model_bench.write_error(tmp_path, 1.5, SIDES, POINTS) == pytest.approx(worst, abs=1e-6)


def test_unwritten_check_cell_gives_an_infinite_error(tmp_path, capsys):
    write_checks(tmp_path, [(0.41, 0.30), (0.40, 0.28)])
    write_sweep(tmp_path / "c1_2.txt", 5.0)
    assert model_bench.write_error(tmp_path, 1.5, SIDES, POINTS) == math.inf
    assert "c1_2.txt: the cell never flips" in capsys.readouterr().err


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(snm.ButterflyError, match="no such file"):
        model_bench.read_lobes(tmp_path, 1)
    with pytest.raises(snm.ButterflyError, match="no such file"):
        model_bench.write_error(tmp_path, 1.5, SIDES, POINTS)
    write_checks(tmp_path, [(0.41, 0.30), (0.40, 0.28)])
    (tmp_path / "c1_1.txt").unlink()
    with pytest.raises(snm.ButterflyError, match="c1_1.txt: no such file"):
        model_bench.write_error(tmp_path, 1.5, SIDES, POINTS)
    (tmp_path / "w0_1.txt").write_text("0.0 1.5 0.0\n0.1 1.5 oops\n")
    with pytest.raises(snm.ButterflyError, match="not a row of numbers"):
        model_bench.write_margins(tmp_path, 1.5, 1)
    (tmp_path / "w0_1.txt").write_text("0.0 1.5\n0.1 1.5\n")
    with pytest.raises(snm.ButterflyError, match="columns"):
        model_bench.write_margins(tmp_path, 1.5, 1)
    (tmp_path / "c1_1.txt").write_text("0.0 1.5 0.0\n0.1 nan 0.0\n0.2 0.0 1.5\n")
    with pytest.raises(model.ModelError, match="not finite"):
        model_bench.write_error(tmp_path, 1.5, SIDES, POINTS)


# the write decks

def test_each_write_side_is_its_own_circuit():
    devices = model_bench.cell_devices(CELL)
    points = np.vstack([np.zeros(6), np.eye(6)[0]])
    deck, circuits = model_bench.supply_decks("h.spice", "c.spice", 1.5, devices, [], points, points)
    assert sorted(circuits) == ["write1.cir", "write2.cir"]
    assert "x2 low high wl q2 qb2 vdd 0 bitcell" in circuits["write1.cir"] and "x3" not in circuits["write1.cir"]
    assert "x3 high low wl q3 qb3 vdd 0 bitcell" in circuits["write2.cir"] and "x2" not in circuits["write2.cir"]
    assert ".nodeset v(q2)=1.5 v(qb2)=0" in circuits["write1.cir"]
    assert ".nodeset v(qb3)=1.5 v(q3)=0" in circuits["write2.cir"]
    side1, side2 = deck.split("source write2.cir")
    assert "@m.x3." not in side1 and "@m.x2." not in side2
    for side, nodes in (("1", "v(q2) v(qb2)"), ("2", "v(qb3) v(q3)")):
        for prefix in ("w", "c"):
            for index in (0, 1):
                assert f"wrdata {prefix}{index}_{side}.txt {nodes}" in deck
    assert deck.count("dc vwl $wlstart $wlstop") == 4
    assert deck.count("dc vwl 0 2.100 0.002") == 8  # the design points, and the fallback of each check


def test_write_checks_need_a_point_without_deviations():
    devices = model_bench.cell_devices(CELL)
    with pytest.raises(model.ModelError, match="without deviations"):
        model_bench.supply_decks("h.spice", "c.spice", 1.5, devices, [], np.eye(6)[:2], np.zeros((1, 6)))


# The window's control lines run in ngspice on a cell of level 1 MOSFETs, so that no kit is needed.
TOY_MODELS = """* level 1 devices
.model nch nmos level=1 vto=0.45 kp=200u
.model pch pmos level=1 vto=-0.45 kp=60u
"""
TOY_CELL = """* bitcell of level 1 devices
.subckt bitcell bl blb wl q qb vdd vss
mpg1 bl wl q vss nch w=1u l=1u
mpg2 blb wl qb vss nch w=1u l=1u
mpd1 q qb vss vss nch w=2u l=1u
mpd2 qb q vss vss nch w=2u l=1u
mpu1 q qb vdd vdd pch w=1u l=1u
mpu2 qb q vdd vdd pch w=1u l=1u
.ends bitcell
"""


# a window as built, one that starts past the trip point and one that ends before it
@pytest.mark.parametrize("start, stop, rows", [("held - 0.2", "held + 0.2", 201),
                                               ("held + 0.1", "held + 0.2", 1051),
                                               ("held - 0.2", "held - 0.1", 1051)])
def test_check_window_gives_the_full_sweep_margin(tmp_path, start, stop, rows):
    (tmp_path / "models.spice").write_text(TOY_MODELS)
    (tmp_path / "cell.spice").write_text(TOY_CELL)
    zero = np.zeros((1, 6))
    deck, circuits = model_bench.supply_decks(tmp_path / "models.spice", tmp_path / "cell.spice", 1.5, {}, [], zero, zero)
    for name, value in (("wlstart", start), ("wlstop", stop)):
        built = f"let {name} = held {'-' if name == 'wlstart' else '+'} {model_bench.CHECK_WINDOW}"
        assert deck.count(built) == 2
        deck = deck.replace(built, f"let {name} = {value}")
    for name, text in circuits.items():
        (tmp_path / name).write_text(text)
    spice.run(tmp_path, "points", deck)
    (full,) = model_bench.write_margins(tmp_path, 1.5, 1)
    assert 0.25 < min(full) and max(full) < 1.25
    assert full[0] == pytest.approx(full[1], abs=1e-6)
    for side, margin in zip((1, 2), full):
        path = tmp_path / f"c0_{side}.txt"
        assert model_bench.sweep_margin(path, 1.5) == pytest.approx(margin, abs=1e-5)
        assert len(path.read_text().splitlines()) == rows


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
