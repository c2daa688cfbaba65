# ==========================================================================
#  test_flow.py -- route and slack parsing of the flow script
# ==========================================================================

import json
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import flow  # noqa: E402


def timing_text(slow_setup, slow_hold, fast_setup, fast_hold):
    return "\n".join([
        "[INFO ODB-0227] LEF file: sg13g2_stdcell.lef",
        f"slack slow setup {slow_setup}",
        f"slack slow hold {slow_hold}",
        f"slack fast setup {fast_setup}",
        f"slack fast hold {fast_hold}",
        "",
    ])


# --------------------------------------------------------------------------
#  Route violations
# --------------------------------------------------------------------------

@pytest.mark.parametrize("count", [0, 7])
def test_route_known_count(tmp_path, count):
    report = tmp_path / "5_2_route.json"
    report.write_text(json.dumps({"detailedroute__route__wirelength": 5120,
                                  flow.ROUTE_KEY: count,
                                  "detailedroute__route__net": 212}))
    assert flow.route_violations(report) == count


def test_route_missing_file(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "5_2_route.json")


def test_route_missing_key(tmp_path):
    report = tmp_path / "5_2_route.json"
    report.write_text(json.dumps({"detailedroute__route__wirelength": 5120}))
    with pytest.raises(flow.FlowError):
        flow.route_violations(report)


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors": 3',
    '{"detailedroute__route__drc_errors": "3"}',
    '{"detailedroute__route__drc_errors": 3.0}',
    '{"detailedroute__route__drc_errors": null}',
    '{"detailedroute__route__drc_errors": true}',
    '{"detailedroute__route__drc_errors": -1}',
    '[3]',
    '',
])
def test_route_garbled(tmp_path, text):
    report = tmp_path / "5_2_route.json"
    report.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.route_violations(report)


# --------------------------------------------------------------------------
#  Worst slack
# --------------------------------------------------------------------------

def timing_log(tmp_path, text):
    log = tmp_path / "timing.log"
    log.write_text(text)
    return log


def test_slack_slow_worse(tmp_path):
    log = timing_log(tmp_path, timing_text("231.5120", "0.4000", "240.2500", "0.9000"))
    assert flow.worst_slacks(log) == (231.512, 0.4)


def test_slack_fast_worse(tmp_path):
    log = timing_log(tmp_path, timing_text("240.2500", "0.9000", "231.5120", "0.4000"))
    assert flow.worst_slacks(log) == (231.512, 0.4)


def test_slack_negative_kept(tmp_path):
    log = timing_log(tmp_path, timing_text("-1.2500", "0.3000", "2.0000", "-0.0200"))
    assert flow.worst_slacks(log) == (-1.25, -0.02)


def test_slack_missing_file(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(tmp_path / "timing.log")


@pytest.mark.parametrize("text", [
    "",
    "\n".join(timing_text("1", "1", "1", "1").splitlines()[:-1]),
    timing_text("1", "1", "1", "1") + "slack fast hold 2\n",
    timing_text("1", "1", "nan", "1"),
    timing_text("1", "1", "1.0e-9", "1"),
    timing_text("1", "1", "1", "1") + "slack typ setup 5\n",
    timing_text("1", "1", "1", "1000000000000000019884624838656.0000"),
])
def test_slack_garbled(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(timing_log(tmp_path, text))
