#!/usr/bin/env python3
"""Command bench `model`: the parameters of ip/lauvref_model.sv from block
simulations at the corner, and the model against the transistors over the
64 trim codes at SIGNOFF_TEMP and SIGNOFF_VDD.

Prints error_mv (largest |model - transistors| over the codes) and
vref_reset_mv (the model's VREF at the reset code). Writes the parameter
file to $SIGNOFF_DIR/model_params.txt.
"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lauvref_measure as lm  # noqa: E402
import tc  # noqa: E402
import vref  # noqa: E402

MODEL = os.path.join("ip", "lauvref_model.sv")
SWEEP_TB = os.path.join("bench", "model_sweep.sv")
PARAMS = "model_params.txt"
CODES = 2 ** lm.TRIM_BITS
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
CORE_PORTS = "vbat vss vg vbe vb vptat vref t6 t5 t4 t3 t2 t1"
K_OVER_Q = 8.617333262e-5
KELVIN = 273.15
ITERATIONS = 8

# Q1's emitter current and one Q2 unit's at the design's branch current
EMITTER_CURRENTS = (0.19e-6, 0.19e-6 / 8)
PNP_TEMPS = (-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 105.0)
RES_TEMPS = (-40.0, 105.0)
VREF_FORCED = 0.6

# a resistance outside these bounds (Ohm) is a false op or a wrong netlist
PLAUSIBLE = {"R1A": (2e6, 5e6), "R1B": (2e6, 5e6), "R2": (0.9e6, 2.5e6), "R0": (1.5e5, 7e5)}


def fmt_value(x):
    return "%.9g" % x


# ---------------------------------------------------------------- netlist

def count_emitters(text, cell="lauvref_core"):
    """Unit pnps of `cell` in a netlist by emitter net: {net: count}."""
    lines = lm._logical_lines(text)
    counts, inside = {}, False
    for line in lines:
        words = lm._code_part(line).split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and head == ".ends":
            break
        if inside and head.startswith("x") and PNP in words:
            if len(words) < 5 or words.index(PNP) != 4:
                raise lm.MeasureError("pnp instance with other than c b e: %s" % line)
            counts[words[3]] = counts.get(words[3], 0) + 1
    else:
        raise lm.MeasureError("no .subckt %s ... .ends in the netlist" % cell)
    return counts


def q2_units(text):
    counts = count_emitters(text)
    if counts.get("vbe") != 1 or not counts.get("vptat"):
        raise lm.MeasureError("want one pnp on vbe and several on vptat, found %s" % counts)
    return counts["vptat"]


# ---------------------------------------------------------------- pnp

def pnp_deck(env):
    lines = [
        "* model bench, unit pnp at Q1's and a Q2 unit's current (written by bench/model.py)",
        ".include %s" % env.header,
        ".options %s" % lm.OP_OPTIONS,
        "Ie 0 e %r" % EMITTER_CURRENTS[0],
        "XQ 0 0 e %s" % PNP,
        "Btprobe tprobe 0 V={temper}",
        "Rtprobe tprobe 0 1k",
        ".control",
        "set num_threads=1",
    ]
    k = 0
    for temp in pnp_temps(env):
        for current in EMITTER_CURRENTS:
            lines += ["option temp=%r" % temp, "alter ie dc=%r" % current, "destroy all", "op",
                      "let pv_e = v(e)", "let pv_t = v(tprobe)",
                      'echo "pt pnp %d temp $&pv_t i %r vbe $&pv_e"' % (k, current)]
            k += 1
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def pnp_temps(env):
    return sorted(set(PNP_TEMPS) | {env.temp})


def pnp_points(text, count):
    """[(temp C, current A, vbe V)] from the pnp deck's point lines."""
    got = lm.parse_points(text, "pnp", ("temp", "i", "vbe"), range(count))
    points = [(got[str(k)]["temp"], got[str(k)]["i"], got[str(k)]["vbe"]) for k in range(count)]
    for temp, current, volts in points:
        if not 0.3 < volts < 1.0:
            raise lm.MeasureError("pnp at %g C, %g A: VBE %g V" % (temp, current, volts))
    return points


def thermal_voltage(temp):
    return K_OVER_Q * (temp + KELVIN)


def fit_pnp(points, t_ref):
    """The unit pnp's law VBE = n VT ln(I / Is(T)) from VBE at two currents
    and several temperatures. Is and n are exact at t_ref; n's slope, XTI
    and EG are least-squares fits over the other temperatures. Returns the
    parameters and the largest VBE residual (V)."""
    by_temp = {}
    for temp, current, volts in points:
        by_temp.setdefault(temp, {})[current] = volts
    if t_ref not in by_temp or len(by_temp) < 3:
        raise lm.MeasureError("pnp points lack %g C or span fewer than 3 temperatures" % t_ref)
    ideality = {}
    for temp, pair in by_temp.items():
        if len(pair) != 2:
            raise lm.MeasureError("pnp at %g C: want two currents, got %d" % (temp, len(pair)))
        (i_low, v_low), (i_high, v_high) = sorted(pair.items())
        ideality[temp] = (v_high - v_low) / (thermal_voltage(temp) * math.log(i_high / i_low))
        if not 0.9 < ideality[temp] < 1.2:
            raise lm.MeasureError("pnp ideality %g at %g C" % (ideality[temp], temp))
    n0 = ideality[t_ref]
    i_high = max(by_temp[t_ref])
    log_is0 = math.log(i_high) - by_temp[t_ref][i_high] / (n0 * thermal_voltage(t_ref))

    others = [t for t in by_temp if t != t_ref]
    n_tc = (sum((ideality[t] - n0) * (t - t_ref) for t in others)
            / sum((t - t_ref) ** 2 for t in others))

    # n VT (ln I - ln Is0) - VBE = XTI VT ln(T/T0) + EG (T/T0 - 1)
    rows = []
    for temp, pair in by_temp.items():
        n = n0 + n_tc * (temp - t_ref)
        vt = thermal_voltage(temp)
        ratio = (temp + KELVIN) / (t_ref + KELVIN)
        for current, volts in pair.items():
            rows.append((vt * math.log(ratio), ratio - 1.0,
                         n * vt * (math.log(current) - log_is0) - volts))
    xti, eg = least_squares_2(rows)
    params = {"PNP_IS": math.exp(log_is0), "PNP_N": n0, "PNP_N_TC": n_tc,
              "PNP_XTI": xti, "PNP_EG": eg}
    residual = max(abs(unit_vbe(params, t_ref, temp, current) - volts)
                   for temp, current, volts in points)
    return params, residual


def least_squares_2(rows):
    """(a, b) minimising sum (a x + b y - z)^2 over rows (x, y, z)."""
    sxx = sum(x * x for x, _, _ in rows)
    sxy = sum(x * y for x, y, _ in rows)
    syy = sum(y * y for _, y, _ in rows)
    sxz = sum(x * z for x, _, z in rows)
    syz = sum(y * z for _, y, z in rows)
    det = sxx * syy - sxy * sxy
    if abs(det) <= 1e-12 * sxx * syy:
        raise lm.MeasureError("singular least-squares fit")
    return (sxz * syy - syz * sxy) / det, (syz * sxx - sxz * sxy) / det


def unit_vbe(p, t_ref, temp, current):
    """Emitter voltage of one unit pnp, the model's law."""
    n = p["PNP_N"] + p["PNP_N_TC"] * (temp - t_ref)
    vt = thermal_voltage(temp)
    ratio = (temp + KELVIN) / (t_ref + KELVIN)
    log_is = math.log(p["PNP_IS"]) + (p["PNP_XTI"] * math.log(ratio)
                                      + p["PNP_EG"] * (ratio - 1.0) / vt) / n
    return n * vt * (math.log(current) - log_is)


# ---------------------------------------------------------------- resistors

def resistor_deck(env, cells, temp, codes, voltages, units):
    """The core and the trim switches with every branch node forced:
    vg at VBAT holds the mirror off, and unit pnps beside the core at the
    same emitter voltages carry what Q1 and Q2 draw. voltages[code] is
    (vbe, vptat, vref), vb at vbe."""
    lines = [
        "* model bench, core branches at forced node voltages (written by bench/model.py)",
        ".include %s" % env.header,
        ".include %s" % cells,
        ".options %s" % lm.OP_OPTIONS,
        "VBAT vbat 0 %r" % env.vdd,
        "VSS vss 0 0",
        "VG vg vbat 0",
        "Vbe vbe 0 0.6",
        "Vb vb 0 0.6",
        "Vptat vptat 0 0.55",
        "Vref vref 0 %r" % VREF_FORCED,
        "Vqe qe 0 0.6",
        "Vqp qp 0 0.55",
        "XQE 0 0 qe %s" % PNP,
        "XQP 0 0 qp %s" % PNP,
        "XCORE %s lauvref_core" % CORE_PORTS,
        "XTRIM t6 t5 t4 t3 t2 t1 vptat trim5 trim4 trim3 trim2 trim1 trim0 vss lauvref_trim",
    ]
    lines += ["Vtrim%d trim%d 0 0" % (k, k) for k in range(lm.TRIM_BITS)]
    lines += ["Btprobe tprobe 0 V={temper}", "Rtprobe tprobe 0 1k",
              ".control", "set num_threads=1", "option temp=%r" % temp]
    fields = [("ibe", "-i(vbe)"), ("ib", "-i(vb)"), ("iptat", "-i(vptat)"),
              ("iref", "-i(vref)"), ("iqe", "-i(vqe)"), ("iqp", "-i(vqp)"),
              ("vbe", "v(vbe)"), ("vb", "v(vb)"), ("vptat", "v(vptat)"),
              ("vref", "v(vref)"), ("gate", "v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3)"
                                            "+16*v(trim4)+32*v(trim5)"),
              ("tprobe", "v(tprobe)")]
    for code in codes:
        vbe, vptat, vr = voltages[code]
        lines += lm.set_code_lines(code, env.vdd18)
        lines += ["alter vbe dc=%r" % vbe, "alter vb dc=%r" % vbe, "alter vqe dc=%r" % vbe,
                  "alter vptat dc=%r" % vptat, "alter vqp dc=%r" % vptat,
                  "alter vref dc=%r" % vr, "destroy all", "op"]
        lines += ["let pv_%s = %s" % (name, expr) for name, expr in fields]
        lines.append('echo "pt code %d %s"' % (code, " ".join(
            "%s $&pv_%s" % (name, name) for name, _ in fields)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [name for name, _ in fields]


def branch_resistances(point, units, vdd18, code, temp):
    """R1a, R1b, R2 and R0 (Ohm) from one forced point of the core:
    the pnps' own currents come from the unit pnps beside the core."""
    if abs(point["tprobe"] - temp) > 1e-3:
        raise lm.MeasureError("code %d: circuit at %g C, not %g C" % (code, point["tprobe"], temp))
    if abs(point["gate"] - code * vdd18) > 1e-3 * vdd18:
        raise lm.MeasureError("code %d: trim gates show %g V-weighted, not code %d"
                              % (code, point["gate"], code))
    i_r1a = point["ibe"] - point["iqe"]
    i_r0 = units * point["iqp"] - point["iptat"]
    i_r1b = point["ib"] - i_r0
    values = {}
    for name, volts, current in (("R1A", point["vbe"], i_r1a), ("R1B", point["vb"], i_r1b),
                                 ("R2", point["vref"], point["iref"]),
                                 ("R0", point["vb"] - point["vptat"], i_r0)):
        if not current > 0:
            raise lm.MeasureError("code %d: %s carries %g A" % (code, name, current))
        values[name] = volts / current
        low, high = PLAUSIBLE[name]
        if not low < values[name] < high:
            raise lm.MeasureError("code %d: %s = %g Ohm is not plausible" % (code, name, values[name]))
    return values


def measure_resistors(env, temp, codes, voltages, units, name):
    cells = env.cells(temp)
    deck, fields = resistor_deck(env, cells, temp, codes, voltages, units)
    out = lm.run_ngspice(deck, env, name)
    got = lm.parse_points(out, "code", fields, codes)
    return {code: branch_resistances(got[str(code)], units, env.vdd18, code, temp)
            for code in codes}


def temperature_coefficients(value, cold, hot, t_ref, t_cold, t_hot):
    """tc1, tc2 of R(T) = R(t_ref) (1 + tc1 dT + tc2 dT^2) through three points."""
    d1, d2 = t_cold - t_ref, t_hot - t_ref
    r1, r2 = cold / value - 1.0, hot / value - 1.0
    det = d1 * d2 * d2 - d2 * d1 * d1
    if det == 0:
        raise lm.MeasureError("temperatures %g, %g, %g coincide" % (t_ref, t_cold, t_hot))
    return (r1 * d2 * d2 - r2 * d1 * d1) / det, (r2 * d1 - r1 * d2) / det


# ---------------------------------------------------------------- the model in Python

def solve(p, r0, temp, vbat):
    """The model's core solution: (vref, vbe, vptat) in V; p holds the
    named parameters, r0 the code's R0 at T_REF."""
    dt = temp - p["T_REF"]
    vt = thermal_voltage(temp)
    n = p["PNP_N"] + p["PNP_N_TC"] * dt

    def scaled(name):
        return p[name] * (1.0 + p[name + "_TC1"] * dt + p[name + "_TC2"] * dt * dt)

    ra, rb, rc = scaled("R1A"), scaled("R1B"), scaled("R2")
    rd = r0 * (1.0 + p["R0_TC1"] * dt + p["R0_TC2"] * dt * dt)
    e = p["OTA_OFFSET"]
    dv = n * vt * math.log(p["Q2_UNITS"])
    vbe = i1 = vptat = 0.0
    for _ in range(ITERATIONS):
        i2 = (dv + e) / rd
        i1 = i2 + (vbe + e) / rb - vbe / ra
        vbe = unit_vbe(p, p["T_REF"], temp, i1)
        i1 = i2 + (vbe + e) / rb - vbe / ra
        vbe = unit_vbe(p, p["T_REF"], temp, i1)
        vptat = unit_vbe(p, p["T_REF"], temp, i2 / p["Q2_UNITS"])
        dv = vbe - vptat
    im = vbe / ra + i1
    vref = (rc * im * (1.0 + p["MIRROR_G"] * vbe) / (1.0 + p["MIRROR_G"] * rc * im)
            + p["LINE"] * (vbat - p["VBAT_REF"]))
    return vref, vbe, vptat


# ---------------------------------------------------------------- parameter file

def params_text(p, r0, header):
    lines = ["# %s" % line for line in header]
    order = ["T_REF", "VBAT_REF", "Q2_UNITS", "PNP_IS", "PNP_N", "PNP_N_TC", "PNP_XTI", "PNP_EG",
             "R1A", "R1A_TC1", "R1A_TC2", "R1B", "R1B_TC1", "R1B_TC2",
             "R2", "R2_TC1", "R2_TC2", "R0_TC1", "R0_TC2", "OTA_OFFSET", "MIRROR_G", "LINE"]
    lines += ["%s %s" % (name, fmt_value(p[name])) for name in order]
    lines += ["R0_%d %s" % (code, fmt_value(r0[code])) for code in range(CODES)]
    return "\n".join(lines) + "\n"


def extract(env, units):
    """All parameters at the corner: (p, r0, notes)."""
    t_ref = env.temp
    out = lm.run_ngspice(pnp_deck(env), env, "model_pnp")
    pnp, residual = fit_pnp(pnp_points(out, 2 * len(pnp_temps(env))), t_ref)
    p = {"T_REF": t_ref, "VBAT_REF": env.vdd, "Q2_UNITS": float(units)}
    p.update(pnp)

    def estimate(temp):
        return (unit_vbe(p, t_ref, temp, EMITTER_CURRENTS[0]),
                unit_vbe(p, t_ref, temp, EMITTER_CURRENTS[1]), VREF_FORCED)

    codes = list(range(CODES))
    first = measure_resistors(env, t_ref, codes, {c: estimate(t_ref) for c in codes},
                              units, "model_res")
    p.update({name: first[lm.RESET_CODE][name] for name in ("R1A", "R1B", "R2")})
    r0 = {c: first[c]["R0"] for c in codes}
    t_cold, t_hot = RES_TEMPS
    ends = [measure_resistors(env, temp, [lm.RESET_CODE], {lm.RESET_CODE: estimate(temp)},
                              units, "model_res_%g" % temp)[lm.RESET_CODE] for temp in RES_TEMPS]
    for name in ("R1A", "R1B", "R2", "R0"):
        p[name + "_TC1"], p[name + "_TC2"] = temperature_coefficients(
            first[lm.RESET_CODE][name], ends[0][name], ends[1][name], t_ref, t_cold, t_hot)
    p["LINE"] = 0.0
    p["OTA_OFFSET"] = -0.106e-3
    p["MIRROR_G"] = 0.016

    return p, r0, {"pnp_fit_mv": residual * 1e3}
