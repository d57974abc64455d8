import json

import pytest

from sram import bist_flow
from sram.bist_flow import FlowError

SLACKS = """setup slow -2.0488
hold slow 1.2652
setup fast 3.0899
hold fast 0.2479
"""

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 78,
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna_diodes_count": 1,
    "detailedroute__antenna__violating__nets": 3,
    "detailedroute__antenna__violating__pins": 4,
}


# slack report
def test_worse_corner_is_taken():
    slacks = bist_flow.corner_slacks(SLACKS)
    assert bist_flow.worst_slack(slacks, "setup") == pytest.approx(-2.0488)
    assert bist_flow.worst_slack(slacks, "hold") == pytest.approx(0.2479)


def test_blank_lines_are_skipped():
    slacks = bist_flow.corner_slacks("\n" + SLACKS + "\n\n")
    assert len(slacks) == 4


@pytest.mark.parametrize("line", ["hold fast 0.2479", "setup slow -2.0488"])
def test_missing_corner_fails(line):
    with pytest.raises(FlowError, match="lacks"):
        bist_flow.corner_slacks(SLACKS.replace(line + "\n", ""))


def test_empty_report_fails():
    with pytest.raises(FlowError, match="lacks"):
        bist_flow.corner_slacks("")


@pytest.mark.parametrize(
    "line, message",
    [
        ("hold fast", "not understood"),
        ("hold fast 0.25 ns extra", "not understood"),
        ("skew fast 0.25", "not understood"),
        ("hold fast nan", "no constrained"),
        ("hold fast 1e30", "no constrained"),
        ("hold fast 0,25", "not a number"),
    ],
)
def test_garbled_line_fails(line, message):
    with pytest.raises(FlowError, match=message):
        bist_flow.corner_slacks(SLACKS.replace("hold fast 0.2479", line))


def test_repeated_line_fails():
    with pytest.raises(FlowError, match="twice"):
        bist_flow.corner_slacks(SLACKS + "setup fast 1.0\n")


# route metrics
def test_route_violations_add_drc_and_antenna():
    assert bist_flow.route_violations(ROUTE) == 5


def test_clean_route_counts_zero():
    clean = dict(ROUTE, **{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0})
    assert bist_flow.route_violations(clean) == 0


@pytest.mark.parametrize("name", bist_flow.ROUTE_METRICS)
def test_missing_route_metric_fails(name):
    metrics = dict(ROUTE)
    del metrics[name]
    with pytest.raises(FlowError, match="no " + name):
        bist_flow.route_violations(metrics)


@pytest.mark.parametrize("value", ["0", None, 1.5, -1, True])
def test_route_metric_not_a_count_fails(value):
    metrics = dict(ROUTE, **{"detailedroute__route__drc_errors": value})
    with pytest.raises(FlowError, match="not a count"):
        bist_flow.route_violations(metrics)


def test_metrics_file_is_read(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(ROUTE))
    assert bist_flow.route_violations(bist_flow.read_metrics(path)) == 5


@pytest.mark.parametrize("text, message", [('{"detailedroute__route__drc_errors": ', "not valid JSON"), ("[1, 2]", "table")])
def test_garbled_metrics_file_fails(tmp_path, text, message):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(FlowError, match=message):
        bist_flow.read_metrics(path)


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        bist_flow.read_metrics(tmp_path / "5_2_route.json")


# whole run folder, without the flow
def test_figures_of_a_finished_run(tmp_path):
    (tmp_path / "reports/sky130hd/mbist/base").mkdir(parents=True)
    (tmp_path / "logs/sky130hd/mbist/base").mkdir(parents=True)
    (tmp_path / "reports/sky130hd/mbist/base" / bist_flow.SLACK_REPORT).write_text(SLACKS)
    (tmp_path / "logs/sky130hd/mbist/base/5_2_route.json").write_text(json.dumps(ROUTE))
    figures, _ = bist_flow.figures_of(tmp_path)
    assert figures == {"setup_slack_ns": pytest.approx(-2.0488), "hold_slack_ns": pytest.approx(0.2479), "route_violations": 5}


def test_run_without_slack_report_fails(tmp_path):
    (tmp_path / "logs/sky130hd/mbist/base").mkdir(parents=True)
    (tmp_path / "logs/sky130hd/mbist/base/5_2_route.json").write_text(json.dumps(ROUTE))
    with pytest.raises(FlowError, match="per-corner slack report"):
        bist_flow.figures_of(tmp_path)


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    monkeypatch.setattr(bist_flow.shutil, "which", lambda name: "/bin/" + name)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        bist_flow.prepare(tmp_path / "run")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bist_flow.shutil, "which", lambda name: None if name == "openroad" else "/bin/" + name)
    with pytest.raises(FlowError, match="openroad is not on PATH"):
        bist_flow.prepare(tmp_path / "run")


def test_no_folder_given_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bist_flow.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_hook_writes_the_report_that_is_read():
    assert bist_flow.SLACK_REPORT in bist_flow.SLACK_HOOK
    for corner in bist_flow.CORNERS:
        assert corner in bist_flow.SLACK_HOOK


def test_flow_failure_names_the_tool_error(tmp_path):
    log = tmp_path / "flow.log"
    log.write_text(
        "[INFO] reading\n"
        "Error: synth_odb.tcl, 4 cannot read file nokit.lib.\n"
        "make[1]: *** [Makefile:406: do-1_synth] Error 1\n"
    )
    assert bist_flow.first_error(log).startswith("Error: synth_odb.tcl")
