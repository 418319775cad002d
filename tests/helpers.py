"""Paths and inputs shared by the tests."""

import os
import struct
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
BENCH = os.path.join(HERE, "..", "bench")
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"

if BENCH not in sys.path:
    sys.path.insert(0, BENCH)


def case(name):
    """The text of a test input in tests/cases."""
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def raw_header(times, waves):
    """The header lines of a transient raw file as ngspice writes it, and its
    columns (time, each node, one current), from {node: [volts]}."""
    names = ["time"] + ["v(%s)" % n for n in waves] + ["i(va)"]
    kinds = ["time"] + ["voltage"] * len(waves) + ["current"]
    columns = [times] + list(waves.values()) + [[1e-9] * len(times)]
    lines = ["Title: stress case", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % len(times), "Variables:"]
    lines += ["\t%d\t%s\t%s" % row for row in zip(range(len(names)), names, kinds)]
    return lines, columns


def raw_bytes(times, waves):
    """A binary raw file (filetype=binary)."""
    lines, columns = raw_header(times, waves)
    values = [column[point] for point in range(len(times)) for column in columns]
    return ("\n".join(lines) + "\nBinary:\n").encode() + struct.pack("<%dd" % len(values), *values)
