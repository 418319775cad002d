#!/usr/bin/env python3
"""Typical curves of the datasheet, drawn from the run folders of one signoff run.

usage: datasheet_plots.py SPEC_FOLDER [OUT_FOLDER]

SPEC_FOLDER is the run's spec folder (build/signoff/lauvref/spec after
`signoff run signoff/lauvref.toml`); the PNGs go to OUT_FOLDER (doc/).
Needs matplotlib, which the checks themselves do not use.
"""

import glob
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))
import lauvref_measure as lm  # noqa: E402
import stress  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (5.2, 3.4)
DPI = 90


class PlotError(Exception):
    pass


def folder(spec, bench, name):
    """One run folder, named as signoff names it (corner, then the row's
    conditions), e.g. tc/tt_vdd_3.3."""
    path = os.path.join(spec, bench, name)
    if not os.path.isdir(path):
        raise PlotError("no run folder %s" % path)
    return path


def points(path, key, expect):
    with open(path) as handle:
        return lm.parse_points(handle.read(), key, ("vref",), expect)


def vref_against_temperature(spec, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        run = folder(spec, "tc", corner + "_vdd_3.3")
        curve = []
        for log in glob.glob(os.path.join(run, "tc_temp_*.log")):
            temp = float(re.search(r"tc_temp_(-?[\d.]+)\.log$", log).group(1))
            curve.append((temp, points(log, "id", [0])["0"]["vref"] * 1e3))
        if len(curve) < 10:
            raise PlotError("tc at %s: only %d temperature points" % (corner, len(curve)))
        curve.sort()
        axis.plot(*zip(*curve), marker=".", color=COLOURS[corner], label=corner)
    finish(fig, axis, "temperature (C)", "VREF (mV), trimmed at 27 C", out,
           "datasheet_vref_temperature.png")


def vref_against_code(spec, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        run = folder(spec, "vref", corner + "_temp_27_vdd_3.3")
        codes = range(2 ** lm.TRIM_BITS)
        got = points(os.path.join(run, "vref_codes.log"), "code", codes)
        axis.plot(codes, [got[str(code)]["vref"] * 1e3 for code in codes], marker=".",
                  color=COLOURS[corner], label=corner)
    axis.axvline(lm.RESET_CODE, color="grey", lw=0.8)
    finish(fig, axis, "trim code", "VREF (mV) at 27 C, 3.3 V", out, "datasheet_vref_code.png")


def power_up(spec, out, condition="_vdd_2.2", name="datasheet_powerup.png", until=300):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        run = folder(spec, "startup", corner + condition)
        waves, times = stress.read_raw(os.path.join(run, "stress.raw"))
        for node, style in (("vref", "-"), ("vbat", ":")):
            if node not in waves:
                raise PlotError("startup at %s: no %s in stress.raw" % (corner, node))
            axis.plot([t * 1e6 for t in times], waves[node], style, color=COLOURS[corner],
                      label="%s %s" % (node.upper(), corner))
    axis.set_xlim(0, until)
    finish(fig, axis, "time (us)", "V", out, name, fontsize=7, ncol=2)


def loop_gain(spec, out):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for corner in CORNERS:
        run = folder(spec, "loop", corner + "_tsel_0")
        rows = []
        with open(os.path.join(run, "loop_gain.txt")) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 4 or fields[0] != fields[2]:
                    raise PlotError("loop at %s: unparsed line %r" % (corner, line))
                rows.append((float(fields[0]), float(fields[1]), float(fields[3])))
        frequency, decibels, degrees = zip(*rows)
        gain.semilogx(frequency, decibels, color=COLOURS[corner], label=corner)
        phase.semilogx(frequency, degrees, color=COLOURS[corner])
    gain.axhline(0, color="grey", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    gain.legend()
    save(fig, out, "datasheet_loop_gain.png")


def supply_rejection(spec, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        run = folder(spec, "psrr", corner)
        rows = []
        with open(os.path.join(run, "psrr_curve.txt")) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 2:
                    raise PlotError("psrr at %s: unparsed line %r" % (corner, line))
                rows.append((float(fields[0]), float(fields[1])))
        if len(rows) < 100 or rows[-1][0] < 1e7:
            raise PlotError("psrr at %s: the curve ends at %g Hz after %d points"
                            % (corner, rows[-1][0] if rows else 0, len(rows)))
        axis.semilogx(*zip(*rows), color=COLOURS[corner], label=corner)
    axis.grid(alpha=0.3, which="both")
    finish(fig, axis, "frequency (Hz)", "VBAT to VREF rejection (dB)", out,
           "datasheet_psrr.png")


def finish(fig, axis, xlabel, ylabel, out, name, **legend):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3)
    axis.legend(**legend)
    save(fig, out, name)


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(os.path.join(out, name), dpi=DPI)
    plt.close(fig)
    print("wrote %s" % os.path.join(out, name))


def main(argv):
    if not argv or len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec = argv[0]
    out = argv[1] if len(argv) > 1 else HERE
    try:
        vref_against_temperature(spec, out)
        vref_against_code(spec, out)
        power_up(spec, out)
        power_up(spec, out, "_load_light_ramp_us_10_vdd_3.6", "datasheet_powerup_light.png", 150)
        supply_rejection(spec, out)
        loop_gain(spec, out)
    except (PlotError, lm.MeasureError, stress.StressError, OSError) as err:
        print("datasheet plots failed: %s" % err, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
