"""Tests of the bist_sim command bench: summary parsing, tool errors and a real run of every bench."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sram import bist_sim

ROOT = Path(__file__).resolve().parent.parent

BENCH_LOG = """failure: coupling down-1 below: not detected (expected in element 6, ...)
failure: address 7 on no word: first failing read at 6 with bits ffff, expected 7 with bits ffff
failures = 2
tb/mbist_tb.sv:225: $finish called at 98401000 (1ps)
"""

RESET_LOG = """unknown: fail_bits[3] is x after reset with the clock stopped
miss: run with start pulses while busy: done rose at edge 420, expected 321
miss: run with start pulses while busy: 400 operations instead of 320
unknown_outputs = 1
control_failures = 2
tb/mbist_reset_tb.sv:190: $finish called at 17161000 (1ps)
"""

VIEW_LOG = """sram16x16: a1 changed while pch_b was high at 13334.000 ns
sram16x16: a1 changed while pch_b was high at 13337.000 ns
detected: a1 moved in a read, 2 input violations counted, fail x
view_failures = 0
view_input_violations = 0
view_violations_detected = 2
tb/mbist_view_tb.sv:193: $finish called at 19421000 (1ps)
"""


def test_summary_of_good_logs():
    assert bist_sim.summary(BENCH_LOG, "failures") == 2
    assert bist_sim.summary(RESET_LOG, "unknown_outputs") == 1
    assert bist_sim.summary(RESET_LOG, "control_failures") == 2
    assert bist_sim.summary("failures = 0\n", "failures") == 0
    assert bist_sim.summary(VIEW_LOG, "view_failures") == 0
    assert bist_sim.summary(VIEW_LOG, "view_input_violations") == 0
    assert bist_sim.summary(VIEW_LOG, "view_violations_detected") == 2


def test_view_summary_is_not_failures():
    with pytest.raises(bist_sim.BenchError, match="no summary line"):
        bist_sim.summary(VIEW_LOG, "failures")


def test_failure_lines_are_not_the_summary():
    with pytest.raises(bist_sim.BenchError, match="no summary line"):
        bist_sim.summary("failure: clean run: no done within 640 cycles\n", "failures")
    with pytest.raises(bist_sim.BenchError, match="no summary line"):
        bist_sim.summary("miss: run after a reset in a run: done rose at edge 320, expected 321\n",
                         "control_failures")


def test_missing_summary_fails():
    with pytest.raises(bist_sim.BenchError, match="no summary line"):
        bist_sim.summary(BENCH_LOG.replace("failures = 2\n", ""), "failures")
    with pytest.raises(bist_sim.BenchError, match="no summary line"):
        bist_sim.summary(RESET_LOG.replace("control_failures = 2\n", ""), "control_failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 2.5",
                                  "failures=3", "failures = 3 of 15"])
def test_garbled_summary_fails(line):
    with pytest.raises(bist_sim.BenchError, match="not understood"):
        bist_sim.summary(f"{line}\n", "failures")


@pytest.mark.parametrize("line", ["control_failures = ", "control_failures = x", "control_failures = -2",
                                  "control_failures=0", "control_failures = 0 misses"])
def test_garbled_control_summary_fails(line):
    log = RESET_LOG.replace("control_failures = 2", line)
    with pytest.raises(bist_sim.BenchError, match="not understood"):
        bist_sim.summary(log, "control_failures")


def test_two_summaries_fail():
    with pytest.raises(bist_sim.BenchError, match="2 summary lines"):
        bist_sim.summary("failures = 0\nfailures = 0\n", "failures")


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(shutil, "which", lambda name: None if name == "vvp" else f"/usr/local/bin/{name}")
    assert bist_sim.main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "vvp is not on PATH" in captured.err
    assert "failures =" not in captured.out


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bist_sim.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def project_copy(tmp_path, monkeypatch):
    root = tmp_path / "project"
    for folder in ("rtl", "tb", "views"):
        shutil.copytree(ROOT / folder, root / folder)
    monkeypatch.setattr(bist_sim, "ROOT", root)
    return root


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    root = project_copy(tmp_path, monkeypatch)
    source = root / "rtl" / "mbist.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    assert bist_sim.main(["--out", str(tmp_path / "out")]) == 1
    assert "could not compile mbist_tb" in capsys.readouterr().err


def test_crashed_bench_fails(tmp_path, monkeypatch, capsys):
    root = project_copy(tmp_path, monkeypatch)
    (root / "tb" / "mbist_reset_tb.sv").write_text(
        'module mbist_reset_tb;\ninitial $fatal(1, "stopped");\nendmodule\n')
    assert bist_sim.main(["--out", str(tmp_path / "out")]) == 1
    assert "vvp ended mbist_reset_tb with exit code" in capsys.readouterr().err


def test_bench_without_summary_fails(tmp_path, monkeypatch, capsys):
    root = project_copy(tmp_path, monkeypatch)
    (root / "tb" / "mbist_reset_tb.sv").write_text("module mbist_reset_tb;\ninitial $finish;\nendmodule\n")
    assert bist_sim.main(["--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert "mbist_reset_tb: no summary line 'unknown_outputs = N'" in captured.err
    assert captured.out == ""


def test_reset_bench_without_control_summary_fails(tmp_path, monkeypatch, capsys):
    root = project_copy(tmp_path, monkeypatch)
    (root / "tb" / "mbist_reset_tb.sv").write_text(
        'module mbist_reset_tb;\ninitial begin\n$display("unknown_outputs = 0");\n$finish;\nend\nendmodule\n')
    assert bist_sim.main(["--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert "mbist_reset_tb: no summary line 'control_failures = N'" in captured.err
    assert captured.out == ""


def test_every_bench_passes(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sram.bist_sim", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0", "control_failures = 0",
                                        "view_failures = 0", "view_input_violations = 0",
                                        "view_violations_detected = 2"]
    for top in ("mbist_tb", "mbist_reset_tb", "mbist_view_tb"):
        assert (tmp_path / f"{top}.log").is_file()
