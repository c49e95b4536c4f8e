# ==============================================================================
# test_flow_reports.py               Flow bench report reading
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def flow_tree(tmp_path, slack, route, drc):
    reports = tmp_path / "reports" / "sky130hd" / "isagate_trim" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "isagate_trim" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for source, target in ((slack, reports / "6_corner_slack.rpt"), (route, logs / "5_2_route.json"),
                           (drc, reports / "6_drc.lyrdb")):
        if source is not None:
            shutil.copy(CASES / source, target)
    return tmp_path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_known_flow_run(tmp_path):
    work = flow_tree(tmp_path, "flow_slack_known.rpt", "flow_route_known.json", "flow_drc_two_items.lyrdb")
    result = flow.figures(work)
    assert result["setup_slack_ns"] == pytest.approx(76.7878)
    assert result["hold_slack_ns"] == pytest.approx(0.0893)
    # two router violations, one antenna net, two KLayout items
    assert result["drc_violations"] == 5


def test_clean_drc_database():
    assert flow.parse_drc_database(case("flow_drc_clean.lyrdb")) == 0


def test_route_counts():
    counts = flow.parse_route_metrics(case("flow_route_known.json"))
    assert counts == {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}


# ------------------------------------------------------------------------------
# Worst of the two corners
# ------------------------------------------------------------------------------
def test_slow_corner_worse():
    setup, hold = flow.worst_slack(flow.parse_corner_slack(case("flow_slack_slow_worse.rpt")))
    assert setup == pytest.approx(12.5)
    assert hold == pytest.approx(-0.04)


def test_fast_corner_worse():
    setup, hold = flow.worst_slack(flow.parse_corner_slack(case("flow_slack_fast_worse.rpt")))
    assert setup == pytest.approx(-1.75)
    assert hold == pytest.approx(-0.04)


def test_setup_and_hold_from_different_corners():
    setup, hold = flow.worst_slack(flow.parse_corner_slack(case("flow_slack_known.rpt")))
    assert setup == pytest.approx(76.7878)
    assert hold == pytest.approx(0.0893)


# ------------------------------------------------------------------------------
# Reports that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["flow_slack_one_corner.rpt", "flow_slack_garbled.rpt", "flow_slack_nan.rpt"])
def test_bad_slack_report(name):
    with pytest.raises(flow.ReportError):
        flow.parse_corner_slack(case(name))


def test_empty_slack_report():
    with pytest.raises(flow.ReportError):
        flow.parse_corner_slack("")


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_route_truncated.json"])
def test_bad_route_metrics(name):
    with pytest.raises(flow.ReportError):
        flow.parse_route_metrics(case(name))


@pytest.mark.parametrize("name", ["flow_drc_truncated.lyrdb", "flow_drc_no_items.lyrdb"])
def test_bad_drc_database(name):
    with pytest.raises(flow.ReportError):
        flow.parse_drc_database(case(name))


@pytest.mark.parametrize("missing", ["slack", "route", "drc"])
def test_missing_report(tmp_path, missing):
    files = {"slack": "flow_slack_known.rpt", "route": "flow_route_known.json", "drc": "flow_drc_clean.lyrdb"}
    files[missing] = None
    work = flow_tree(tmp_path, files["slack"], files["route"], files["drc"])
    with pytest.raises(flow.ReportError):
        flow.figures(work)
