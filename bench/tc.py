#!/usr/bin/env python3
"""Command bench `tc`: temperature coefficient and line regulation, trimmed.

Run 1 (shared with bench/vref.py): the tester's trim procedure at 27 C and
3.3 V, one op a visited code on atest with tsel 1, then the chosen code with
tsel 0.  Then, at the chosen code, one ngspice run a temperature with polytc
fixed for it: VREF at 27 C, 3.3 V again (must agree with run 1 within
0.05 mV: the same mismatch sample), -40..105 C at 3.3 V, and, outside
mismatch samples, VBAT from 3.6 down to 2.2 V in 0.2 V steps at -40 C and
at 105 C.  Prints box_ppm (box method, mean VREF), line_cold_mv and
line_hot_mv (not in a mismatch sample) and trim_code.  SIGNOFF_TEMP
and SIGNOFF_VDD are not used: the bench sweeps both itself; the corner's
process, resistors and mismatch apply.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lauvref_measure as lm  # noqa: E402
import vref  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VBAT = 3.3
TEMPS = [-40.0 + 10 * i for i in range(15)] + [105.0]    # -40 .. 100, 105 C
VBAT_HIGH = 3.6
VBATS = [round(VBAT_HIGH - 0.2 * i, 3) for i in range(8)]    # 3.6 .. 2.2 V
RECHECK_MV = 0.05
# A point this far off the line through its neighbours is a false op, not the circuit
KINK_MV = 1.0


def _on_line(x, x1, v1, x2, v2):
    return v1 + (v2 - v1) * (x - x1) / (x2 - x1)


def check_smooth(points, what):
    """points: [(x, vref)] in sweep order, at least three.  Fails on a point
    more than KINK_MV off the straight line through its two neighbours, or,
    for an end point (which often sets the box TC), through the next two
    points inwards."""
    if len(points) < 3:
        raise lm.MeasureError("%s: %d points, need three to judge smoothness"
                              % (what, len(points)))
    for i, (x, here) in enumerate(points):
        if i == 0:
            (x1, v1), (x2, v2) = points[1], points[2]
        elif i == len(points) - 1:
            (x1, v1), (x2, v2) = points[-2], points[-3]
        else:
            (x1, v1), (x2, v2) = points[i - 1], points[i + 1]
        kink = abs(here - _on_line(x, x1, v1, x2, v2)) * 1e3
        if kink > KINK_MV:
            raise lm.MeasureError("%s at %g: VREF %.3f mV off its neighbours (false op?)"
                                  % (what, x, kink))


def temperature_point(env, code, temp, label):
    setup = lm.temp_lines(temp) + lm.set_code_lines(code, env.vdd18)
    body = lm.op_lines("id", 0, setup, env.regulation)
    p = lm.run_points(env, temp, TRIM_VBAT, body, "tc_%s_%g" % (label, temp), "id", [0])["0"]
    lm.check_point(p, env, temp, TRIM_VBAT, env.polytc(temp), code,
                   "%s point at %g C, %g V" % (label, temp, TRIM_VBAT))
    return p["vref"]


def line_sweep(env, code, temp, label):
    """[(vbat, vref)] from 3.6 down to 2.2 V at temp, one checked op a
    point.  A DC sweep of VBAT gave sporadic false points (vbe at -0.7 V)
    under the kit's behavioural resistor."""
    body = []
    for i, vbat in enumerate(VBATS):
        # VBAT moves by alterparam, so that vg's nodeset (VBAT - 1.25 V)
        # follows it; the probes check that each value took
        setup = (["alterparam vbat_bench=%r" % vbat, "reset"] + lm.temp_lines(temp)
                 + lm.set_code_lines(code, env.vdd18))
        body += lm.op_lines("id", i, setup, env.regulation)
    got = lm.run_points(env, temp, VBAT_HIGH, body, "tc_%s" % label, "id", range(len(VBATS)))
    res = []
    for i, vbat in enumerate(VBATS):
        p = got[str(i)]
        lm.check_point(p, env, temp, vbat, env.polytc(temp), code,
                       "%s point at %g C, %g V" % (label, temp, vbat))
        res.append((vbat, p["vref"]))
    return res


def main():
    try:
        env = lm.BenchEnv()
        code, in_use, _ = vref.search(env, TRIM_TEMP, TRIM_VBAT, "tc_search")
        first = in_use["vref"]
        again = temperature_point(env, code, TRIM_TEMP, "check")
        if abs(again - first) * 1e3 > RECHECK_MV:
            raise lm.MeasureError(
                "VREF at code %d, 27 C, 3.3 V: %.4f mV in run 1, %.4f mV in run 2"
                % (code, first * 1e3, again * 1e3))
        temp = [(t, temperature_point(env, code, t, "temp")) for t in TEMPS]
        check_smooth(temp, "temperature sweep")
        box = lm.box_ppm(*zip(*temp))
        # the line rows are taken at the corners, so a mismatch sample skips
        # the two VBAT sweeps, a third of the bench's time
        lines = []
        if not env.mismatch:
            cold = line_sweep(env, code, TEMPS[0], "cold")
            hot = line_sweep(env, code, TEMPS[-1], "hot")
            check_smooth(cold, "VBAT sweep at -40 C")
            check_smooth(hot, "VBAT sweep at 105 C")
            lines = [("line_cold_mv", lm.line_mv(*zip(*cold))),
                     ("line_hot_mv", lm.line_mv(*zip(*hot)))]
        else:
            print("tc: mismatch sample, line sweeps not run (the line rows are taken at the corners)",
                  file=sys.stderr)
    except lm.MeasureError as e:
        print("tc bench failed: %s" % e, file=sys.stderr)
        return 1
    print("box_ppm = %.3f" % box)
    for name, value in lines:
        print("%s = %s" % (name, lm.fmt(value)))
    print("trim_code = %d" % code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
