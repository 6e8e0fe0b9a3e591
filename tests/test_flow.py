import json

import pytest

from flow.run import FlowError, corner_figures, read_metrics, route_violations, summary

SLOW = """\
worst slack max 1.2500
worst slack min 0.3100
clock to output clk 3.4291
clock to output ckb 2.2615
dec setup 0.4100
antenna violations 0
"""

FAST = """\
worst slack max 4.8000
worst slack min 0.1200
clock to output clk 1.1000
clock to output ckb 0.7000
dec setup 0.1500
antenna violations 0
"""

METRICS = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}


def test_one_corner_is_read():
    figures = corner_figures(SLOW)
    assert figures == {"setup": 1.25, "hold": 0.31, "clk_to_out": 3.4291, "ckb_to_out": 2.2615,
                       "dec_setup": 0.41, "antenna": 0}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    reports = {"slow": SLOW, "fast": FAST}
    figures = summary({name: reports[name] for name in order}, METRICS)
    assert figures["setup_slack_ns"] == 1.25
    assert figures["hold_slack_ns"] == 0.12
    assert figures["violations"] == 0
    assert figures["dec_setup_ns"] == 0.41


def test_clock_to_output_comes_from_the_slow_corner():
    figures = summary({"fast": FAST, "slow": SLOW}, METRICS)
    assert figures["clk_to_out_ns"] == 3.4291
    assert figures["ckb_to_out_ns"] == 2.2615


def test_negative_slack_stays_negative():
    slow = SLOW.replace("worst slack max 1.2500", "worst slack max -0.0291")
    fast = FAST.replace("worst slack min 0.1200", "worst slack min -0.0500")
    figures = summary({"slow": slow, "fast": fast}, METRICS)
    assert figures["setup_slack_ns"] == -0.0291
    assert figures["hold_slack_ns"] == -0.05


def test_violations_add_routing_and_antenna():
    fast = FAST.replace("antenna violations 0", "antenna violations 2")
    metrics = dict(METRICS, detailedroute__route__drc_errors=3)
    assert summary({"slow": SLOW, "fast": fast}, metrics)["violations"] == 5


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("worst slack max 1.2500\n", ""),
    SLOW.replace("worst slack min 0.3100", "worst slack min INF"),
    SLOW.replace("worst slack max 1.2500", "worst slack max 1.25.0"),
    SLOW + "worst slack max 0.5000\n",
    SLOW.replace("clock to output ckb 2.2615\n", ""),
    SLOW.replace("antenna violations 0", "antenna violations -1"),
    SLOW.replace("antenna violations 0\n", ""),
    SLOW.replace("dec setup 0.4100\n", ""),
    SLOW.replace("dec setup 0.4100", "dec setup nan"),
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(FlowError):
        corner_figures(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_dec_setup_is_the_larger_of_two_corners(order):
    reports = {"slow": SLOW, "fast": FAST.replace("dec setup 0.1500", "dec setup 0.6000")}
    assert summary({name: reports[name] for name in order}, METRICS)["dec_setup_ns"] == 0.6


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        summary({"fast": FAST}, METRICS)
    with pytest.raises(FlowError):
        summary({}, METRICS)


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "0"},
                                     {"detailedroute__route__drc_errors": -1},
                                     {"detailedroute__route__drc_errors": 1.5}])
def test_missing_or_garbled_route_metric_fails(metrics):
    with pytest.raises(FlowError):
        route_violations(metrics)


def test_metrics_file_is_read(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(dict(METRICS, detailedroute__route__drc_errors=7)))
    assert route_violations(read_metrics(path)) == 7


def test_missing_or_garbled_metrics_file_fails(tmp_path):
    with pytest.raises(FlowError):
        read_metrics(tmp_path / "absent.json")
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowError):
        read_metrics(path)
