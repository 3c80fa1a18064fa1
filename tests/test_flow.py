import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

VIOLATION = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def write_route(folder, count, listed):
    metrics = folder / "5_2_route.json"
    report = folder / "5_route_drc.rpt"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": count,
                                   "detailedroute__route__wirelength": 1234}))
    report.write_text(VIOLATION * listed)
    return metrics, report


# ROUTING
@pytest.mark.parametrize("count", [0, 2])
def test_route_violations_known_count(tmp_path, count):
    assert flow.route_violations(*write_route(tmp_path, count, count)) == count


def test_route_count_against_report_mismatch_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="1 violations listed against 2"):
        flow.route_violations(*write_route(tmp_path, 2, 1))


def test_missing_route_report_fails(tmp_path):
    metrics, report = write_route(tmp_path, 0, 0)
    report.unlink()
    with pytest.raises(flow.FlowError, match="no routing DRC report"):
        flow.route_violations(metrics, report)


def test_missing_metrics_fails(tmp_path):
    metrics, report = write_route(tmp_path, 0, 0)
    metrics.unlink()
    with pytest.raises(flow.FlowError, match="no routing metrics"):
        flow.route_violations(metrics, report)


@pytest.mark.parametrize("text", ["{", "[]", '{"other": 0}', '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_garbled_metrics_fail(tmp_path, text):
    metrics, report = write_route(tmp_path, 0, 0)
    metrics.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, report)


# TIMING
def timing_log(corner, setup="3.0383", hold="0.1707", clean=True):
    lines = ["OpenROAD 26Q2"]
    if clean:
        lines.append("check_setup clean")
    lines += [f"setup_slack_ns {corner} {setup}", f"hold_slack_ns {corner} {hold}"]
    return "\n".join(lines) + "\n"


def test_corner_slacks_known_values():
    assert flow.corner_slacks(timing_log("ss_n40C_1v60"), "ss_n40C_1v60") == (3.0383, 0.1707)


def test_negative_slack_keeps_its_sign():
    assert flow.corner_slacks(timing_log("ff_n40C_1v95", "-0.25", "-0.01"), "ff_n40C_1v95") == (-0.25, -0.01)


def test_unclean_constraints_fail():
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.corner_slacks(timing_log("ss_n40C_1v60", clean=False), "ss_n40C_1v60")


def test_missing_hold_slack_fails():
    text = "check_setup clean\nsetup_slack_ns ss_n40C_1v60 3.0\n"
    with pytest.raises(flow.FlowError, match="no hold slack"):
        flow.corner_slacks(text, "ss_n40C_1v60")


@pytest.mark.parametrize("value", ["INF", "abc", "1e30", "nan"])
def test_unreadable_or_untimed_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(timing_log("ss_n40C_1v60", setup=value), "ss_n40C_1v60")


def test_slack_of_another_corner_fails():
    with pytest.raises(flow.FlowError, match="for corner ff_n40C_1v95"):
        flow.corner_slacks(timing_log("ff_n40C_1v95"), "ss_n40C_1v60")


def test_repeated_slack_fails():
    text = timing_log("ss_n40C_1v60") + "setup_slack_ns ss_n40C_1v60 1.0\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slacks(text, "ss_n40C_1v60")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_the_lowest_in_either_order(order):
    values = {"slow": (3.0, 0.6), "fast": (6.9, 0.17)}
    slacks = {name: values[name] for name in order}
    assert flow.worst(slacks) == ((3.0, "slow"), (0.17, "fast"))


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})
