import pytest

from varpwm.flow import FlowError, route_violations, slacks


def timing_log(setup="4.893", hold="0.384", check_setup="", unannotated=("clkload0/Y",),
               unconnected=("clkload0/Y",)):
    listed = "".join(f" {pin}\n" for pin in unannotated)
    return ("[INFO ORD-0030] Using 2 thread(s).\n"
            "== check_setup\n"
            f"{check_setup}"
            "== annotation\n"
            f"Found {len(unannotated)} unannotated drivers.\n{listed}"
            "Found 0 partially unannotated drivers.\n"
            "== unconnected\n"
            + "".join(f"{pin}\n" for pin in unconnected) +
            "== slack\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n"
            "== paths\n"
            "Startpoint: outp (input port clocked by CLKT)\n"
            "            4.893   slack (MET)\n")


ROUTE_LOG = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 144 violations.
[INFO DRT-0199]   Number of violations = 144.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 19 violations.
[INFO DRT-0199]   Number of violations = 19.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with {last} violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


# SLACK

def test_slacks_from_a_known_log():
    assert slacks(timing_log()) == {"setup": 4.893, "hold": 0.384}


def test_negative_slack_is_kept():
    assert slacks(timing_log(setup="-0.120", hold="-2"))["setup"] == -0.12
    assert slacks(timing_log(setup="-0.120", hold="-2"))["hold"] == -2.0


def test_dummy_loads_without_parasitics_pass():
    assert slacks(timing_log(unannotated=(), unconnected=()))["setup"] == 4.893


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "", "4.893 ns", "4,893", "x"])
def test_garbled_slack_raises(value):
    with pytest.raises(FlowError):
        slacks(timing_log(setup=value))
    with pytest.raises(FlowError):
        slacks(timing_log(hold=value))


def test_missing_slack_line_raises():
    with pytest.raises(FlowError, match="worst slack min"):
        slacks(timing_log().replace("worst slack min 0.384\n", ""))


def test_repeated_slack_line_raises():
    with pytest.raises(FlowError, match="2 'worst slack max'"):
        slacks(timing_log().replace("worst slack max 4.893\n", "worst slack max 4.893\nworst slack max 1.0\n"))


@pytest.mark.parametrize("name", ["check_setup", "annotation", "unconnected", "slack"])
def test_missing_section_raises(name):
    with pytest.raises(FlowError):
        slacks(timing_log().replace(f"== {name}\n", ""))


def test_empty_log_raises():
    with pytest.raises(FlowError):
        slacks("")


def test_unconstrained_logic_raises():
    with pytest.raises(FlowError, match="check_setup"):
        slacks(timing_log(check_setup="Warning: There is 1 unconstrained endpoint.\n  tword\n"))


def test_unannotated_connected_driver_raises():
    with pytest.raises(FlowError, match="connected drivers"):
        slacks(timing_log(unannotated=("clkload0/Y", "_512_/Y")))


def test_partly_unannotated_driver_raises():
    log = timing_log().replace("Found 0 partially", "Found 1 partially")
    with pytest.raises(FlowError, match="partly"):
        slacks(log)


# ROUTE VIOLATIONS

def test_route_violations_from_the_last_iteration():
    assert route_violations(ROUTE_LOG.format(last=0)) == 0
    assert route_violations(ROUTE_LOG.format(last=3)) == 3


def test_missing_violation_count_raises():
    with pytest.raises(FlowError, match="no violation count"):
        route_violations("[INFO DRT-0194] Start detail routing.\n")


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "nan"])
def test_garbled_violation_count_raises(value):
    with pytest.raises(FlowError):
        route_violations(ROUTE_LOG.format(last=value))


def test_unfinished_route_raises():
    log = ROUTE_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError, match="did not complete"):
        route_violations(log)
