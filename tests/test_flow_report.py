"""Figures of the sequencer's flow, read from ORFS reports written here by hand."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "flow_report.py")
flow_report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_report)


def path_text(corner, delay, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: next_slot[0]\nPath Group: clk\nPath Type: {delay}\nCorner: {corner}\n\n"
            f"  Delay    Time   Description\n   1.000   1.000   data arrival time\n"
            f"-----\n  {slack:7.3f}   slack ({state})\n\n")


def corner_report(slacks, end=True):
    text = ""
    for (corner, delay), values in slacks.items():
        text += f"== corner {corner} path_delay {delay}\n"
        text += "".join(path_text(corner, delay, value) for value in values)
    return text + ("== end\n" if end else "")


SLACKS = {
    ("slow", "max"): [7.489, 9.090],
    ("slow", "min"): [1.380, 0.804],
    ("fast", "max"): [10.100, 9.800],
    ("fast", "min"): [0.187, 0.650],
}


def write_run(folder, slacks=SLACKS, drc=0, markers=None, antenna=0, setup=None, hold=None):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    markers = drc if markers is None else markers
    (reports / "5_route_drc.rpt").write_text(
        "".join(f"  violation type: Short\n    srcs: net{k} net{k + 1}\n" for k in range(markers)))
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    }))
    (reports / "6_corner_slack.rpt").write_text(corner_report(slacks))
    worst_setup = min(min(v) for (c, d), v in slacks.items() if d == "max")
    worst_hold = min(min(v) for (c, d), v in slacks.items() if d == "min")
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": worst_setup if setup is None else setup,
        "finish__timing__hold__ws": worst_hold if hold is None else hold,
    }))
    return reports, logs


def test_known_run(tmp_path):
    result = flow_report.figures(*write_run(tmp_path, drc=2, antenna=1))
    assert result == {"violations": 3, "slack_slow_ns": 0.804, "slack_fast_ns": 0.187}


def test_negative_slack_is_kept(tmp_path):
    slacks = dict(SLACKS)
    slacks[("slow", "max")] = [-0.250, 3.0]
    result = flow_report.figures(*write_run(tmp_path, slacks=slacks))
    assert result["slack_slow_ns"] == pytest.approx(-0.25)
    assert result["slack_fast_ns"] == pytest.approx(0.187)


@pytest.mark.parametrize("order", [(0.300, 0.900), (0.900, 0.300)])
def test_worst_path_in_either_order(order):
    text = corner_report({("slow", "max"): list(order), ("slow", "min"): [2.0]})
    assert flow_report.corner_slacks(text, ["slow"])[("slow", "max")] == pytest.approx(0.3)


@pytest.mark.parametrize("setup, hold, worst", [(0.4, 0.7, 0.4), (0.7, 0.4, 0.4)])
def test_worst_of_setup_and_hold(tmp_path, setup, hold, worst):
    slacks = {("slow", "max"): [setup], ("slow", "min"): [hold],
              ("fast", "max"): [5.0], ("fast", "min"): [5.0]}
    assert flow_report.figures(*write_run(tmp_path, slacks=slacks))["slack_slow_ns"] == pytest.approx(worst)


def test_corners_kept_apart(tmp_path):
    slacks = {("slow", "max"): [3.0], ("slow", "min"): [0.5],
              ("fast", "max"): [4.0], ("fast", "min"): [0.2]}
    result = flow_report.figures(*write_run(tmp_path, slacks=slacks))
    assert (result["slack_slow_ns"], result["slack_fast_ns"]) == (0.5, 0.2)


def test_missing_section_fails(tmp_path):
    slacks = {key: value for key, value in SLACKS.items() if key != ("fast", "min")}
    with pytest.raises(flow_report.ReportError, match="fast"):
        flow_report.figures(*write_run(tmp_path, slacks=slacks))


def test_empty_section_fails():
    text = "== corner slow path_delay max\nNo paths found.\n== corner slow path_delay min\n" \
           + path_text("slow", "min", 1.0) + "== end\n"
    with pytest.raises(flow_report.ReportError, match="no path"):
        flow_report.corner_slacks(text, ["slow"])


def test_cut_short_report_fails():
    with pytest.raises(flow_report.ReportError, match="cut short"):
        flow_report.corner_slacks(corner_report(SLACKS, end=False), ["slow", "fast"])


def test_garbled_slack_fails():
    text = corner_report(SLACKS).replace("0.187   slack (MET)", "0.1x7   slack (MET)")
    with pytest.raises(flow_report.ReportError, match="cannot be read"):
        flow_report.corner_slacks(text, ["slow", "fast"])


def test_path_of_another_corner_fails():
    text = corner_report(SLACKS).replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(flow_report.ReportError, match="slow path in the fast section"):
        flow_report.corner_slacks(text, ["slow", "fast"])


def test_disagreement_with_flow_fails(tmp_path):
    with pytest.raises(flow_report.ReportError, match="hold"):
        flow_report.figures(*write_run(tmp_path, hold=0.5))


def test_drc_report_against_metrics(tmp_path):
    with pytest.raises(flow_report.ReportError, match="lists 3 violations"):
        flow_report.figures(*write_run(tmp_path, drc=0, markers=3))


def test_missing_drc_report_fails(tmp_path):
    reports, logs = write_run(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(flow_report.ReportError, match="5_route_drc.rpt"):
        flow_report.figures(reports, logs)


def test_missing_metric_fails(tmp_path):
    reports, logs = write_run(tmp_path)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(flow_report.ReportError, match="antenna"):
        flow_report.figures(reports, logs)


def test_garbled_metrics_fail(tmp_path):
    reports, logs = write_run(tmp_path)
    (logs / "6_report.json").write_text("{\"finish__timing__setup__ws\": ")
    with pytest.raises(flow_report.ReportError, match="not JSON"):
        flow_report.figures(reports, logs)


def test_command_line(tmp_path, capsys):
    reports, logs = write_run(tmp_path, drc=1)
    assert flow_report.main([str(reports), str(logs)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 1", "slack_slow_ns = 0.804", "slack_fast_ns = 0.187"]
    (reports / "6_corner_slack.rpt").unlink()
    assert flow_report.main([str(reports), str(logs)]) == 1
