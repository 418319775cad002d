#!/usr/bin/env python3
"""Command bench `vref`: VREF over the 64 trim codes, and the trim search.

One ngspice run in $SIGNOFF_DIR at SIGNOFF_TEMP and VBAT = SIGNOFF_VDD, with
polytc fixed for that temperature: each code is set on the six trim sources
(alter), op, and VREF plus the top's inner nets are echoed.  Every op is checked (VREF 0.3..1.0 V, nodes within the
rails, the asked temperature, VBAT, polytc and code), then the trim search
picks the code nearest 600 mV.  Prints untrimmed_mv (reset code 38),
trimmed_mv, trim_code, trim_up_mv (63 minus 38), trim_down_mv (38 minus 0),
step_max_mv and step_min_mv (signed: a falling step shows as negative).
In a mismatch sample (the header sets MC_MM_SWITCH=1) only the search and
the reset code are run, one op a run, and untrimmed_mv, trimmed_mv and
trim_code are printed.
Exits non-zero when ngspice fails or a result is not sane.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lauvref_measure as lm  # noqa: E402


def sweep_codes(env, temp, vbat, name="vref_codes"):
    """VREF and the inner nets at every code, at temp and vbat: {code: point},
    each point checked."""
    codes = range(2 ** lm.TRIM_BITS)
    body = []
    for code in codes:
        setup = lm.temp_lines(temp) + lm.set_code_lines(code, env.vdd18)
        body += lm.op_lines("code", code, setup)
    pts = lm.run_points(env, temp, vbat, body, name, "code", codes)
    table = {}
    for code in codes:
        p = pts[str(code)]
        lm.check_point(p, env, temp, vbat, env.polytc(temp), code, "code %d" % code)
        table[code] = p
    return table


def code_point(env, temp, vbat, code, name):
    """One checked op at one code, in an ngspice run of its own."""
    setup = lm.temp_lines(temp) + lm.set_code_lines(code, env.vdd18)
    body = lm.op_lines("code", code, setup)
    p = lm.run_points(env, temp, vbat, body, "%s_%d" % (name, code), "code", [code])[str(code)]
    lm.check_point(p, env, temp, vbat, env.polytc(temp), code, "code %d" % code)
    return p


def search(env, temp, vbat, name="vref_search"):
    """The trim search as the tester runs it, one op a visited code:
    (code, mV, {code: point}).  Each op of a mismatch sample can take
    seconds where the kit's resistor sends Newton into gmin stepping, so the
    about ten codes that the search visits cost far less than all 64."""
    seen = {}

    def measure(code):
        seen[code] = code_point(env, temp, vbat, code, name)
        return seen[code]["vref"] * 1e3

    code, mv = lm.trim_search(measure, lm.TARGET_MV, 0, 2 ** lm.TRIM_BITS - 1)
    return code, mv, seen


def trim(table):
    """The trim search over a measured table: (code, mV)."""
    return lm.trim_search(lambda c: table[c]["vref"] * 1e3, lm.TARGET_MV,
                          0, 2 ** lm.TRIM_BITS - 1)


def input_error_mv(point):
    """The amplifier's input error vb - vbe of a running point, in mV: minus
    its input offset, plus the first stage's small systematic error."""
    return (point["vb"] - point["vbe"]) * 1e3


def figures(table):
    mv = [table[c]["vref"] * 1e3 for c in range(2 ** lm.TRIM_BITS)]
    code, trimmed = trim(table)
    steps = [b - a for a, b in zip(mv, mv[1:])]
    return code, [
        ("untrimmed_mv", mv[lm.RESET_CODE]),
        ("input_error_mv", input_error_mv(table[lm.RESET_CODE])),
        ("trimmed_mv", trimmed),
        ("trim_up_mv", mv[-1] - mv[lm.RESET_CODE]),
        ("trim_down_mv", mv[lm.RESET_CODE] - mv[0]),
        ("step_max_mv", max(steps)),
        ("step_min_mv", min(steps)),
    ]


def main():
    try:
        env = lm.BenchEnv()
        if env.mismatch:
            # a mismatch sample is judged on the trimmed and untrimmed VREF
            # only (the step and range rows are taken at the corners)
            code, trimmed, seen = search(env, env.temp, env.vdd)
            if lm.RESET_CODE not in seen:
                seen[lm.RESET_CODE] = code_point(env, env.temp, env.vdd, lm.RESET_CODE,
                                                 "vref_search")
            figs = [("untrimmed_mv", seen[lm.RESET_CODE]["vref"] * 1e3),
                    ("input_error_mv", input_error_mv(seen[lm.RESET_CODE])),
                    ("trimmed_mv", trimmed)]
        else:
            table = sweep_codes(env, env.temp, env.vdd)
            code, figs = figures(table)
    except lm.MeasureError as e:
        print("vref bench failed: %s" % e, file=sys.stderr)
        return 1
    for name, value in figs:
        print("%s = %s" % (name, lm.fmt(value)))
    print("trim_code = %d" % code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
