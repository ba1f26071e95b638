# =============================================================================
# test_flow_bench.py     Readers of the flow's routing and timing reports
# =============================================================================

import json

import pytest

from muscat.flow_bench import FlowError, read_route_violations, read_slacks


def timing(*lines, done=True):
    return "\n".join(["Found 0 partially unannotated drivers.", *lines, *["timing done"] * done]) + "\n"


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

def test_worst_slack_in_both_orders():
    lines = ["slack max a/D 6.25", "slack max b/D 2.125", "slack min a/D 0.75", "slack min b/D 0.5"]
    assert read_slacks(timing(*lines)) == (2.125, 0.5)
    assert read_slacks(timing(*reversed(lines))) == (2.125, 0.5)


def test_negative_slack_stays_negative():
    setup, hold = read_slacks(timing("slack max a/D 3.0", "slack max b/D -0.25", "slack min a/D -0.031"))
    assert setup == -0.25
    assert hold == -0.031


def test_missing_delay_fails():
    with pytest.raises(FlowError, match="no min path"):
        read_slacks(timing("slack max a/D 3.0"))


def test_report_cut_short_fails():
    with pytest.raises(FlowError, match="ends early"):
        read_slacks(timing("slack max a/D 3.0", "slack min a/D 1.0", done=False))


@pytest.mark.parametrize("line", ["slack max a/D", "slack max a/D 1.0 extra", "slack max a/D nan", "slack late a/D 1.0",
                                  "slack min a/D 1.0e9", "slack max a/D 0.5ns"])
def test_garbled_slack_line_fails(line):
    with pytest.raises(FlowError):
        read_slacks(timing(line, "slack max b/D 1.0", "slack min b/D 1.0"))


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

DRC_REPORT = """\
violation type: Short
\tsrcs: net12 net15
\tbbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer met1
violation type: Min spacing
\tsrcs: net3 PIN/VPWR
\tbbox = ( 2.0, 1.0 ) - ( 2.1, 1.1 ) on Layer met2
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 40, "detailedroute__route__drc_errors": count})


def test_route_clean():
    assert read_route_violations(metrics(0), "") == 0


def test_route_violations_counted():
    assert read_route_violations(metrics(2), DRC_REPORT) == 2


def test_route_count_against_report_fails():
    with pytest.raises(FlowError, match="lists 2"):
        read_route_violations(metrics(0), DRC_REPORT)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
                                  json.dumps({"detailedroute__route__drc_errors": "none"}),
                                  json.dumps({"detailedroute__route__drc_errors": -1})])
def test_missing_or_garbled_metrics_fail(text):
    with pytest.raises(FlowError):
        read_route_violations(text, "")
