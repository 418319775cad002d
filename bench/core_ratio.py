#!/usr/bin/env python3
"""Command bench `core_ratio`: R2/R1a of the core as signoff hands it over,
against the same ratio of the schematic at the same corner.

vg is held at VBAT, so the mirror is off, and bench sources force 0.30 V on
vref and on vbe. The pnp then carries picoamps, and the ratio of the two
source currents is R2/R1a. Both netlists, $SIGNOFF_NETLIST and
ip/lauvref_core.spice, get the poly resistors' temperature coefficient
rewritten in (bench/lauvref_measure.py). Prints r2_r1a, r2_r1a_schematic,
r2_r1a_shift_pct (the first against the second), i_r1a_ua and i_r2_ua.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lauvref_measure as lm  # noqa: E402

FORCE_V = 0.30
PORTS = "vbat vss vg vbe vb vptat vref t6 t5 t4 t3 t2 t1"
FIELDS = ("ivbe", "ivref", "vg", "tprobe")
SCHEMATIC = os.path.join("ip", "lauvref_core.spice")


def deck(env, cells):
    return "\n".join([
        "* core_ratio bench (written by bench/core_ratio.py)",
        ".include %s" % env.header,
        ".include %s" % cells,
        ".options %s" % lm.OP_OPTIONS,
        "VBAT vbat 0 %r" % env.vdd,
        "VSS vss 0 0",
        "VG vg vbat 0",
        "VVBE vbe 0 %r" % FORCE_V,
        "VVREF vref 0 %r" % FORCE_V,
        "XCORE %s lauvref_core" % PORTS,
        "Btprobe tprobe 0 V={temper}",
        "Rtprobe tprobe 0 1k",
        ".control",
        "set num_threads=1",
        "option temp=%r" % env.temp,
        "op",
        "let pv_ivbe = -i(vvbe)",
        "let pv_ivref = -i(vvref)",
        "let pv_vg = v(vg)",
        "let pv_tprobe = v(tprobe)",
        'echo "pt ratio 0 ivbe $&pv_ivbe ivref $&pv_ivref vg $&pv_vg tprobe $&pv_tprobe"',
        ".endc",
        ".end",
    ]) + "\n"


def ratio(text, vbat, temp):
    """R2/R1a from the bench's point line: (ratio, I(R1a), I(R2)) in A.

    Both currents must flow out of the sources into the core, and be within a
    factor of 10 of 0.30 V over the nominal branch resistance, so a source
    that drives the mirror or the pnp instead of the resistors fails."""
    point = lm.parse_points(text, "ratio", FIELDS, [0])["0"]
    if abs(point["vg"] - vbat) > 1e-6:
        raise lm.MeasureError("vg = %g V, not at VBAT %g V" % (point["vg"], vbat))
    if abs(point["tprobe"] - temp) > 1e-3:
        raise lm.MeasureError("circuit at %g C, not %g C" % (point["tprobe"], temp))
    i_r1a, i_r2 = point["ivbe"], point["ivref"]
    for name, current, nominal in (("R1a", i_r1a, 0.1e-6), ("R2", i_r2, 0.2e-6)):
        if not nominal / 10 < current < nominal * 10:
            raise lm.MeasureError("I(%s) = %g A is not a resistor current at %g V"
                                  % (name, current, FORCE_V))
    return i_r1a / i_r2, i_r1a, i_r2


def shift_pct(value, reference):
    if not reference > 0:
        raise lm.MeasureError("schematic ratio %r is not positive" % reference)
    return (value / reference - 1) * 100


def main():
    try:
        env = lm.BenchEnv()
        out = lm.run_ngspice(deck(env, env.cells(env.temp)), env, "core_ratio")
        value, i_r1a, i_r2 = ratio(out, env.vdd, env.temp)
        schematic = env.cells(env.temp, os.path.join(env.root, SCHEMATIC), "schematic")
        out = lm.run_ngspice(deck(env, schematic), env, "core_ratio_schematic")
        reference = ratio(out, env.vdd, env.temp)[0]
        shift = shift_pct(value, reference)
    except lm.MeasureError as e:
        print("core_ratio bench failed: %s" % e, file=sys.stderr)
        return 1
    print("r2_r1a = %.6f" % value)
    print("r2_r1a_schematic = %.6f" % reference)
    print("r2_r1a_shift_pct = %.4f" % shift)
    print("i_r1a_ua = %.6f" % (i_r1a * 1e6))
    print("i_r2_ua = %.6f" % (i_r2 * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
