#!/usr/bin/env python3
"""Command bench `vref`: VREF over the 64 trim codes, and the tester's trim.

One ngspice run in $SIGNOFF_DIR at SIGNOFF_TEMP and VBAT = SIGNOFF_VDD, with
polytc fixed for that temperature: each code is set on the six trim sources
(alter), op, and VREF plus the top's inner nets are echoed.  Every op is
checked (VREF 0.3..1.0 V, vb - vbe at the bench's gate, nodes within the
rails, the asked temperature, VBAT, polytc, code and tsel, and an op try
that is not the transient fallback).  The trim is the tester's procedure:
the binary search loads each visited code with tsel 1 and reads atest
through the tester's 1 GOhm // 30 pF, aiming at lm.TESTER_TARGET_MV, and
VREF is then read at the chosen code with tsel 0, as in use.  Prints
untrimmed_mv (reset code 38), input_error_mv, trimmed_mv, trim_code,
atest_trim_mv (the pin's reading at the chosen code), tester_drop_mv (VREF
in use minus that reading), trim_up_mv (63 minus 38), trim_down_mv (38
minus 0), step_max_mv and step_min_mv (signed: a falling step shows as
negative).  In a mismatch sample (the header sets MC_MM_SWITCH=1) the
64-code sweep is left out: the search, the chosen code and the reset code
are run, one op a run.
Exits non-zero when ngspice fails or a result is not sane.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lauvref_measure as lm  # noqa: E402

# one code's VREF from the sweep and from an op of its own agree this well
SAME_POINT_V = 50e-6


def sweep_codes(env, temp, vbat, name="vref_codes"):
    """VREF and the inner nets at every code, at temp and vbat: {code: point},
    each point checked."""
    codes = range(2 ** lm.TRIM_BITS)
    body = []
    for code in codes:
        setup = lm.temp_lines(temp) + lm.set_code_lines(code, env.vdd18)
        body += lm.op_lines("code", code, setup, env.regulation)
    pts = lm.run_points(env, temp, vbat, body, name, "code", codes)
    table = {}
    for code in codes:
        p = pts[str(code)]
        lm.check_point(p, env, temp, vbat, env.polytc(temp), code, "code %d" % code)
        table[code] = p
    return table


def code_point(env, temp, vbat, code, name, tsel=0):
    """One checked op at one code and tsel state, in an ngspice run of its own."""
    setup = (lm.temp_lines(temp) + lm.set_code_lines(code, env.vdd18)
             + lm.set_tsel_lines(tsel, env.vdd18))
    body = lm.op_lines("code", code, setup, env.regulation)
    p = lm.run_points(env, temp, vbat, body, "%s_%d" % (name, code), "code", [code])[str(code)]
    lm.check_point(p, env, temp, vbat, env.polytc(temp), code, "code %d, tsel %d" % (code, tsel),
                   tsel=tsel)
    return p


def search(env, temp, vbat, name="vref_search"):
    """The tester's trim procedure, one op a visited code: each code loaded
    with tsel 1 and read on atest with the tester connected, then the chosen
    code with tsel 0.  Returns (code, point at tsel 0, {code: point at tsel 1}).
    Each op of a mismatch sample can take seconds where the kit's resistor
    sends Newton into gmin stepping, so the about ten codes that the search
    visits cost far less than all 64."""
    seen = {}

    def measure(code):
        seen[code] = code_point(env, temp, vbat, code, name + "_tsel1", tsel=1)
        return seen[code]["atest"] * 1e3

    code, _ = lm.trim_search(measure, lm.TESTER_TARGET_MV, 0, 2 ** lm.TRIM_BITS - 1)
    return code, code_point(env, temp, vbat, code, name), seen


def input_error_mv(point):
    """The amplifier's input error vb - vbe of a running point, in mV: minus
    its input offset, plus the first stage's small systematic error."""
    return (point["vb"] - point["vbe"]) * 1e3


def trim_figures(code, in_use, read):
    """The trim's figures from the chosen code's point in use (tsel 0) and
    the tester's reading of it (tsel 1)."""
    return [("trimmed_mv", in_use["vref"] * 1e3),
            ("trim_code", code),
            ("atest_trim_mv", read["atest"] * 1e3),
            ("tester_drop_mv", (in_use["vref"] - read["atest"]) * 1e3)]


def figures(table):
    """The reset code's and the ladder's figures from the 64-code table (tsel 0)."""
    mv = [table[c]["vref"] * 1e3 for c in range(2 ** lm.TRIM_BITS)]
    steps = [b - a for a, b in zip(mv, mv[1:])]
    return [
        ("untrimmed_mv", mv[lm.RESET_CODE]),
        ("input_error_mv", input_error_mv(table[lm.RESET_CODE])),
        ("trim_up_mv", mv[-1] - mv[lm.RESET_CODE]),
        ("trim_down_mv", mv[lm.RESET_CODE] - mv[0]),
        ("step_max_mv", max(steps)),
        ("step_min_mv", min(steps)),
    ]


def main():
    try:
        env = lm.BenchEnv()
        code, in_use, read = search(env, env.temp, env.vdd)
        if env.mismatch:
            # a mismatch sample is judged on the trimmed and untrimmed VREF
            # only (the step and range rows are taken at the corners)
            reset = (in_use if code == lm.RESET_CODE else
                     code_point(env, env.temp, env.vdd, lm.RESET_CODE, "vref_reset"))
            figs = [("untrimmed_mv", reset["vref"] * 1e3),
                    ("input_error_mv", input_error_mv(reset))]
        else:
            table = sweep_codes(env, env.temp, env.vdd)
            if abs(table[code]["vref"] - in_use["vref"]) > SAME_POINT_V:
                raise lm.MeasureError("code %d: VREF %.4f mV in the sweep, %.4f mV in its own run"
                                      % (code, table[code]["vref"] * 1e3, in_use["vref"] * 1e3))
            figs = figures(table)
        figs += trim_figures(code, in_use, read[code])
    except lm.MeasureError as e:
        print("vref bench failed: %s" % e, file=sys.stderr)
        return 1
    for name, value in figs:
        print("%s = %s" % (name, value if name == "trim_code" else lm.fmt(value)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
