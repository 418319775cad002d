#!/usr/bin/env python3
"""Icarus runs of the test controller's bench and reset test, printed as figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

import lauvref_measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "ip/lauvref_ctrl.sv"
MODEL = "ip/lauvref_model.sv"
PARAMS = "tests/cases/model_params_tt.txt"

BENCHES = {
    "controller": {"top": "ctrl_tb", "testbench": "bench/ctrl_tb.sv",
                   "model": True, "target": True, "figures": ("failures", "checks")},
    "reset": {"top": "ctrl_reset_tb", "testbench": "bench/ctrl_reset_tb.sv",
              "model": False, "target": False, "figures": ("unknown_outputs",)},
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"^[0-9]+$")


class LogicError(Exception):
    pass


def parse_figures(text, names):
    """The named counts from a simulation's output, as a dict of ints.

    Every name must appear exactly once as "name = count".  A line of that
    shape under another name, a count that is not a whole number, or a
    line that starts with an expected name and breaks the shape fails too."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            stripped = line.strip()
            if any(re.match(r"%s\b" % name, stripped) for name in names):
                raise LogicError("line %d is garbled: %r" % (number, line))
            continue
        name, value = match.groups()
        if name not in names:
            raise LogicError("line %d has an unexpected figure: %r" % (number, line))
        if name in found:
            raise LogicError("figure %s is printed twice (line %d)" % (name, number))
        if not COUNT.match(value):
            raise LogicError("figure %s has no count: %r" % (name, value))
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("output lacks %s" % ", ".join(missing))
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError("%s is not installed" % name)
    return path


def simulate(sources, top, workdir, plusargs=()):
    """Compile with iverilog -g2012 and run vvp; the run's standard output."""
    for source in sources:
        if not os.path.isfile(source):
            raise LogicError("source %s does not exist" % source)
    image = os.path.join(workdir, top + ".vvp")
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", image] + list(sources),
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0:
        raise LogicError("iverilog failed (exit %d):\n%s" % (compiled.returncode, compiled.stdout))
    run = subprocess.run([tool("vvp"), "-n", image] + list(plusargs), cwd=workdir,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(workdir, top + ".log"), "w") as log:
        log.write(run.stdout)
    if run.returncode != 0:
        raise LogicError("vvp failed (exit %d):\n%s" % (run.returncode, run.stdout))
    return run.stdout


def run_bench(name, workdir, rtl=RTL, model=MODEL, params=PARAMS,
              target_mv=lauvref_measure.TESTER_TARGET_MV, testbench=None):
    bench = BENCHES[name]
    sources = [os.path.join(ROOT, testbench or bench["testbench"]), os.path.join(ROOT, rtl)]
    plusargs = []
    if bench["model"]:
        sources.append(os.path.join(ROOT, model))
        params = os.path.join(ROOT, params)
        if not os.path.isfile(params):
            raise LogicError("model parameters %s do not exist" % params)
        plusargs.append("+model_params=" + params)
    if bench["target"]:
        plusargs.append("+target_mv=%r" % float(target_mv))
    output = simulate(sources, bench["top"], workdir, plusargs)
    return output, parse_figures(output, bench["figures"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--rtl", default=RTL, help="controller source, from the project's root")
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--params", default=PARAMS)
    args = parser.parse_args(argv)

    try:
        workdir = os.environ.get("SIGNOFF_DIR")
        if workdir:
            output, figures = run_bench(args.bench, workdir, args.rtl, args.model, args.params)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                output, figures = run_bench(args.bench, scratch, args.rtl, args.model, args.params)
    except LogicError as err:
        print("%s: %s" % (args.bench, err), file=sys.stderr)
        return 1

    # the run's own lines (mismatches, unknowns) go to the log, the figures to signoff
    names = BENCHES[args.bench]["figures"]
    for line in output.splitlines():
        if not FIGURE_LINE.match(line):
            print(line, file=sys.stderr)
    for name in names:
        print("%s = %d" % (name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
