#!/usr/bin/env python3
"""Types out ip/lauvref_core.spice, the Banba core, from the unit table in ip/core_units.py."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_units as units  # noqa: E402


def mos_geometry(width):
    diffusion = 0.29 * width
    perimeter = 2 * width + 0.58
    return f"ad={diffusion:.3f} as={diffusion:.3f} pd={perimeter:.2f} ps={perimeter:.2f}"


def resistor(name, a, b, length, reason=""):
    line = f"X{name} {a} {b} vss sky130_fd_pr__res_xhigh_po_0p69 l={length}"
    return f"{line:<64} $ {reason}" if reason else line


def chain(emit, prefix, node, top, bottom, lengths, reasons):
    nodes = [top] + [f"{node}_{i}" for i in range(1, len(lengths))] + [bottom]
    for i, length in enumerate(lengths):
        emit(resistor(f"{prefix}_{i}", nodes[i], nodes[i + 1], length, reasons.get(i, "")))


def main():
    out = []
    emit = out.append
    emit("* lauvref_core: Banba core, typed out by ip/gen_core.py from ip/core_units.py; "
         "edit those, not this file")
    emit(".subckt lauvref_core vbat vss vg vbe vb vptat vref t6 t5 t4 t3 t2 t1")
    emit("")

    emit("* pnp array, 3x3, Q1 in the centre")
    emit("XQ1 vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter, 0.19 uA")
    for unit in range(units.Q2_UNITS):
        emit(f"XQ2_{unit} vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 gives VT ln 8 across R0")
    emit("")

    emit("* mirror: M1 to vbe, M2 to vb, M3 to vref, two strings of two fingers each")
    width, length = units.FINGER_W, units.FINGER_L
    geometry = mos_geometry(width)
    for device, drain in units.MIRROR_DEVICES:
        for string in range(units.STRINGS):
            mid = f"{device.lower()}_s{string}"
            reason = "Vov 0.25 V, 640 um2 a device" if string == 0 else ""
            first = (f"X{device}_{string}a {mid} vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 "
                     f"w={width} l={length} {geometry}")
            emit(f"{first} $ {reason}" if reason else first)
            emit(f"X{device}_{string}b {drain} vg {mid} vbat sky130_fd_pr__pfet_g5v0d10v5 "
                 f"w={width} l={length} {geometry}")
    for dummy in range(units.MOS_DUMMIES):
        emit(f"XMD{dummy} vbat vbat vbat vbat sky130_fd_pr__pfet_g5v0d10v5 "
             f"w={width} l={length} {geometry} $ end dummy")
    emit("")

    emit("* R1a, vbe to ground")
    chain(emit, "R1A", "r1a", "vbe", "vss", units.R1A, {0: "3.03 MOhm, VBE over the CTAT half"})
    emit("")

    emit("* R1b, vb to ground")
    chain(emit, "R1B", "r1b", "vb", "vss", units.R1B,
          {0: "matches R1a unit for unit", len(units.R1B) - 1: "short tail unit, R1b 3% low"})
    emit("")

    emit("* R2, vref to ground")
    chain(emit, "R2", "r2", "vref", "vss", units.R2,
          {0: "R2/R1 sets the zero of the TC", len(units.R2) - 1: "short tail unit tunes R2/R1"})
    emit("")

    emit("* R0 fixed part, vb to t6")
    chain(emit, "R0", "r0", "vb", "t6", units.R0_FIXED, {0: "R0max 364 kOhm less 63 LSB"})
    emit("")

    emit("* R0 switched segments, t6 down to vptat, segment k is 2^k LSB of 2.04 kOhm")
    taps = ["vptat", "t1", "t2", "t3", "t4", "t5", "t6"]
    for unit in range(units.TRIM_PARALLEL):
        emit(resistor(f"RS0_{unit}", "t1", "vptat", units.TRIM_UNIT,
                      "LSB as two units in parallel" if unit == 0 else ""))
    for segment, count in enumerate(units.TRIM_SERIES, start=1):
        chain(emit, f"RS{segment}", f"s{segment}", taps[segment + 1], taps[segment],
              [units.TRIM_UNIT] * count, {0: f"{2 ** segment} LSB"})
    emit("")

    emit("* vref to ground: supply rejection at 1 MHz, 1.4 to 1.8 us more start-up time")
    emit(f"XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w={units.VREF_CAP_W} l={units.VREF_CAP_L} "
         "$ top plate on vref")
    emit("")

    emit("* resistor dummies")
    for dummy in range(units.RES_DUMMIES):
        emit(resistor(f"RD{dummy}", "vss", "vss", units.BIG_UNIT, "array end dummy" if dummy == 0 else ""))
    for dummy in range(units.SIDE_DUMMIES):
        emit(resistor(f"RDN{dummy}", "vss", "vss", units.BIG_UNIT,
                      "full-length neighbour of a short unit" if dummy == 0 else ""))
    for dummy in range(units.TRIM_DUMMIES):
        emit(resistor(f"RDS{dummy}", "vss", "vss", units.TRIM_UNIT,
                      "segment array end dummy" if dummy == 0 else ""))
    emit(".ends lauvref_core")

    text = "\n".join(out) + "\n"
    if len(sys.argv) > 1:
        with open(sys.argv[1], "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
