#!/usr/bin/env python3
"""Test controller through OpenROAD-flow-scripts to a routed GDS, then OpenSTA at each corner."""
import os
import re
import shutil
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
BUILD = os.path.join(os.path.dirname(FLOW), "build", "flow")
CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
UNROUTED = re.compile(r"^\[WARNING ODB-0232\] Net \S+ is not routed\.$")
ROUTED = re.compile(r"^design_is_routed ([01])$")


class FlowError(Exception):
    pass


def read_report(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"report missing: {path} ({error.strerror})")


def sections(text, names):
    """Lines under each '== NAME' marker; every name and the closing '== end' must appear once."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise FlowError(f"section {current} appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    for name in list(names) + ["end"]:
        if name not in found:
            raise FlowError(f"section {name} missing: the run stopped early")
    return found


def flow_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no {name}")
    return values


def drc_count(text):
    """Entries of the detailed router's DRC report, which is empty after a clean route."""
    count = 0
    placed = True
    for line in text.splitlines():
        if line.startswith("violation type: "):
            if not placed:
                raise FlowError("DRC entry without a bbox")
            count += 1
            placed = False
        elif line.startswith("\tbbox = ") and " on Layer " in line and count:
            placed = True
        elif line.strip() and not (line.startswith("\t") and count):
            raise FlowError(f"DRC report line not understood: {line!r}")
    if not placed:
        raise FlowError("DRC entry without a bbox")
    return count


def route_counts(text):
    """Antenna-violating nets and unrouted nets from routed.tcl's log."""
    found = sections(text, ["antennas", "routing"])

    antennas = [ANTENNA.match(line) for line in found["antennas"]]
    antennas = [int(match.group(1)) for match in antennas if match]
    if len(antennas) != 1:
        raise FlowError("antenna check gives no single count of violating nets")

    unrouted = sum(1 for line in found["routing"] if UNROUTED.match(line))
    verdicts = [ROUTED.match(line) for line in found["routing"]]
    verdicts = [match.group(1) for match in verdicts if match]
    if len(verdicts) != 1 or (verdicts[0] == "1") != (unrouted == 0):
        raise FlowError("unrouted nets listed do not agree with design_is_routed")
    return antennas[0], unrouted


def worst_slacks(text):
    """Worst setup and hold slack of an OpenSTA log; recovery and removal count with them."""
    for line in text.splitlines():
        if line.startswith(("Warning", "Error")):
            raise FlowError(f"OpenSTA: {line}")
    found = sections(text, ["check_setup", "setup", "hold"])
    worst = []
    for name in ("setup", "hold"):
        lines = found[name]
        paths = sum(1 for line in lines if line.startswith("Startpoint: "))
        slacks = [float(match.group(1)) for match in map(SLACK.match, lines) if match]
        if not slacks or len(slacks) != paths:
            raise FlowError(f"{name}: {paths} paths with {len(slacks)} slacks read")
        worst.append(min(slacks))
    return tuple(worst)


def run(command, log, env=None):
    path = os.path.join(BUILD, log)
    with open(path, "w") as handle:
        try:
            result = subprocess.run(command, cwd=BUILD, env=env, stdout=handle,
                                    stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"{command[0]}: {error.strerror}")
    if result.returncode:
        raise FlowError(f"{command[0]} {command[-1]} failed with {result.returncode}, see {path}")
    return read_report(path)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    shutil.rmtree(BUILD, ignore_errors=True)
    os.makedirs(BUILD)

    make = ["make", "-f", os.path.join(flow_home, "Makefile"),
            "DESIGN_CONFIG=" + os.path.join(FLOW, "config.mk"), "WORK_HOME=" + BUILD, "NUM_CORES=2"]
    run(make + ["finish"], "flow.log")
    names = ["RESULTS_DIR", "REPORTS_DIR"] + [corner.upper() + "_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(run(make + ["-s"] + ["print-" + name for name in names],
                                   "variables.log"), names)
    results = variables["RESULTS_DIR"]
    for name in ("6_final.gds", "6_final.odb", "6_final.v", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"the flow wrote no {name}")

    # routed violations
    drc = drc_count(read_report(os.path.join(variables["REPORTS_DIR"], "5_route_drc.rpt")))
    env = dict(os.environ, ODB=os.path.join(results, "6_final.odb"))
    antennas, unrouted = route_counts(run(["openroad", "-no_init", "-threads", "2", "-exit",
                                           os.path.join(FLOW, "routed.tcl")], "routed.log", env))
    print(f"routed: {drc} DRC violations, {antennas} antenna nets, {unrouted} unrouted nets")
    print(f"violations = {drc + antennas + unrouted}")

    # slack at each corner
    for corner in CORNERS:
        env = dict(os.environ, LIBERTY=variables[corner.upper() + "_LIB_FILES"],
                   NETLIST=os.path.join(results, "6_final.v"),
                   SPEF=os.path.join(results, "6_final.spef"),
                   SDC=os.path.join(FLOW, "lauvref_ctrl.sdc"))
        setup, hold = worst_slacks(run(["sta", "-no_init", "-exit", os.path.join(FLOW, "sta.tcl")],
                                       f"sta_{corner}.log", env))
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
