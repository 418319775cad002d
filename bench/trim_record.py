#!/usr/bin/env python3
"""The tester's trim procedure on the model through the controller, at each
corner's parameters from the model bench's run folders, as a short record.

usage: trim_record.py OUTPUT [RUNS]
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lauvref_measure as lm  # noqa: E402

RUNS = os.path.join("build", "signoff", "lauvref.sim.model", "spec", "model")
CORNERS = ("tt", "slow_cold", "fast_hot")
RUN_FOLDER = "%s_temp_27_vdd_3.3"
PARAMS = "model_params.txt"
SOURCES = (os.path.join("ip", "lauvref_ctrl.sv"), os.path.join("ip", "lauvref_model.sv"),
           os.path.join("bench", "trim_record_tb.sv"))
LINE = re.compile(r"^(visit|chosen) code (\d+) vref_mv ([-+0-9.eE]+)$")


def parse_record(text):
    """The testbench's visit and chosen lines: ([(code, mV)] in visit order,
    (code, mV)). A fatal, error or warning, a garbled line, a code visited
    twice or not exactly one chosen line fails."""
    bad = re.search(r"(?im)^.*\b(fatal|error|warning)\b.*$", text)
    if bad:
        raise lm.MeasureError("trim testbench reported: %s" % bad.group(0).strip())
    visits, chosen = [], []
    for line in text.splitlines():
        if not line.startswith(("visit", "chosen")):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise lm.MeasureError("garbled record line: %r" % line)
        code = int(match.group(2))
        mv = lm._finite(match.group(3), "VREF at code %d" % code)
        if not 0 <= code < 2 ** lm.TRIM_BITS:
            raise lm.MeasureError("code %d out of range" % code)
        if match.group(1) == "visit":
            if code in dict(visits):
                raise lm.MeasureError("code %d visited twice" % code)
            visits.append((code, mv))
        else:
            chosen.append((code, mv))
    if len(chosen) != 1 or not visits:
        raise lm.MeasureError("want visits and one chosen code, got %d visits and %d chosen"
                              % (len(visits), len(chosen)))
    return visits, chosen[0]


def check_record(visits, chosen):
    """The testbench's search against trim_search on the same readings: the
    same codes in the same order, the same choice and the reading of the
    chosen code."""
    readings = dict(visits)
    order = []

    def measure(code):
        if code not in readings:
            raise lm.MeasureError("trim_search reads code %d, which the testbench did not" % code)
        order.append(code)
        return readings[code]

    code, mv = lm.trim_search(measure, lm.TARGET_MV, 0, 2 ** lm.TRIM_BITS - 1)
    if order != [c for c, _ in visits]:
        raise lm.MeasureError("testbench visited %s, trim_search %s"
                              % ([c for c, _ in visits], order))
    if chosen != (code, mv):
        raise lm.MeasureError("testbench chose %s, trim_search %s" % (chosen, (code, mv)))


def run(vvp, params):
    return lm.run_vvp(vvp, ["+model_params=%s" % params])


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    output = argv[1]
    runs = argv[2] if len(argv) == 3 else RUNS
    try:
        params = {}
        for corner in CORNERS:
            params[corner] = os.path.join(runs, RUN_FOLDER % corner, PARAMS)
            if not os.path.isfile(params[corner]):
                raise lm.MeasureError("no %s: run 'signoff sim signoff/lauvref.toml model -j 2' "
                                      "first" % params[corner])
        os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
        vvp = os.path.splitext(output)[0] + ".vvp"
        lm.compile_verilog(SOURCES, vvp)
        lines = ["# tester trim procedure on lauvref_model through lauvref_ctrl at 27 C, 3.3 V,"
                 " written by bench/trim_record.py"]
        for corner in CORNERS:
            visits, chosen = parse_record(run(vvp, params[corner]))
            check_record(visits, chosen)
            lines.append("corner %s, parameters %s" % (corner, params[corner]))
            lines += ["  visit code %d vref_mv %.4f" % visit for visit in visits]
            lines.append("  chosen code %d vref_mv %.4f" % chosen)
    except (lm.MeasureError, OSError) as e:
        print("trim record failed: %s" % e, file=sys.stderr)
        return 1
    with open(output, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
