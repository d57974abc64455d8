"""Tests of the crossing runs' reader, judge and table, on folders laid out as signoff sim leaves them."""

from pathlib import Path

import pytest

from sram import crossings

CROSSING = crossings.Crossing("fs", 1.95, -40)
ROWS = {"read_access": {"name": "read_access", "max": 6}, "latch_split": {"name": "latch_split", "min": 100},
        "midrail_read_access": {"name": "midrail_read_access", "max": 0},
        "write_close_margin": {"name": "write_close_margin", "min": 0.08},
        "read_access_self_timed": {"name": "read_access_self_timed", "max": 6},
        "self_timed_latch_split": {"name": "self_timed_latch_split", "min": 100},
        "weak_cell_latch_split": {"name": "weak_cell_latch_split", "min": 100},
        "replica_wordline_lag": {"name": "replica_wordline_lag", "min": 0},
        "sense_enable_lag": {"name": "sense_enable_lag", "max": 0.35}}
SELF_TIMED = {"write_close_margin": 0.15, "read_access_self_timed": 3.1, "self_timed_latch_split": 500.0,
              "weak_cell_latch_split": 450.0, "replica_wordline_lag": 0.2, "sense_enable_lag": 0.25}


def run_folder(folder, bench="read_access", values=None, printed=None):
    """A sim folder with values.csv rows (row -> value) and one run of bench whose post printed printed."""
    spec = Path(folder, "spec")
    run = spec / bench / "fs_temp_-40_vdd_1.95"
    run.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},fs temp=-40 vdd=1.95,{value},mV,schematic" for row, value in (values or {}).items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (run / "run.log").write_text("Note: Simulation executed from .control section\nNo. of Data Rows : 976\n")
    (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in (printed or {}).items()))
    return Path(folder)


def read_access_results(folder):
    return crossings.results_of("read_access", CROSSING, folder, "signoff sim ...", "2026-12-25", ROWS)


def by_name(results):
    return {result.figure.name: result for result in results}


# judging

@pytest.mark.parametrize("value, met", [(100.0, True), (99.9, False)])
def test_minimum_is_inclusive(value, met):
    assert crossings.judge(value, {"name": "latch_split", "min": 100}) == (met, "at least 100")


@pytest.mark.parametrize("value, met", [(6.0, True), (6.01, False)])
def test_maximum_is_inclusive(value, met):
    assert crossings.judge(value, {"name": "read_access", "max": 6}) == (met, "at most 6")


def test_row_without_a_limit_fails():
    with pytest.raises(crossings.CrossingError, match="no limit"):
        crossings.judge(1.0, {"name": "loose"})


def test_rows_come_from_the_configuration_and_its_locked_limits():
    rows = crossings.load_rows()
    assert rows["read_snm"]["min"] == 120 and rows["write_margin"]["min"] == 250
    assert rows["latch_split"]["min"] == 100 and rows["read_access"]["max"] == 6
    assert all(figure.row in rows for figure in crossings.FIGURES if figure.row)


# reading a run

def test_figures_come_from_values_and_from_the_post(tmp_path):
    folder = run_folder(tmp_path, values={"read_access": 2.5, "latch_split": 412.0, "midrail_read_access": 0.0, **SELF_TIMED},
                        printed={"t_access_ns": 2.5, "split_mv": 412.0, "bl_split_mv": 1.86e3, "t_wl_sen_ns": 0.31,
                                 "self_timed_wl_sen_ns": 0.6})
    found = by_name(read_access_results(folder))
    assert found["t_access_ns"].value == 2.5 and found["t_access_ns"].worked
    assert found["split_mv"].value == 412.0 and found["split_mv"].limit == "at least 100"
    assert found["bl_split_mv"].value == 1860.0 and found["bl_split_mv"].worked is None
    assert found["t_wl_sen_ns"].value == 0.31
    assert found["sense_lag_ns"].value == 0.25 and found["sense_lag_ns"].limit == "at most 0.35"
    assert found["self_timed_wl_sen_ns"].value == 0.6 and found["self_timed_wl_sen_ns"].worked is None
    assert not [result for result in found.values() if result.problem]


def test_a_missed_row_is_recorded_as_not_worked(tmp_path):
    folder = run_folder(tmp_path, values={"read_access": 6.4, "latch_split": 80.0, "midrail_read_access": 2.0},
                        printed={"bl_split_mv": 300.0, "t_wl_sen_ns": 0.2})
    found = by_name(read_access_results(folder))
    assert [found[name].worked for name in ("t_access_ns", "split_mv", "midrail_nodes")] == [False] * 3
    assert not found["split_mv"].problem


def test_a_missing_figure_is_a_problem_not_a_pass(tmp_path):
    folder = run_folder(tmp_path, values={"read_access": 2.5, "midrail_read_access": 0.0}, printed={"bl_split_mv": 300.0})
    found = by_name(read_access_results(folder))
    assert found["split_mv"].value is None and found["split_mv"].worked is False
    assert "0 values of row latch_split" in found["split_mv"].problem
    assert "printed no t_wl_sen_ns" in found["t_wl_sen_ns"].problem


def test_missing_values_file_is_a_problem(tmp_path):
    found = read_access_results(tmp_path)
    assert all(result.worked is False and "values.csv is missing" in result.problem
               for result in found if result.figure.row)


def test_garbled_values_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nlatch_split,fs,lots,mV,schematic\n")
    with pytest.raises(crossings.CrossingError, match="not a row"):
        crossings.read_values(folder)


def test_printed_figures_in_either_log_and_any_number_form(tmp_path):
    folder = run_folder(tmp_path, bench="write_margin", printed={"wm_mv": "7.856677e+02"})
    with open(folder / "spec" / "write_margin" / "fs_temp_-40_vdd_1.95" / "run.log", "a") as log:
        log.write("wm1_mv = -1.5e+01\nwm_mv = 7.856677e+02\n")
    assert crossings.read_printed(folder, "write_margin") == {"wm1_mv": -15.0, "wm_mv": 785.6677}


def test_a_figure_printed_twice_with_different_values_fails(tmp_path):
    folder = run_folder(tmp_path, bench="sa_offset", printed={"offset_mv": 0.5})
    with open(folder / "spec" / "sa_offset" / "fs_temp_-40_vdd_1.95" / "run.log", "a") as log:
        log.write("offset_mv = 0.25\n")
    with pytest.raises(crossings.CrossingError, match="twice"):
        crossings.read_printed(folder, "sa_offset")


@pytest.mark.parametrize("runs", [0, 2])
def test_a_bench_must_have_run_exactly_once(tmp_path, runs):
    for index in range(runs):
        (tmp_path / "spec" / "sa_offset" / f"run{index}").mkdir(parents=True)
    with pytest.raises(crossings.CrossingError, match=f"holds {runs} runs"):
        crossings.read_printed(tmp_path, "sa_offset")


# the command and the table

def test_command_runs_one_bench_at_the_crossing_without_samples():
    line = crossings.command("read_access", CROSSING, "build/crossings/x")
    assert line[:4] == ["signoff", "sim", crossings.CONFIG, "read_access"]
    assert " ".join(line[4:]) == "--corner fs --at vdd=1.95 --at temp=-40 --samples 0 --out build/crossings/x -j 1"


def test_crossings_cover_the_corners_of_the_ranges():
    found = {(crossing.corner, crossing.vdd, crossing.temp) for crossing in crossings.CROSSINGS}
    assert {("ss", 1.5, -40), ("ss", 1.95, -40), ("ff", 1.5, 125), ("fs", 1.95, -40), ("fs", 1.95, 125),
            ("sf", 1.95, -40), ("sf", 1.95, 125)} <= found


def test_table_has_a_line_a_run_and_lists_each_miss(tmp_path):
    folder = run_folder(tmp_path, values={"read_access": 2.5, "latch_split": 80.0, "midrail_read_access": 0.0},
                        printed={"bl_split_mv": 300.0})
    hot = crossings.results_of("read_access", crossings.Crossing("sf", 1.95, 125), folder, "signoff sim ...",
                               "2026-12-25", ROWS)
    text = crossings.table_text(read_access_results(folder) + hot)
    table = text[text.index(".. list-table::"):text.index("Passives")]
    assert table.count("   * - ") == 1 + 2
    assert table.count("fs, 1.95 V, -40 C") == table.count("sf, 1.95 V, 125 C") == 1
    assert table.count("``signoff sim ...`` (2026-12-25)") == 2
    figures = ["t_access_ns = 2.50 ns", "split_mv = 80 mV", "midrail_nodes = 0", "t_wl_sen_ns not measured",
               "bl_split_mv = 300 mV"]
    worked = ["yes (at most 6)", "no (at least 100)", "yes (at most 0)", "no: ", "recorded, no row"]
    assert "     - | " + "\n       | ".join(figures) + "\n" in table
    lines = table.splitlines()
    start = lines.index("     - | yes (at most 6)")
    assert [line.split("| ", 1)[1][:len(word)] for line, word in zip(lines[start:start + 5], worked)] == worked
    misses = text[text.index("Misses"):]
    assert "read_access at fs, 1.95 V, -40 C: split_mv = 80 mV, no (at least 100)" in misses
    assert "t_wl_sen_ns not measured, no: the read_access run" in misses
    assert "t_access_ns" not in misses
    assert " ".join(crossings.PASSIVES.split()) in " ".join(text.split())


def test_table_says_so_when_nothing_missed(tmp_path):
    folder = run_folder(tmp_path, values={"read_access": 2.5, "latch_split": 300.0, "midrail_read_access": 0.0, **SELF_TIMED},
                        printed={"bl_split_mv": 300.0, "t_wl_sen_ns": 0.4, "self_timed_wl_sen_ns": 0.6})
    assert "Every figure with a row met it" in crossings.table_text(read_access_results(folder))


def test_offset_bench_works_when_it_prints_and_fails_when_it_does_not(tmp_path):
    folder = run_folder(tmp_path / "printed", bench="sa_offset", printed={"offset_mv": -0.4})
    (result,) = crossings.results_of("sa_offset", CROSSING, folder, "signoff sim ...", "2026-12-25", ROWS)
    assert result.value == -0.4 and result.worked and "resolved" in result.limit
    folder = run_folder(tmp_path / "quiet", bench="sa_offset")
    (result,) = crossings.results_of("sa_offset", CROSSING, folder, "signoff sim ...", "2026-12-25", ROWS)
    assert result.value is None and result.worked is False and "printed no offset_mv" in result.problem


def test_table_says_which_netlists_the_benches_run_on(tmp_path):
    folder = run_folder(tmp_path, values={"read_access": 2.5, "latch_split": 300.0, "midrail_read_access": 0.0},
                        printed={"bl_split_mv": 300.0, "t_wl_sen_ns": 0.4})
    text = crossings.table_text(read_access_results(folder))
    assert "read_access runs with the drawn column, extracted" in text
    assert text.startswith(".. Generated by python3 -m sram.crossings")
