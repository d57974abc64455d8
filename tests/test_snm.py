"""Butterfly lobes against cases with known answers."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from sram import snm

VDD = 1.8
ROOT2 = math.sqrt(2)


def step_curves(threshold_a, threshold_b, points=400):
    """Ideal inverters: curve A switches qb at q = threshold_a, curve B switches q at qb = threshold_b."""
    levels = np.linspace(0, VDD, points)
    curve_a = [(x, VDD) for x in levels if x < threshold_a] + [(threshold_a, y) for y in levels[::-1]] + [(x, 0.0) for x in levels if x > threshold_a]
    curve_b = [(VDD, y) for y in levels if y < threshold_b] + [(x, threshold_b) for x in levels[::-1]] + [(0.0, y) for y in levels if y > threshold_b]
    return curve_a, curve_b


def from_turned(u, v):
    u, v = np.asarray(u), np.asarray(v)
    return np.column_stack([(u + v) / ROOT2, (v - u) / ROOT2])


def test_ideal_inverters_give_the_rectangles():
    # lobe q = 0 is the box [0, 0.9] x [0.8, 1.8], lobe q = 1 is [0.9, 1.8] x [0, 0.8]
    lobes = snm.lobes(*step_curves(0.9, 0.8))
    assert lobes.q0 == pytest.approx(0.9, abs=0.002)
    assert lobes.q1 == pytest.approx(0.8, abs=0.002)
    assert lobes.snm == pytest.approx(0.8, abs=0.002)


def test_unequal_lobes_in_the_other_order():
    lobes = snm.lobes(*step_curves(0.8, 0.9))
    assert lobes.q0 == pytest.approx(0.8, abs=0.002)
    assert lobes.q1 == pytest.approx(0.9, abs=0.002)
    assert lobes.snm == pytest.approx(0.8, abs=0.002)


def test_squares_sit_in_their_lobes():
    (q0_a, q0_b), (q1_a, q1_b) = snm.squares(*step_curves(0.9, 0.8))
    lobes = snm.lobes(*step_curves(0.9, 0.8))
    for (a, b), size in (((q0_a, q0_b), lobes.q0), ((q1_a, q1_b), lobes.q1)):
        assert abs(a[0] - b[0]) == pytest.approx(size, abs=1e-9)
        assert abs(a[1] - b[1]) == pytest.approx(size, abs=1e-9)
    assert max(q0_a[0], q0_b[0]) <= 0.9 + 0.002 and min(q0_a[1], q0_b[1]) >= 0.8 - 0.002
    assert min(q1_a[0], q1_b[0]) >= 0.9 - 0.002 and max(q1_a[1], q1_b[1]) <= 0.8 + 0.002


def test_symmetric_smooth_butterfly():
    q = np.linspace(0, VDD, 500)
    qb = VDD / 2 * (1 - np.tanh(6 * (q - VDD / 2)))
    lobes = snm.lobes(np.column_stack([q, qb]), np.column_stack([qb, q]))
    assert lobes.q0 == pytest.approx(lobes.q1, abs=1e-4)
    assert 0.3 < lobes.snm < VDD / 2


def test_one_stable_state_gives_a_negative_lobe():
    # d(u) has one crossing, a lobe of 0.30 V and a remnant 0.04 V wide where the other lobe was
    corners_u = [-1.0, -0.9, -0.45, 0.0, 0.45, 0.9]
    corners_d = [-0.05, 0.0, 0.30, 0.10, 0.04, 0.20]
    u = np.linspace(-1.0, 0.9, 1901)
    v_b = 0.6 + 0.1 * u
    v_a = v_b + np.interp(u, corners_u, corners_d)
    lobes = snm.lobes(from_turned(u, v_a), from_turned(u, v_b))
    assert lobes.q0 == pytest.approx(0.30 / ROOT2, abs=0.001)
    assert lobes.q1 == pytest.approx(-0.04 / ROOT2, abs=0.001)
    assert lobes.snm == lobes.q1


def test_the_mirror_case_loses_the_other_lobe():
    corners_u = [-0.9, -0.45, 0.0, 0.45, 0.9, 1.0]
    corners_d = [-0.20, -0.04, -0.10, -0.30, 0.0, 0.05]
    u = np.linspace(-0.9, 1.0, 1901)
    v_b = 0.6 - 0.1 * u
    v_a = v_b + np.interp(u, corners_u, corners_d)
    lobes = snm.lobes(from_turned(u, v_a), from_turned(u, v_b))
    assert lobes.q1 == pytest.approx(0.30 / ROOT2, abs=0.001)
    assert lobes.q0 == pytest.approx(-0.04 / ROOT2, abs=0.001)


def test_curves_that_never_cross_are_refused():
    u = np.linspace(-1, 1, 200)
    with pytest.raises(snm.ButterflyError, match="never cross"):
        snm.lobes(from_turned(u, 0.2 + 0 * u), from_turned(u, 0 * u))


def test_curve_that_folds_back_is_refused():
    curve = [(0.0, 1.8), (0.5, 1.7), (0.3, 1.75), (1.8, 0.0)]
    with pytest.raises(snm.ButterflyError, match="single valued"):
        snm.lobes(curve, step_curves(0.9, 0.9)[1])


def test_missing_file(tmp_path):
    with pytest.raises(snm.ButterflyError, match="no such file"):
        snm.read_wrdata(tmp_path / "absent.txt")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" 0.0 0.0 0.0 1.8\n 0.1 0.1 nonsense 1.8\n")
    with pytest.raises(snm.ButterflyError, match="not a row of numbers"):
        snm.read_wrdata(path)


def test_short_rows(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" 0.0 0.0\n 0.1 0.1\n")
    with pytest.raises(snm.ButterflyError, match="columns"):
        snm.read_wrdata(path)


def write_pair(folder, curve_a, curve_b):
    for name, curve in (("butterfly_a.txt", curve_a), ("butterfly_b.txt", curve_b)):
        rows = [f" {x:.6e} {x:.6e} {x:.6e} {y:.6e}" for x, y in curve]
        (folder / name).write_text("\n".join(rows) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "sram.read_snm_post"], env=environment, capture_output=True, text=True,
                          cwd=os.path.dirname(os.path.dirname(__file__)))


def test_post_prints_millivolts(tmp_path):
    write_pair(tmp_path, *step_curves(0.9, 0.8))
    done = run_post(tmp_path)
    assert done.returncode == 0
    values = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert float(values["snm_mv"]) == pytest.approx(800, abs=2)
    assert float(values["lobe_q0_mv"]) == pytest.approx(900, abs=2)


def test_post_fails_on_a_garbled_file(tmp_path):
    write_pair(tmp_path, *step_curves(0.9, 0.8))
    (tmp_path / "butterfly_b.txt").write_text("ngspice stopped here\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "snm_mv" not in done.stdout
    assert "not a row of numbers" in done.stderr
