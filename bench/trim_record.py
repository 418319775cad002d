#!/usr/bin/env python3
"""Command bench `trim`: the tester's trim procedure on the model through
the serial test controller, at SIGNOFF_TEMP and SIGNOFF_VDD.

The model's parameters come from the model bench's block runs at the corner
(bench/model.py). The procedure (bench/trim_record_tb.sv, in Icarus) reads
the test pin with tsel 1 against lauvref_measure.TESTER_TARGET_MV, then
applies the chosen code with tsel 0. Prints trimmed_mv (the model's VREF in
use at the chosen code), trim_code and pin_mv (the pin's reading of that
code), and writes the visits and the choice to $SIGNOFF_DIR/trim_record.txt.

With --gather, the records of the three corners from the last run of the
bench are checked again and written into one file.

usage: trim_record.py [--gather OUTPUT [RUNS]]
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lauvref_measure as lm  # noqa: E402
import model  # noqa: E402

RUNS = os.path.join("build", "signoff", "lauvref.sim.trim", "spec", "trim")
CORNERS = ("tt", "slow_cold", "fast_hot")
RUN_FOLDER = "%s_temp_27_vdd_3.3"
RECORD = "trim_record.txt"
SOURCES = (os.path.join("ip", "lauvref_ctrl.sv"), os.path.join("ip", "lauvref_model.sv"),
           os.path.join("bench", "trim_record_tb.sv"))
LINE = re.compile(r"^(visit|chosen) code (\d+) pin_mv ([-+0-9.eE]+)$|"
                  r"^(in_use) code (\d+) vref_mv ([-+0-9.eE]+)$")
# VREF in use above the pin's reading of the same code, at most (mV); the
# tester's own drop is about 1 mV
DROP_MAX_MV = 10.0


def parse_record(text):
    """The testbench's visit, chosen and in_use lines: ([(code, pin mV)] in
    visit order, (code, pin mV), (code, VREF mV in use)). A fatal, error or
    warning, a garbled line, a code visited twice or not exactly one chosen
    and one in_use line fails."""
    bad = re.search(r"(?im)^.*\b(fatal|error|warning)\b.*$", text)
    if bad:
        raise lm.MeasureError("trim testbench reported: %s" % bad.group(0).strip())
    visits, chosen, in_use = [], [], []
    for line in text.splitlines():
        if not line.startswith(("visit", "chosen", "in_use")):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise lm.MeasureError("garbled record line: %r" % line)
        kind, code, mv = match.group(1, 2, 3) if match.group(1) else match.group(4, 5, 6)
        code = int(code)
        mv = lm._finite(mv, "%s at code %d" % (kind, code))
        if not 0 <= code < 2 ** lm.TRIM_BITS:
            raise lm.MeasureError("code %d out of range" % code)
        if kind == "visit":
            if code in dict(visits):
                raise lm.MeasureError("code %d visited twice" % code)
            visits.append((code, mv))
        else:
            (chosen if kind == "chosen" else in_use).append((code, mv))
    if len(chosen) != 1 or len(in_use) != 1 or not visits:
        raise lm.MeasureError("want visits, one chosen and one in_use line, got %d, %d and %d"
                              % (len(visits), len(chosen), len(in_use)))
    return visits, chosen[0], in_use[0]


def check_record(visits, chosen, in_use, target_mv=None):
    """The testbench's search against trim_search on the same readings and
    target: the same codes in the same order, the same choice and the
    reading of the chosen code; then the chosen code in use, with VREF above
    the pin's reading by less than DROP_MAX_MV."""
    target_mv = lm.TESTER_TARGET_MV if target_mv is None else target_mv
    readings = dict(visits)
    order = []

    def measure(code):
        if code not in readings:
            raise lm.MeasureError("trim_search reads code %d, which the testbench did not" % code)
        order.append(code)
        return readings[code]

    code, mv = lm.trim_search(measure, target_mv, 0, 2 ** lm.TRIM_BITS - 1)
    if order != [c for c, _ in visits]:
        raise lm.MeasureError("testbench visited %s, trim_search %s"
                              % ([c for c, _ in visits], order))
    if chosen != (code, mv):
        raise lm.MeasureError("testbench chose %s, trim_search %s" % (chosen, (code, mv)))
    if in_use[0] != code:
        raise lm.MeasureError("testbench chose code %d and applied %d" % (code, in_use[0]))
    if not 0 < in_use[1] - mv < DROP_MAX_MV:
        raise lm.MeasureError("VREF in use %.4f mV against the pin's %.4f mV at code %d"
                              % (in_use[1], mv, code))


def run(vvp, params, target_mv, temp, vbat, log=None):
    return lm.run_vvp(vvp, ["+model_params=%s" % params, "+target_mv=%r" % target_mv,
                            "+temp_c=%r" % temp, "+vbat=%r" % vbat], log=log)


def record_text(visits, chosen, in_use, header):
    lines = ["# %s" % line for line in header]
    lines += ["visit code %d pin_mv %.6f" % visit for visit in visits]
    lines.append("chosen code %d pin_mv %.6f" % chosen)
    lines.append("in_use code %d vref_mv %.6f" % in_use)
    return "\n".join(lines) + "\n"


def bench():
    try:
        env = lm.BenchEnv()
        params, _ = model.make_params(env)
        vvp = lm.compile_verilog([os.path.join(env.root, s) for s in SOURCES],
                                 os.path.join(env.dir, "trim_record.vvp"))
        out = run(vvp, params, lm.TESTER_TARGET_MV, env.temp, env.vdd,
                  log=os.path.join(env.dir, "trim_record.log"))
        visits, chosen, in_use = parse_record(out)
        check_record(visits, chosen, in_use)
        header = ["tester trim procedure on lauvref_model through lauvref_ctrl, written by "
                  "bench/trim_record.py",
                  "corner %s: process %s, resistors %s, at %g C and %g V, target %.4f mV on "
                  "the test pin" % (env.corner or "?", env.process or "?", env.res or "typical",
                                    env.temp, env.vdd, lm.TESTER_TARGET_MV),
                  "parameters %s" % os.path.relpath(params, env.root)]
        with open(os.path.join(env.dir, RECORD), "w") as f:
            f.write(record_text(visits, chosen, in_use, header))
    except (lm.MeasureError, OSError) as e:
        print("trim bench failed: %s" % e, file=sys.stderr)
        return 1
    print("trimmed_mv = %s" % lm.fmt(in_use[1]))
    print("trim_code = %d" % in_use[0])
    print("pin_mv = %s" % lm.fmt(chosen[1]))
    return 0


def gather(output, runs):
    """Each corner's record from runs, parsed and checked again, into one
    text: the text."""
    lines = ["# tester trim procedure on lauvref_model through lauvref_ctrl at each corner, "
             "from %s, gathered by bench/trim_record.py" % runs]
    for corner in CORNERS:
        path = os.path.join(runs, RUN_FOLDER % corner, RECORD)
        if not os.path.isfile(path):
            raise lm.MeasureError("no %s: run 'signoff sim signoff/lauvref.toml trim -j 2' first"
                                  % path)
        text = lm._read(path)
        check_record(*parse_record(text))
        lines.append("corner %s" % corner)
        lines += ["  " + line for line in text.splitlines()]
    text = "\n".join(lines) + "\n"
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    with open(output, "w") as f:
        f.write(text)
    return text


def main(argv):
    if len(argv) == 1:
        return bench()
    if argv[1] != "--gather" or len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        print(gather(argv[2], argv[3] if len(argv) == 4 else RUNS), end="")
    except (lm.MeasureError, OSError) as e:
        print("trim record failed: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
