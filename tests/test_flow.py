import json

import pytest

from cases.flow_reports import path_text, write_metrics, write_report
from nepta import flow
from nepta.flow import FlowError, figures, slacks, violations

SETUP = ("therm[1]", "max", 4.0769, 10.0)
HOLD = ("therm[7]", "min", 0.8171, 0.0)


def test_known_slacks(tmp_path):
    report = write_report(tmp_path / "sta.rpt", [HOLD, SETUP])
    assert slacks(report) == pytest.approx({"max": 5.9231, "min": 0.8171}, abs=1e-9)


def test_violated_setup_keeps_its_sign(tmp_path):
    report = write_report(tmp_path / "sta.rpt", [("rng", "max", 10.25, 10.0), HOLD])
    assert slacks(report)["max"] == pytest.approx(-0.25, abs=1e-9)


@pytest.mark.parametrize("kind, required", [("max", 10.0), ("min", 0.0)])
def test_worst_path_in_both_orders(tmp_path, kind, required):
    other = HOLD if kind == "max" else SETUP
    late = 7.5 if kind == "max" else 2.5
    early = 8.75 if kind == "max" else 1.25
    worst = required - early if kind == "max" else early - required
    paths = [("therm[0]", kind, late, required), ("therm[14]", kind, early, required), other]
    for order in (paths, paths[::-1]):
        assert slacks(write_report(tmp_path / "sta.rpt", order))[kind] == pytest.approx(worst, abs=1e-9)


def test_known_violations(tmp_path):
    assert violations(write_metrics(tmp_path / "route.json", drc_errors=3, antenna_nets=2)) == 5
    assert violations(write_metrics(tmp_path / "route.json")) == 0


def work_folder(tmp_path, slow, fast, drc_errors=0):
    metrics = tmp_path / flow.ROUTE_METRICS
    metrics.parent.mkdir(parents=True)
    write_metrics(metrics, drc_errors=drc_errors)
    write_report(tmp_path / "sta_slow.rpt", slow)
    write_report(tmp_path / "sta_fast.rpt", fast)
    return tmp_path


def test_figures_take_each_corner_worst_type(tmp_path):
    tight_setup = ("rng_b", "max", 9.5, 10.0)
    work = work_folder(tmp_path, slow=[tight_setup, HOLD], fast=[SETUP, ("therm[3]", "min", 0.3077, 0.0)],
                       drc_errors=1)
    assert figures(work) == pytest.approx({"violations": 1, "slack_slow_ns": 0.5, "slack_fast_ns": 0.3077},
                                          abs=1e-9)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError):
        figures(tmp_path)
    with pytest.raises(FlowError):
        slacks(tmp_path / "sta_slow.rpt")


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    "[0, 0]",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps({"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": 0.0, "detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": False, "detailedroute__antenna__violating__nets": 0}),
])
def test_garbled_metrics_fail(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(FlowError):
        violations(path)


def garbled_reports():
    setup, hold = path_text(*SETUP), path_text(*HOLD)
    return {
        "empty": "",
        "no paths": "No paths found.\n",
        "warning ahead": "Warning: There are 17 unconstrained endpoints.\n  rng\n" + setup + hold,
        "setup only": setup,
        "hold only": hold,
        "slack cut off": setup.split("slack (")[0] + hold,
        "slack unreadable": setup.replace("5.9231   slack", "5.92x1   slack") + hold,
        "slack doubled": setup.replace("5.9231", "11.8462") + hold,
        "slack sign swapped": path_text(*SETUP, slack=-5.9231, status="VIOLATED") + hold,
        "met when negative": path_text("rng", "max", 10.25, 10.0, status="MET") + hold,
        "no path type": setup.replace("Path Type: max\n", "") + hold,
    }


@pytest.mark.parametrize("case", sorted(garbled_reports()))
def test_garbled_report_fails(tmp_path, case):
    path = tmp_path / "sta.rpt"
    path.write_text(garbled_reports()[case])
    with pytest.raises(FlowError):
        slacks(path)
