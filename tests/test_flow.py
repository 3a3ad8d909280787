# ----------------------------------------------------------------------------
# test_flow.py  flow report readers on written cases
# ----------------------------------------------------------------------------
import os

import pytest

from boslf import flow


CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

def test_route_violations_add_drc_and_antenna_nets():
    assert flow.read_route_violations(read_case("route_metrics.json")) == 5


def test_route_violations_clean():
    text = '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}'
    assert flow.read_route_violations(text) == 0


@pytest.mark.parametrize("text", [
    "",
    "Number of violations = 0.",
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": 1.5, "detailedroute__antenna__violating__nets": 0}',
    "[3, 2]",
])
def test_route_violations_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(text)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_worst_slack_reads_setup_and_hold_with_sign():
    assert flow.read_worst_slack(read_case("worst_slack.log")) == {"setup": 13.1949, "hold": -0.0213}


@pytest.mark.parametrize("slow, fast", [(0.45, 1.80), (1.80, 0.45), (-0.2, 0.3), (0.3, -0.2)])
def test_worst_is_the_smaller_slack_in_either_order(slow, fast):
    assert flow.worst({"slow": slow, "fast": fast}) == min(slow, fast)
    assert flow.worst({"fast": fast, "slow": slow}) == min(slow, fast)


def test_worst_needs_every_corner():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst({"slow": 1.0})


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 13.1949\n",
    "worst slack min 0.45\n",
    "worst slack max INF\nworst slack min 0.45\n",
    "worst slack max 1e30\nworst slack min 0.45\n",
    "worst slack max 13.19 ns\nworst slack min 0.45\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.45\n",
])
def test_worst_slack_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.read_worst_slack(text)


# ----------------------------------------------------------------------------
# Derate and make variables
# ----------------------------------------------------------------------------

def test_derate_of_five_percent_passes():
    flow.check_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")


@pytest.mark.parametrize("text", [
    "",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n",
])
def test_derate_missing_or_short_fails(text):
    with pytest.raises(flow.FlowError):
        flow.check_derate(text)


def test_make_variables():
    text = "RESULTS_DIR: /tmp/results\nSLOW_LIB_FILES: /a.lib /b.lib\n"
    values = flow.read_make_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert values == {"RESULTS_DIR": "/tmp/results", "SLOW_LIB_FILES": "/a.lib /b.lib"}


def test_make_variables_empty_or_missing_fail():
    with pytest.raises(flow.FlowError, match="FAST_LIB_FILES"):
        flow.read_make_variables("FAST_LIB_FILES: \n", ["FAST_LIB_FILES"])
    with pytest.raises(flow.FlowError, match="RESULTS_DIR"):
        flow.read_make_variables("LOG_DIR: /tmp\n", ["RESULTS_DIR"])
