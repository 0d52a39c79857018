"""Reading of the trim logic's flow reports."""

import json

import pytest

from efpa import flow_report

TIMING = """corner {corner}
liberty sg13g2_stdcell_{corner}.lib
parasitics 6_final.spef
== setup
Startpoint: strobe_armed$_DFF_NN0_
Endpoint: STROBE (output port clocked by TRIM_CLK)
                                        3.8000   data required time
                                       -3.3859   data arrival time
-------------------------------------------------------------------------------------
                                        {setup}   slack (MET)


worst slack max {setup}
== hold
Startpoint: EN (input port clocked by TRIM_CLK)
Endpoint: trial_bit[3]$_DFFE_PN0P_
                                        {hold}   slack (MET)


worst slack min {hold}
== unconstrained
Warning: There is 1 unconstrained endpoint.
  rf_sync[0]$_DFF_PN0_/D
"""

VIOLATION = """violation type: Metal Spacing
\tsrcs: net:net16 net:clknet_0_TRIM_CLK
\tbbox = (42.8200, 69.6200) - (43.1000, 69.9300) on Layer Metal2
"""


def write_run(run, violations=0, listed=None, slow=(0.4141, 0.2600), fast=(0.9252, 0.0809)):
    paths = flow_report.run_paths(run)
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    metrics = {
        "detailedroute__route__drc_errors__iter:0": 28,
        "detailedroute__route__drc_errors": violations,
    }
    paths["metrics"].write_text(json.dumps(metrics))
    paths["drc"].write_text(VIOLATION * (violations if listed is None else listed))
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        paths[corner].write_text(TIMING.format(corner=corner, setup=setup, hold=hold))
    return paths


def test_known_run(tmp_path, capsys):
    write_run(tmp_path)
    assert flow_report.figures(tmp_path) == {
        "route_violations": 0,
        "setup_slack_ns": 0.4141,
        "hold_slack_ns": 0.0809,
    }
    assert flow_report.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 0.4141",
        "hold_slack_ns = 0.0809",
    ]


def test_violations_are_counted(tmp_path):
    write_run(tmp_path, violations=3)
    assert flow_report.figures(tmp_path)["route_violations"] == 3


def test_worse_corner_in_either_order(tmp_path):
    write_run(tmp_path, slow=(-0.20, 0.30), fast=(0.50, 0.10))
    assert flow_report.figures(tmp_path)["setup_slack_ns"] == -0.20
    assert flow_report.figures(tmp_path)["hold_slack_ns"] == 0.10
    write_run(tmp_path, slow=(0.50, 0.10), fast=(-0.20, 0.30))
    assert flow_report.figures(tmp_path)["setup_slack_ns"] == -0.20
    assert flow_report.figures(tmp_path)["hold_slack_ns"] == 0.10


@pytest.mark.parametrize("role", ["metrics", "drc", "slow", "fast"])
def test_missing_file_fails(tmp_path, capsys, role):
    write_run(tmp_path)[role].unlink()
    with pytest.raises(flow_report.ReportError, match="can't read"):
        flow_report.figures(tmp_path)
    assert flow_report.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_route_metric_missing_or_garbled_fails(tmp_path):
    paths = write_run(tmp_path)
    for text in ("{}", "[0]", '{"detailedroute__route__drc_errors": "0"}',
                 '{"detailedroute__route__drc_errors": -1}',
                 '{"detailedroute__route__drc_errors": true}',
                 '{"detailedroute__route__drc_errors": 0.0}', "{detailedroute"):
        paths["metrics"].write_text(text)
        with pytest.raises(flow_report.ReportError):
            flow_report.figures(tmp_path)


def test_drc_report_must_agree_with_metric(tmp_path):
    write_run(tmp_path, violations=2, listed=1)
    with pytest.raises(flow_report.ReportError, match="lists 1 violations"):
        flow_report.figures(tmp_path)
    write_run(tmp_path, violations=0, listed=4)
    with pytest.raises(flow_report.ReportError, match="lists 4 violations"):
        flow_report.figures(tmp_path)


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_missing_section_fails(tmp_path, check):
    paths = write_run(tmp_path)
    text = paths["fast"].read_text().replace(f"== {check}\n", "")
    paths["fast"].write_text(text)
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(tmp_path)


def test_missing_worst_slack_line_fails(tmp_path):
    paths = write_run(tmp_path)
    lines = paths["slow"].read_text().splitlines(keepends=True)
    paths["slow"].write_text("".join(line for line in lines if not line.startswith("worst slack min")))
    with pytest.raises(flow_report.ReportError, match="hold worst slack 0 times"):
        flow_report.figures(tmp_path)


@pytest.mark.parametrize("value", ["0.4.1", "abc", "", "INF", "nan", "-1e30x"])
def test_garbled_slack_fails(tmp_path, value):
    write_run(tmp_path, slow=(value, 0.26))
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(tmp_path)


def test_wrong_corner_fails(tmp_path):
    paths = write_run(tmp_path)
    paths["fast"].write_text(paths["slow"].read_text())
    with pytest.raises(flow_report.ReportError, match="fast corner"):
        flow_report.figures(tmp_path)


def test_repeated_section_fails(tmp_path):
    paths = write_run(tmp_path)
    text = paths["slow"].read_text()
    paths["slow"].write_text(text + "== hold\nworst slack min 5.0\n")
    with pytest.raises(flow_report.ReportError, match="twice"):
        flow_report.figures(tmp_path)

