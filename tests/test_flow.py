import os
import re
import sys

import pytest

from helpers import case

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

# The cases are the tools' own output on the controller: the detailed router's report after
# its first pass, and the logs of routed.tcl and of sta.tcl at the slow corner.


def paths(text, section):
    body = text.split(f"== {section}\n")[1].split("\n== ")[0]
    return re.findall(r"Startpoint: .*?slack \((?:MET|VIOLATED)\)\n", body, re.S)


def sta_log(setup, hold):
    return ("== check_setup\n== setup\n" + "\n".join(setup) + "\n== hold\n" + "\n".join(hold)
            + "\n== end\n")


# DRC report

def test_drc_counts_each_entry():
    assert run_flow.drc_count(case("flow_route_drc.rpt")) == 4


def test_drc_empty_report_is_clean():
    assert run_flow.drc_count("") == 0


def test_drc_entry_without_bbox_fails():
    text = case("flow_route_drc.rpt").rstrip("\n").rsplit("\n", 1)[0]
    with pytest.raises(FlowError):
        run_flow.drc_count(text)


def test_drc_stray_line_fails():
    with pytest.raises(FlowError):
        run_flow.drc_count("Number of violations = 0\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        run_flow.read_report(str(tmp_path / "5_route_drc.rpt"))


# antennas and unrouted nets

def test_clean_route():
    assert run_flow.route_counts(case("flow_routed.log")) == (0, 0)


def test_antenna_nets_counted():
    text = case("flow_routed.log").replace("Found 0 net violations", "Found 3 net violations")
    assert run_flow.route_counts(text) == (3, 0)


def test_unrouted_nets_counted():
    text = case("flow_routed.log").replace(
        "design_is_routed 1",
        "[WARNING ODB-0232] Net sdo is not routed.\n"
        "[WARNING ODB-0232] Net trim[3] is not routed.\n"
        "design_is_routed 0")
    assert run_flow.route_counts(text) == (0, 2)


def test_unrouted_verdict_without_nets_fails():
    text = case("flow_routed.log").replace("design_is_routed 1", "design_is_routed 0")
    with pytest.raises(FlowError):
        run_flow.route_counts(text)


def test_antenna_count_missing_fails():
    text = case("flow_routed.log").replace("[INFO ANT-0002] Found 0 net violations.\n", "")
    with pytest.raises(FlowError):
        run_flow.route_counts(text)


def test_routed_log_cut_short_fails():
    with pytest.raises(FlowError):
        run_flow.route_counts(case("flow_routed.log").split("== routing")[0])


# slack

def test_worst_slacks_of_known_report():
    assert run_flow.worst_slacks(case("flow_sta_slow.log")) == (16.2989, 0.8384)


def test_worst_slack_in_either_order():
    text = case("flow_sta_slow.log")
    setup, hold = paths(text, "setup"), paths(text, "hold")
    assert len(setup) == 2 and len(hold) == 2
    assert run_flow.worst_slacks(sta_log(setup, hold)) == (16.2989, 0.8384)
    assert run_flow.worst_slacks(sta_log(setup[::-1], hold[::-1])) == (16.2989, 0.8384)


def test_violated_slack_is_negative():
    text = case("flow_sta_slow.log").replace("0.8384   slack (MET)", "-0.8384   slack (VIOLATED)")
    assert run_flow.worst_slacks(text) == (16.2989, -0.8384)


def test_unconstrained_endpoints_fail():
    text = case("flow_sta_slow.log").replace(
        "== check_setup\n", "== check_setup\nWarning: There are 9 unconstrained endpoints.\n  sdo\n")
    with pytest.raises(FlowError):
        run_flow.worst_slacks(text)


def test_no_paths_fails():
    text = case("flow_sta_slow.log")
    text = text.split("== hold")[0] + "== hold\nNo paths found.\n== end\n"
    with pytest.raises(FlowError):
        run_flow.worst_slacks(text)


def test_garbled_slack_fails():
    text = case("flow_sta_slow.log").replace("16.2989   slack (MET)", "16.2O89   slack (MET)")
    with pytest.raises(FlowError):
        run_flow.worst_slacks(text)


def test_sta_log_cut_short_fails():
    with pytest.raises(FlowError):
        run_flow.worst_slacks(case("flow_sta_slow.log").split("== end")[0])


# flow variables

def test_flow_variables():
    text = "RESULTS_DIR: /b/results\nSLOW_LIB_FILES: /l/ss.lib\n"
    assert run_flow.flow_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"]) == {
        "RESULTS_DIR": "/b/results", "SLOW_LIB_FILES": "/l/ss.lib"}


def test_flow_variable_empty_fails():
    with pytest.raises(FlowError):
        run_flow.flow_variables("RESULTS_DIR: /b/results\nFAST_LIB_FILES: \n",
                                ["RESULTS_DIR", "FAST_LIB_FILES"])
