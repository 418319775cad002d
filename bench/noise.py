#!/usr/bin/env python3
"""Command bench `noise`: output noise and supply rejection of VREF.

The macro runs at the reset code, tsel 0, the tester on atest, VBAT =
SIGNOFF_VDD and SIGNOFF_TEMP.  The kit's res_xhigh_po body is a behavioural
source, and ngspice leaves it silent in .noise (only the resistor's two heads
make noise).  So the noise figures come from a copy of the cells in which
every res_xhigh_po is replaced by a linear resistor of the value that the
kit's instance has at this corner and temperature, measured on a lone
instance of each size.  poly_noise_ratio shows the silence each run: the
noise of one lone kit resistor over sqrt(4kTR).  The supply rejection is
taken on the kit's own resistors, where .ac sees the body as it is.
"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lauvref_measure as lm  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

POINTS_PER_DECADE = 20
BAND_HZ = (0.1, 10.0)
DENSITY_HZ = 1e3
DENSITY_SWEEP_HZ = (100.0, 1e4)

# Each size is measured with 0.3 V across it, the order of the core's node
# voltages. The body's voltage coefficient lowers a 1.28 um unit by 0.2% there
# and the longer units by far less.
UNIT_V = 0.3
PROBE_SUBCKT = "sky130_fd_pr__res_xhigh_po_0p35"
PROBE_PARAMS = "l=90"
PROBE_A = 0.3e-6

# The stand-ins must give the kit's operating point back: a resistor value
# off by a few percent moves VREF or vg by several mV
AGREE_V = {"vref": 1e-3, "vbe": 1e-3, "vb": 1e-3, "vptat": 1e-3, "vg": 5e-3}
# the point after the analyses is the one the ladder checked
SAME_POINT_V = 1e-5
TOP_CONTRIBUTORS = 5
# the integral here against ngspice's own total of the same sweep
BAND_AGREE = 1e-3


# ---------------------------------------------------------------- poly resistors

def _canonical(value):
    try:
        return repr(lm.spice_number(value)[0])
    except lm.MeasureError:
        return re.sub(r"\s+", "", value).lower()


def parse_instance(text):
    """A res_xhigh_po X statement as (name, (r0, r1, sub), subckt, params),
    params as [(name, value)] in the order written; None for any other
    statement.  Fails on such an instance without exactly three nodes."""
    s = re.sub(r"\s*=\s*", "=", lm._code_part(text).strip())
    params = re.findall(r"(\w+)=(\{[^}]*\}|'[^']*'|\S+)", s)
    bare = re.sub(r"\w+=(\{[^}]*\}|'[^']*'|\S+)", " ", s).split()
    bare = [t for t in bare if t.lower() != "params:"]
    if not bare or bare[0][:1].lower() != "x" or len(bare) < 2:
        return None
    subckt = bare[-1]
    if "res_xhigh_po" not in subckt.lower():
        return None
    if len(bare) != 5:
        raise lm.MeasureError("res_xhigh_po instance without three nodes: %s" % text.strip())
    return bare[0], tuple(bare[1:4]), subckt, params


def unit_key(subckt, params):
    """One size of poly resistor: the subcircuit and its parameters, values
    compared as numbers where they are numbers (48 and 48.0 are one size)."""
    return (subckt.lower(), tuple(sorted((k.lower(), _canonical(v)) for k, v in params)))


def poly_instances(text):
    """Every res_xhigh_po instance of a netlist text:
    [(statement line indices, name, nodes, subckt, params)]."""
    lines = text.splitlines(keepends=True)
    found = []
    for idx in lm.statements(lines):
        joined = " ".join(lm._code_part(lines[i]).strip().lstrip("+") for i in idx)
        inst = parse_instance(joined)
        if inst is not None:
            found.append((idx,) + inst)
    return found


def poly_units(text):
    """{size key: (subckt, params)} of the netlist's res_xhigh_po instances."""
    units = {}
    for _, _, _, subckt, params in poly_instances(text):
        units.setdefault(unit_key(subckt, params), (subckt, params))
    return units


def replace_poly(text, ohms):
    """Every res_xhigh_po instance becomes a linear resistor between its r0
    and r1, named R<instance>, of value ohms[size key]; the substrate
    terminal is left open.  Other lines stay as they are.  Returns
    (new_text, count); fails on a size without a value, a value that is not a
    positive number, or a new name that the netlist already uses."""
    lines = text.splitlines(keepends=True)
    insts = poly_instances(text)
    names = set()
    for idx in lm.statements(lines):
        words = lines[idx[0]].split()
        names.add(words[0].lower())
    for idx, name, nodes, subckt, params in insts:
        key = unit_key(subckt, params)
        if key not in ohms:
            raise lm.MeasureError("no resistance for %s %s" % (subckt, params))
        value = lm._finite(ohms[key], "resistance of %s" % name)
        if value <= 0:
            raise lm.MeasureError("resistance of %s is %g Ohm" % (name, value))
        new_name = "R" + name
        if new_name.lower() in names:
            raise lm.MeasureError("%s is taken, cannot replace %s" % (new_name, name))
        size = " ".join("%s=%s" % p for p in params)
        lines[idx[0]] = "%s %s %s %.9g $ was %s %s\n" % (
            new_name, nodes[0], nodes[1], value, subckt, size)
        for i in idx[1:]:
            lines[i] = ""
    return "".join(lines), len(insts)


# ---------------------------------------------------------------- spectra

def read_columns(text, what):
    """The two columns (x, y) that ngspice's wrdata writes, x strictly
    rising and every value finite."""
    xs, ys = [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise lm.MeasureError("%s: not two columns: %r" % (what, line))
        x, y = (lm._finite(w, what) for w in words)
        if xs and x <= xs[-1]:
            raise lm.MeasureError("%s: frequency %g after %g" % (what, x, xs[-1]))
        xs.append(x)
        ys.append(y)
    if len(xs) < 2:
        raise lm.MeasureError("%s: %d points" % (what, len(xs)))
    return xs, ys


def _positive(freqs, values, what):
    freqs, values = lm._series(freqs, values, "frequencies", what)
    for f, v in zip(freqs, values):
        if f <= 0 or v <= 0:
            raise lm.MeasureError("%s is %g at %g Hz (negative or no noise?)" % (what, v, f))
    return freqs, values


def integrate_band(freqs, density, low, high, tolerance=1e-6):
    """rms of a noise density (V/sqrt(Hz)) over low..high Hz, both of them
    points of the grid.  Between points the power density is a power of f,
    so that a 1/f or a white density is integrated exactly."""
    freqs, density = _positive(freqs, density, "noise density")
    inside = [(f, d) for f, d in zip(freqs, density)
              if low * (1 - tolerance) <= f <= high * (1 + tolerance)]
    if (len(inside) < 2 or abs(inside[0][0] / low - 1) > tolerance
            or abs(inside[-1][0] / high - 1) > tolerance):
        raise lm.MeasureError("the spectrum does not run from %g to %g Hz" % (low, high))
    power = 0.0
    for (f1, d1), (f2, d2) in zip(inside, inside[1:]):
        s1, s2 = d1 * d1, d2 * d2
        ratio = math.log(f2 / f1)
        exponent = math.log(s2 / s1) / ratio + 1
        if abs(exponent) < 1e-9:
            power += s1 * f1 * ratio
        else:
            power += s1 * f1 * (math.exp(exponent * ratio) - 1) / exponent
    return math.sqrt(power)


def value_at(freqs, values, f):
    """A positive spectrum read at f, log-log between the grid points."""
    freqs, values = _positive(freqs, values, "spectrum")
    if not freqs[0] <= f <= freqs[-1]:
        raise lm.MeasureError("%g Hz is outside the spectrum, %g to %g Hz"
                              % (f, freqs[0], freqs[-1]))
    for (f1, v1), (f2, v2) in zip(zip(freqs, values), zip(freqs[1:], values[1:])):
        if f1 <= f <= f2:
            t = math.log(f / f1) / math.log(f2 / f1)
            return math.exp(math.log(v1) + t * math.log(v2 / v1))
    raise lm.MeasureError("%g Hz not found in the spectrum" % f)


def thermal_density(ohms, temp):
    """sqrt(4kTR) in V/sqrt(Hz), temp in degrees C."""
    kelvin = lm._finite(temp, "temperature") + KELVIN
    if ohms <= 0 or kelvin <= 0:
        raise lm.MeasureError("no thermal noise for %g Ohm at %g K" % (ohms, kelvin))
    return math.sqrt(4 * BOLTZMANN * kelvin * ohms)


_TOTAL = re.compile(r"(?m)^[ \t]*onoise_total([._]\S+)?[ \t]*=[ \t]*(\S+)[ \t]*$")
_PARENT = re.compile(r"^(.+)[._][^._]+$")
SUMMARY = "noise summary"


def summary(out, name):
    """The lines that ngspice printed after the echo 'noise summary NAME'
    and before the next such echo."""
    parts = re.split(r"(?m)^%s (\w+)[ \t]*$" % SUMMARY, out)
    found = [parts[i + 1] for i in range(1, len(parts) - 1, 2) if parts[i] == name]
    if len(found) != 1:
        raise lm.MeasureError("%d noise summaries named %s" % (len(found), name))
    return found[0]


def contributors(text, agree=1e-2):
    """(total, {device: noise}) of a .noise summary, both V rms over the
    sweep, from the printed onoise_total lines of its integrated plot.  A
    device's parts (r.x1_thermal, m.x2.msky130_fd_pr__nfet_01v8.id) are
    printed under the device's own name plus a suffix, and are left out.
    Fails on a missing total, on any value that is negative or not a
    number (the kit's fully-on nfet_g5v0d10v5 makes negative thermal noise),
    and on devices whose sum of squares is not the total."""
    values, total = {}, None
    for name, value in _TOTAL.findall(text):
        try:
            v = float(value)
        except ValueError:
            raise lm.MeasureError("noise of %s is not a number: %r" % (name or "total", value))
        if not math.isfinite(v) or v < 0:
            raise lm.MeasureError("noise of %s is %s" % (name[1:] or "the total", value))
        if not name:
            if total is not None:
                raise lm.MeasureError("onoise_total printed twice")
            total = v
        elif name[1:] in values:
            raise lm.MeasureError("noise of %s printed twice" % name[1:])
        else:
            values[name[1:]] = v
    if total is None or not values:
        raise lm.MeasureError("ngspice printed no noise summary")
    devices = {}
    for name, v in values.items():
        m = _PARENT.match(name)
        if not (m and m.group(1) in values):
            devices[name] = v
    power = sum(v * v for v in devices.values())
    if abs(math.sqrt(power) - total) > agree * total:
        raise lm.MeasureError("the devices' noise adds up to %g V, the total is %g V"
                              % (math.sqrt(power), total))
    return total, devices


# ---------------------------------------------------------------- decks

def point_lines(key, k):
    """Echo the point fields of the present op, as the op ladder does."""
    lines = []
    for field in lm.POINT_FIELDS:
        net = "xdut." + field if field in lm.INNER else field
        lines.append("let pa_%s = v(%s)" % (field, net))
    echo = " ".join("%s $&pa_%s" % (f, f) for f in lm.POINT_FIELDS)
    return lines + ['echo "pt %s %s %s"' % (key, k, echo)]


def sweep(start, stop):
    return "dec %d %g %g" % (POINTS_PER_DECADE, start, stop)


def spectrum_lines(file_name):
    """After a .noise: its spectrum, in the plot before the integrated one."""
    return ["setplot previous", "wrdata %s onoise_spectrum" % file_name]


def run_units(env, units, temp):
    """One op of a lone kit instance of each size at UNIT_V, and the noise of
    the probe resistor driven by PROBE_A: ({size key: Ohm},
    (probe density at DENSITY_HZ, probe Ohm))."""
    keys = sorted(units)
    body = []
    for n, key in enumerate(keys):
        subckt, params = units[key]
        body.append("Xunit%d unit%d 0 0 %s %s" % (n, n, subckt,
                                                  " ".join("%s=%s" % p for p in params)))
        body.append("Vunit%d unit%d 0 %r" % (n, n, UNIT_V))
    body.append("Xprobe probe 0 0 %s %s" % (PROBE_SUBCKT, PROBE_PARAMS))
    cells, count = lm.rewrite_netlist("\n".join(body) + "\n", env.polytc(temp))
    if count != len(keys) + 1:
        raise lm.MeasureError("%d of %d lone resistors rewritten" % (count, len(keys) + 1))
    control = [".control", "set num_threads=1"] + lm.temp_lines(temp) + ["op"]
    for n in range(len(keys)):
        control += ["let uv%d = v(unit%d)" % (n, n), "let ui%d = -i(vunit%d)" % (n, n),
                    'echo "pt unit %d volts $&uv%d amps $&ui%d"' % (n, n, n)]
    control += ["let pv = v(probe)", "let pa = %r" % PROBE_A,
                'echo "pt unit probe volts $&pv amps $&pa"',
                "noise v(probe) Iprobe %s" % sweep(*DENSITY_SWEEP_HZ)]
    control += spectrum_lines("noise_probe.txt") + [".endc", ".end"]
    deck = ["* lauvref noise bench: lone poly resistors",
            ".include %s" % env.header,
            ".options %s" % lm.OP_OPTIONS,
            cells,
            "Iprobe 0 probe dc %r ac 1" % PROBE_A] + control
    out = lm.run_ngspice("\n".join(deck) + "\n", env, "noise_units")
    points = lm.parse_points(out, "unit", ("volts", "amps"), list(range(len(keys))) + ["probe"])
    ohms = {}
    for n, key in enumerate(keys):
        ohms[key] = unit_ohms(points[str(n)], "%s %s" % units[key])
    probe_ohms = unit_ohms(points["probe"], "probe resistor")
    freqs, density = read_columns(lm._read(os.path.join(env.dir, "noise_probe.txt")),
                                  "probe spectrum")
    return ohms, (value_at(freqs, density, DENSITY_HZ), probe_ohms)


def unit_ohms(point, what):
    if point["amps"] <= 0 or point["volts"] <= 0:
        raise lm.MeasureError("%s: %g V at %g A" % (what, point["volts"], point["amps"]))
    ohms = point["volts"] / point["amps"]
    if not 10 <= ohms <= 1e9:
        raise lm.MeasureError("%s: %g Ohm is not plausible" % (what, ohms))
    return ohms


def linear_cells(env, ohms, temp):
    """SIGNOFF_NETLIST with the stand-ins, written to SIGNOFF_DIR; its
    polytc is only what the probe of the bench circuit reads."""
    text = lm.expand_includes(env.netlist, skip_under=(env.kit_root,))
    new, count = replace_poly(text, ohms)
    path = os.path.join(env.dir, "cells_linear_%g.spice" % temp)
    with open(path, "w") as f:
        f.write("* %s, res_xhigh_po replaced by linear resistors at %g C (%d instances)\n"
                % (env.netlist, temp, count))
        f.write(".param %s=%r\n" % (lm.POLY_PARAM, env.polytc(temp)))
        f.write(new)
    return path


def macro_run(env, cells, temp, name, analyses):
    """The macro at the reset code: the op ladder, the analyses, a second op.
    Returns (ngspice output, the ladder's point, the point after)."""
    setup = lm.temp_lines(temp) + lm.set_code_lines(lm.RESET_CODE, env.vdd18)
    control = [".control", "set num_threads=1"]
    control += lm.op_lines("point", "ladder", setup, env.regulation)
    control += ["alter vbat ac = 1"] + analyses + ["op"] + point_lines("point", "after")
    control += [".endc", ".end"]
    deck = lm.bench_circuit(env, cells, env.vdd, env.temp) + "\n".join(control) + "\n"
    out = lm.run_ngspice(deck, env, name)
    points = lm.parse_points(out, "point", lm.POINT_FIELDS, ["ladder", "after"])
    for k in ("ladder", "after"):
        lm.check_point(points[k], env, temp, env.vdd, env.polytc(temp), lm.RESET_CODE,
                       "%s, %s point" % (name, k), ladder=(k == "ladder"))
    moved = abs(points["after"]["vref"] - points["ladder"]["vref"])
    if moved > SAME_POINT_V:
        raise lm.MeasureError("%s: VREF moved %g V between the checked op and the one after "
                              "the analyses" % (name, moved))
    return out, points["ladder"], points["after"]


def compare_points(kit, linear):
    """The stand-ins' operating point against the kit's."""
    for net, limit in AGREE_V.items():
        if abs(kit[net] - linear[net]) > limit:
            raise lm.MeasureError("%s is %.6f V with linear resistors, %.6f V with the kit's"
                                  % (net, linear[net], kit[net]))


def kit_run(env, temp):
    """The checked point on the kit's resistors, against which the stand-ins'
    point is compared; the supply rejection is the psrr bench's."""
    return macro_run(env, env.cells(temp), temp, "noise_kit", [])[1]


def linear_run(env, cells, temp):
    """The VREF noise on the stand-ins: (band rms, density at DENSITY_HZ,
    {device: band rms}, the checked point).  Both sweeps print their
    summaries, so that every device's noise is checked for sign."""
    analyses = []
    for name, hz in (("band", BAND_HZ), ("density", DENSITY_SWEEP_HZ)):
        analyses += ["noise v(vref) vbat %s 1" % sweep(*hz),
                     'echo "%s %s"' % (SUMMARY, name), "print all"]
        analyses += spectrum_lines("noise_%s.txt" % name)
    out, point, _ = macro_run(env, cells, temp, "noise_linear", analyses)
    total, parts = contributors(summary(out, "band"))
    contributors(summary(out, "density"))
    freqs, density = read_columns(lm._read(os.path.join(env.dir, "noise_band.txt")),
                                  "band spectrum")
    band = integrate_band(freqs, density, *BAND_HZ)
    if abs(band - total) > BAND_AGREE * total:
        raise lm.MeasureError("the band integrates to %g V rms, ngspice's total is %g V"
                              % (band, total))
    freqs, density = read_columns(lm._read(os.path.join(env.dir, "noise_density.txt")),
                                  "density spectrum")
    return band, value_at(freqs, density, DENSITY_HZ), parts, point


def main():
    try:
        env = lm.BenchEnv()
        if env.mismatch:
            raise lm.MeasureError("a mismatch sample: the stand-ins cannot carry each "
                                  "instance's own draw")
        temp = env.temp
        text = lm.expand_includes(env.netlist, skip_under=(env.kit_root,))
        units = poly_units(text)
        count = len(poly_instances(text))
        rewritten = lm.rewrite_netlist(text)[1]
        if count == 0 or count != rewritten:
            raise lm.MeasureError("%d res_xhigh_po instances found for the stand-ins, %d for "
                                  "the poly tc in %s" % (count, rewritten, env.netlist))
        ohms, (probe_density, probe_ohms) = run_units(env, units, temp)
        ratio = probe_density / thermal_density(probe_ohms, temp)
        kit_point = kit_run(env, temp)
        band, density, parts, point = linear_run(env, linear_cells(env, ohms, temp), temp)
        compare_points(kit_point, point)
    except lm.MeasureError as e:
        print("noise bench failed: %s" % e, file=sys.stderr)
        return 1
    print("note: the noise figures come from linear resistors standing in for the kit's "
          "res_xhigh_po (%d instances, %d sizes), because the kit's are silent in .noise; "
          "their VREF is %.1f uV off the kit's"
          % (count, len(units), (point["vref"] - kit_point["vref"]) * 1e6))
    print("note: noise_uvrms integrates the 0.1 to 10 Hz spectrum, %d points a decade"
          % POINTS_PER_DECADE)
    top = sorted(parts.items(), key=lambda item: -item[1])[:TOP_CONTRIBUTORS]
    print("note: largest 0.1 to 10 Hz contributors, uV rms: %s"
          % ", ".join("%s %.3f" % (n, v * 1e6) for n, v in top))
    print("noise_uvrms = %.4f" % (band * 1e6))
    print("noise_1khz_nv = %.3f" % (density * 1e9))
    print("poly_noise_ratio = %.5f" % ratio)
    return 0


if __name__ == "__main__":
    sys.exit(main())
