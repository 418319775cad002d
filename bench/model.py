#!/usr/bin/env python3
"""Command bench `model`: the parameters of ip/lauvref_model.sv from block
simulations at the corner, written to $SIGNOFF_DIR/model_params.txt, and the
model in Icarus against the transistors over the 64 trim codes at
SIGNOFF_TEMP and SIGNOFF_VDD.

Block runs: the unit pnp at Q1's and a Q2 unit's current at seven
temperatures; the core and trim switches with every branch node forced, at
every code and at -40 and 105 C; the loop opened at the amplifier at the
same three temperatures; VBAT steps of the whole circuit at the reset code;
the test mux alone with its inputs held at the reset code's operating point
and the tester on atest, in each state.

Prints error_mv (largest |model - transistors| of VREF in use, tsel 0, over
the codes) and its error_code, vref_reset_mv (the model at the reset code),
vbe_error_mv, error_cold_mv and error_hot_mv (the reset code at -40 and
105 C), pnp_fit_mv (the pnp law's largest residual), resistor_moved_ppm (the
resistances' change from the estimated to the solved operating point), and
at the reset code with tsel 1 and the tester: tester_drop_mv (the model's
VREF in use less its atest), vref_sag_mv (the model's VREF in use less its
VREF while read), atest_error_mv (the model's atest less the whole
circuit's) and circuit_drop_mv (the whole circuit's VREF in use less its
atest).
"""

import math
import os
import re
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

# Q1's emitter current and one Q2 unit's at the design's branch current. The
# pnp's ideality falls from 1.017 at 20 nA to 1.012 at 0.19 uA (its base
# current), so a law taken from two currents near 0.19 uA alone misses dVBE by
# about 0.1 mV, which left VREF 0.5 mV off at tt
EMITTER_CURRENTS = (0.19e-6, 0.19e-6 / 8)
PNP_TEMPS = (-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 105.0)
RES_TEMPS = (-40.0, 105.0)
VREF_FORCED = 0.6
# vg this far above VBAT holds the mirror off: at vg = VBAT the strings leaked
# some 40 pA into the forced nodes, set by the floating node inside each
# string, and R2 came out 100 ppm apart between two runs of one point
MIRROR_OFF_V = 0.5

# a resistance outside these bounds (Ohm) is a false op or a wrong netlist
PLAUSIBLE = {"R1A": (2e6, 5e6), "R1B": (2e6, 5e6), "R2": (0.9e6, 2.5e6), "R0": (1.5e5, 7e5)}

# mux paths by tsel: the node each reads and its parameters' stem
PATHS = {1: ("vref", "PATH_VREF"), 2: ("vbe", "PATH_VBE"), 3: ("vptat", "PATH_VPTAT")}
# a path above this (Ohm) is off or broken: the widest, path 3 with its
# current limiter, is about 0.7 MOhm
PATH_MAX_OHM = 5e6
# what each node may give the idle mux (A): 10 pA moves VREF by 14 uV
IDLE_DRAW_A = 10e-12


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
    and several temperatures: (parameters, largest VBE residual in V). Is
    and n are exact at t_ref; n's first and second order in temperature,
    XTI and EG are least-squares fits over the other temperatures."""
    by_temp = {}
    for temp, current, volts in points:
        by_temp.setdefault(temp, {})[current] = volts
    if t_ref not in by_temp or len(by_temp) < 3:
        raise lm.MeasureError("pnp points lack %g C or span fewer than 3 temperatures" % t_ref)
    n_at = {}
    for temp, pair in by_temp.items():
        if len(pair) != 2:
            raise lm.MeasureError("pnp at %g C: want two currents, got %d" % (temp, len(pair)))
        (i_low, v_low), (i_high, v_high) = sorted(pair.items())
        n_at[temp] = (v_high - v_low) / (thermal_voltage(temp) * math.log(i_high / i_low))
        if not 0.9 < n_at[temp] < 1.2:
            raise lm.MeasureError("pnp ideality %g at %g C" % (n_at[temp], temp))
    n0 = n_at[t_ref]
    i_high = max(by_temp[t_ref])
    log_is0 = math.log(i_high) - by_temp[t_ref][i_high] / (n0 * thermal_voltage(t_ref))

    n_tc1, n_tc2 = least_squares_2([(t - t_ref, (t - t_ref) ** 2, n_at[t] - n0)
                                    for t in by_temp if t != t_ref])
    law = {"PNP_N": n0, "PNP_N_TC1": n_tc1, "PNP_N_TC2": n_tc2}

    # n VT (ln I - ln Is0) - VBE = XTI VT ln(T/T0) + EG (T/T0 - 1)
    rows = []
    for temp, pair in by_temp.items():
        n = ideality(law, temp, t_ref)
        vt = thermal_voltage(temp)
        ratio = (temp + KELVIN) / (t_ref + KELVIN)
        for current, volts in pair.items():
            rows.append((vt * math.log(ratio), ratio - 1.0,
                         n * vt * (math.log(current) - log_is0) - volts))
    xti, eg = least_squares_2(rows)
    params = dict(law, PNP_IS=math.exp(log_is0), PNP_XTI=xti, PNP_EG=eg)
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


def ideality(p, temp, t_ref=None):
    dt = temp - (p["T_REF"] if t_ref is None else t_ref)
    return p["PNP_N"] + p["PNP_N_TC1"] * dt + p["PNP_N_TC2"] * dt * dt


def unit_vbe(p, t_ref, temp, current):
    """Emitter voltage of one unit pnp, the model's law."""
    n = ideality(p, temp, t_ref)
    vt = thermal_voltage(temp)
    ratio = (temp + KELVIN) / (t_ref + KELVIN)
    log_is = math.log(p["PNP_IS"]) + (p["PNP_XTI"] * math.log(ratio)
                                      + p["PNP_EG"] * (ratio - 1.0) / vt) / n
    return n * vt * (math.log(current) - log_is)


# ---------------------------------------------------------------- resistors

def resistor_deck(env, cells, temp, codes, voltages):
    """The core and the trim switches with every branch node forced:
    vg above VBAT holds the mirror off, and unit pnps beside the core at the
    same emitter voltages carry what Q1 and Q2 draw. voltages[code] is
    (vbe, vptat, vref), vb at vbe."""
    lines = [
        "* model bench, core branches at forced node voltages (written by bench/model.py)",
        ".include %s" % env.header,
        ".include %s" % cells,
        ".options %s" % lm.OP_OPTIONS,
        "VBAT vbat 0 %r" % env.vdd,
        "VSS vss 0 0",
        "VG vg vbat %r" % MIRROR_OFF_V,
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


def run_exact(deck, env, name):
    """lm.run_ngspice, refusing an op that ngspice took from a pseudo
    transient: its point is near the solution, not on it."""
    out = lm.run_ngspice(deck, env, name)
    if re.search(r"(?im)^\s*note: transient op started", out):
        raise lm.MeasureError("an op of %s fell back to a transient op" % name)
    return out


def measure_resistors(env, temp, codes, voltages, units, name):
    cells = env.cells(temp)
    deck, fields = resistor_deck(env, cells, temp, codes, voltages)
    out = run_exact(deck, env, name)
    got = lm.parse_points(out, "code", fields, codes)
    return {code: branch_resistances(got[str(code)], units, env.vdd18, code, temp)
            for code in codes}


def quadratic(d1, y1, d2, y2):
    """(a, b) of y = a d + b d^2 through (d1, y1) and (d2, y2)."""
    det = d1 * d2 * d2 - d2 * d1 * d1
    if det == 0:
        raise lm.MeasureError("temperature steps %g and %g leave no quadratic" % (d1, d2))
    return (y1 * d2 * d2 - y2 * d1 * d1) / det, (y2 * d1 - y1 * d2) / det


def temperature_coefficients(value, cold, hot, t_ref, t_cold, t_hot):
    """tc1, tc2 of R(T) = R(t_ref) (1 + tc1 dT + tc2 dT^2) through three points."""
    return quadratic(t_cold - t_ref, cold / value - 1.0, t_hot - t_ref, hot / value - 1.0)


def temperature_scale(p, name, temp):
    dt = temp - p["T_REF"]
    return 1.0 + p[name + "_TC1"] * dt + p[name + "_TC2"] * dt * dt


# ---------------------------------------------------------------- mirror and amplifier

def loop_deck(env, cells, temp, code, vbe, vptat, vrefs):
    """The loop opened at the amplifier: vb and vptat forced at the model's
    operating point, vg moved until the mirror holds vbe there, and the
    amplifier's input moved until its output sits at vg, with the start-up
    attached as in the top. vref is forced at each of vrefs in turn."""
    vg = round(env.vdd - float(lm.running_level("gate", temp)), 4)
    x = lm.running_level("x", temp)
    lines = [
        "* model bench, loop opened at the amplifier (written by bench/model.py)",
        ".include %s" % env.header,
        ".include %s" % cells,
        ".options %s" % lm.OP_OPTIONS,
        "VBAT vbat 0 %r" % env.vdd,
        "VSS vss 0 0",
        "Vb vb 0 %r" % vbe,
        "Vptat vptat 0 %r" % vptat,
        "Vref vref 0 %r" % vrefs[0],
        "Vqe qe 0 %r" % vbe,
        "XQE 0 0 qe %s" % PNP,
        "XCORE %s lauvref_core" % CORE_PORTS,
        "XTRIM t6 t5 t4 t3 t2 t1 vptat trim5 trim4 trim3 trim2 trim1 trim0 vss lauvref_trim",
        "* vg follows vbe's distance from its target (the unit pnp's emitter qe), so",
        "* that the mirror feeds the vbe branch alone",
        "Vgbase vgbase 0 %r" % vg,
        "Evg vg vgbase vbe qe 1e6",
        "* the amplifier's own output carries no current, as in the top, and its",
        "* positive input follows the output's distance from vg",
        "Ein inp vbe out vg -1",
        "XOTA vbat vss inp vbe out x d lauvref_ota",
        "XSTARTUP vbat vss vg x d lauvref_startup",
        ".nodeset v(vbe)=%r v(inp)=%r v(vg)=%r v(out)=%r v(x)=%s v(d)=%s v(xota.tail)=%r"
        % (vbe, vbe, vg, vg, x, x, round(vbe + lm.TAIL_OVER_VBE, 3)),
        ".nodeset v(xstartup.k)=%r v(xstartup.s)=%r v(xstartup.n)=0 "
        "v(xstartup.ng)=0 v(xstartup.rt)=0 v(xstartup.r)=0.2" % (env.vdd - 0.5, env.vdd - 0.1),
    ]
    lines += ["Vtrim%d trim%d 0 0" % (k, k) for k in range(lm.TRIM_BITS)]
    lines += ["Btprobe tprobe 0 V={temper}", "Rtprobe tprobe 0 1k",
              ".control", "set num_threads=1"]
    fields = [("iref", "-i(vref)"), ("iqe", "-i(vqe)"), ("target", "v(qe)"), ("miss", "v(vbe)-v(qe)"),
              ("outer", "v(out)-v(vg)"), ("error", "v(inp)-v(vbe)"), ("vg", "v(vg)"),
              ("vbe", "v(vbe)"), ("vref", "v(vref)"), ("tprobe", "v(tprobe)")]
    for k, volts in enumerate(vrefs):
        # the op ladder, since from these nodesets an op now and then lands on
        # a false point of the kit's behavioural resistor (the output 5e5 V
        # from vg at fast_hot, 27 C)
        setup = (["option temp=%r" % temp] + lm.set_code_lines(code, env.vdd18)
                 + ["alter vref dc=%r" % volts])
        lines += lm.op_ladder(setup, "inp", "vbe", "loop point %d" % k)
        lines += ["let pv_%s = %s" % (name, expr) for name, expr in fields]
        lines.append('echo "pt loop %d %s"' % (k, " ".join(
            "%s $&pv_%s" % (name, name) for name, _ in fields)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [name for name, _ in fields]


def loop_terms(points, r1a, r2, temp):
    """The amplifier's input error (V) and the mirror's relative output
    conductance (1/V) from the opened loop at two or more vref voltages.
    The vref branch's mirror current is vref/R2 less what the vref source
    gives; the vbe branch's is vbe/R1a plus what the unit pnp beside it
    draws at the same emitter voltage."""
    if len(points) < 2:
        raise lm.MeasureError("the opened loop needs two vref voltages, got %d" % len(points))
    rows = []
    for p in points:
        if abs(p["tprobe"] - temp) > 1e-3:
            raise lm.MeasureError("loop at %g C, not %g C" % (p["tprobe"], temp))
        # vbe and its target are echoed to six digits, so their distance is
        # taken in ngspice
        if abs(p["miss"]) > 1e-6 or abs(p["outer"]) > 1e-3:
            raise lm.MeasureError("the opened loop did not balance: vbe %g V from its target, "
                                  "amplifier output %g V from vg" % (p["miss"], p["outer"]))
        if abs(p["error"]) > lm.REGULATION_V:
            raise lm.MeasureError("amplifier input error %g V: not in regulation" % p["error"])
        mirror = p["vbe"] / r1a + p["iqe"]
        rows.append((p["vbe"] - p["vref"], (p["vref"] / r2 - p["iref"]) / mirror - 1.0))
    (x0, y0), (x1, y1) = min(rows), max(rows)
    if x1 - x0 < 1e-3:
        raise lm.MeasureError("the vref voltages span %g V" % (x1 - x0))
    errors = [p["error"] for p in points]
    return sum(errors) / len(errors), (y1 - y0) / (x1 - x0)


def line_slope(points):
    """Least-squares slope of [(vbat, vref)] in V/V."""
    if len(points) < 2:
        raise lm.MeasureError("a line slope needs two points, got %d" % len(points))
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    if sxx <= 0:
        raise lm.MeasureError("the VBAT values span nothing")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / sxx


# ---------------------------------------------------------------- test mux

def mux_deck(env, cells, temp, nodes):
    """The test mux alone: vref, vbe and vptat held at nodes (V), VDD18 at
    the corner's, the tester on atest, each tsel state in turn."""
    lines = [
        "* model bench, test mux with its inputs held and the tester on atest "
        "(written by bench/model.py)",
        ".include %s" % env.header,
        ".include %s" % cells,
        ".options %s" % lm.OP_OPTIONS,
        "VDD18 vdd18 0 %r" % env.vdd18,
        "VSS vss 0 0",
        "Vref vref 0 %r" % nodes["vref"],
        "Vbe vbe 0 %r" % nodes["vbe"],
        "Vptat vptat 0 %r" % nodes["vptat"],
        "Vtsel1 tsel1 0 0",
        "Vtsel0 tsel0 0 0",
        "XMUX vdd18 vss tsel1 tsel0 vref vbe vptat atest lauvref_mux",
        "Rtester atest 0 %r" % lm.TESTER_OHM,
        "Ctester atest 0 %r" % lm.TESTER_FARAD,
        "Btprobe tprobe 0 V={temper}",
        "Rtprobe tprobe 0 1k",
        ".control", "set num_threads=1", "option temp=%r" % temp,
    ]
    # each node's drop to the pin is echoed as a difference, since an echo
    # keeps six digits and the drop is some 1e-4 of the node
    fields = [("atest", "v(atest)"), ("vref", "-i(vref)"), ("vbe", "-i(vbe)"),
              ("vptat", "-i(vptat)"), ("drop1", "v(vref)-v(atest)"),
              ("drop2", "v(vbe)-v(atest)"), ("drop3", "v(vptat)-v(atest)"),
              ("tsel", "(2*v(tsel1)+v(tsel0))/%r" % env.vdd18), ("tprobe", "v(tprobe)")]
    for state in range(4):
        lines += lm.set_tsel_lines(state, env.vdd18) + ["destroy all", "op"]
        lines += ["let pv_%s = %s" % (name, expr) for name, expr in fields]
        lines.append('echo "pt mux %d %s"' % (state, " ".join(
            "%s $&pv_%s" % (name, name) for name, _ in fields)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [name for name, _ in fields]


def mux_terms(points, nodes, temp):
    """Each path's series resistance (Ohm) and the current it draws from
    its node beyond the tester's (A), from the mux alone with the tester on
    atest: points[tsel] gives the pin (V), each node's drop to it (V) and
    what each node gives (A). The path is taken as a resistance between the
    node and the pin, so that atest = node - R (atest / lm.TESTER_OHM +
    leakage). The idle mux must draw next to nothing from every node."""
    for state, point in points.items():
        if abs(point["tprobe"] - temp) > 1e-3:
            raise lm.MeasureError("mux at %g C, not %g C" % (point["tprobe"], temp))
        if abs(point["tsel"] - state) > 0.01:
            raise lm.MeasureError("mux inputs show tsel %g, not %d" % (point["tsel"], state))
    if sorted(points) != [0, 1, 2, 3]:
        raise lm.MeasureError("mux states %s, not 0 to 3" % sorted(points))
    for node in ("vref", "vbe", "vptat"):
        if abs(points[0][node]) > IDLE_DRAW_A:
            raise lm.MeasureError("the idle mux draws %g A from %s" % (points[0][node], node))
    terms = {"TESTER_R": lm.TESTER_OHM}
    for state, (node, stem) in sorted(PATHS.items()):
        pin, drop, draw = (points[state][name] for name in ("atest", "drop%d" % state, node))
        tester = pin / lm.TESTER_OHM
        if not 0 < drop < nodes[node] or abs(pin + drop - nodes[node]) > 1e-5:
            raise lm.MeasureError("tsel %d: atest %g V, %g V below %s at %g V"
                                  % (state, pin, drop, node, nodes[node]))
        if not draw > 0 or abs(draw - tester) > tester / 2:
            raise lm.MeasureError("tsel %d: %s gives %g A, the tester takes %g A"
                                  % (state, node, draw, tester))
        terms[stem + "_R"] = drop / draw
        terms[stem + "_LEAK"] = draw - tester
        if not terms[stem + "_R"] < PATH_MAX_OHM:
            raise lm.MeasureError("tsel %d: path of %g Ohm" % (state, terms[stem + "_R"]))
    return terms


def measure_mux(env, nodes):
    deck, fields = mux_deck(env, env.cells(env.temp), env.temp, nodes)
    got = lm.parse_points(run_exact(deck, env, "model_mux"), "mux", fields, range(4))
    return mux_terms({state: got[str(state)] for state in range(4)}, nodes, env.temp)


def pin_point(env, temp, vbat, code, name):
    """The whole circuit at one code with tsel 1 and the tester on atest,
    one op in a run of its own: the checked point, with atest."""
    return vref.code_point(env, temp, vbat, code, name, tsel=1)


# ---------------------------------------------------------------- the model in Python

def solve(p, r0, temp, vbat, tsel=0):
    """The model's solution: (vref, vbe, vptat, atest) in V; p holds the
    named parameters, r0 the code's R0 at T_REF. With tsel 1 to 3 the
    tester's current through the selected path leaves the selected node."""
    dt = temp - p["T_REF"]
    vt = thermal_voltage(temp)
    n = ideality(p, temp)
    ra, rb, rc = (p[name] * temperature_scale(p, name, temp) for name in ("R1A", "R1B", "R2"))
    rd = r0 * temperature_scale(p, "R0", temp)
    e = p["OTA_OFFSET"] + p["OTA_OFFSET_TC1"] * dt + p["OTA_OFFSET_TC2"] * dt * dt
    g = p["MIRROR_G"] * temperature_scale(p, "MIRROR_G", temp)
    if tsel in PATHS:
        path_r, path_leak = (p[PATHS[tsel][1] + suffix] for suffix in ("_R", "_LEAK"))
    elif tsel != 0:
        raise lm.MeasureError("tsel %r out of range" % tsel)
    dv = n * vt * math.log(p["Q2_UNITS"])
    vbe = i1 = vptat = vref = atest = draw = 0.0
    for _ in range(ITERATIONS):
        draws = {state: draw if state == tsel else 0.0 for state in PATHS}
        i2 = (dv + e) / rd
        i1 = i2 + (vbe + e) / rb - vbe / ra - draws[2]
        vbe = unit_vbe(p, p["T_REF"], temp, i1)
        i1 = i2 + (vbe + e) / rb - vbe / ra - draws[2]
        vbe = unit_vbe(p, p["T_REF"], temp, i1)
        vptat = unit_vbe(p, p["T_REF"], temp, (i2 - draws[3]) / p["Q2_UNITS"])
        dv = vbe - vptat
        im = vbe / ra + i1 + draws[2]
        vref = (rc * (im * (1.0 + g * vbe) - draws[1]) / (1.0 + g * rc * im)
                + p["LINE"] * (vbat - p["VBAT_REF"]))
        if tsel:
            node = {1: vref, 2: vbe, 3: vptat}[tsel]
            atest = (node - path_r * path_leak) / (1.0 + path_r / p["TESTER_R"])
            draw = atest / p["TESTER_R"] + path_leak
    return vref, vbe, vptat, atest


# ---------------------------------------------------------------- parameter file

def params_text(p, r0, header):
    lines = ["# %s" % line for line in header]
    lines += ["%s %s" % (name, fmt_value(p[name])) for name in NAMES]
    lines += ["R0_%d %s" % (code, fmt_value(r0[code])) for code in range(CODES)]
    return "\n".join(lines) + "\n"


NAMES = ("T_REF", "VBAT_REF", "Q2_UNITS",
         "PNP_IS", "PNP_N", "PNP_N_TC1", "PNP_N_TC2", "PNP_XTI", "PNP_EG",
         "R1A", "R1A_TC1", "R1A_TC2", "R1B", "R1B_TC1", "R1B_TC2",
         "R2", "R2_TC1", "R2_TC2", "R0_TC1", "R0_TC2",
         "OTA_OFFSET", "OTA_OFFSET_TC1", "OTA_OFFSET_TC2",
         "MIRROR_G", "MIRROR_G_TC1", "MIRROR_G_TC2", "LINE",
         "TESTER_R", "PATH_VREF_R", "PATH_VREF_LEAK", "PATH_VBE_R", "PATH_VBE_LEAK",
         "PATH_VPTAT_R", "PATH_VPTAT_LEAK")


def read_params(text):
    """A parameter file as the model reads it: (p, r0). Every name once,
    every R0 code, nothing else."""
    p, r0 = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise lm.MeasureError("parameter line %d is not NAME VALUE: %r" % (number, line))
        name, value = words[0], lm._finite(words[1], "parameter %s" % words[0])
        match = re.fullmatch(r"R0_(0|[1-9]\d?)", name)
        if match and int(match.group(1)) < CODES:
            table, key = r0, int(match.group(1))
        elif name in NAMES:
            table, key = p, name
        else:
            raise lm.MeasureError("unknown parameter %s on line %d" % (name, number))
        if key in table:
            raise lm.MeasureError("parameter %s given twice" % name)
        table[key] = value
    missing = [n for n in NAMES if n not in p] + ["R0_%d" % c for c in range(CODES) if c not in r0]
    if missing:
        raise lm.MeasureError("parameters missing: %s" % ", ".join(missing))
    return p, r0


def extract(env, units):
    """Every parameter at the corner, from block runs: (p, r0, notes)."""
    t_ref = env.temp
    codes = list(range(CODES))

    # unit pnp
    out = run_exact(pnp_deck(env), env, "model_pnp")
    pnp, residual = fit_pnp(pnp_points(out, 2 * len(pnp_temps(env))), t_ref)
    p = {"T_REF": t_ref, "VBAT_REF": env.vdd, "Q2_UNITS": float(units), "LINE": 0.0}
    for name in ("R1A", "R1B", "R2", "R0", "OTA_OFFSET", "MIRROR_G"):
        p[name] = p[name + "_TC1"] = p[name + "_TC2"] = 0.0
    p.update(pnp)

    def estimate(temp):
        return (unit_vbe(p, t_ref, temp, EMITTER_CURRENTS[0]),
                unit_vbe(p, t_ref, temp, EMITTER_CURRENTS[1]), VREF_FORCED)

    def store(table, code=lm.RESET_CODE):
        p.update({name: table[code][name] for name in ("R1A", "R1B", "R2")})
        return {c: table[c]["R0"] for c in table}

    # branch resistances at the estimated voltages, then at the operating
    # point that they give at each code
    first = measure_resistors(env, t_ref, codes, {c: estimate(t_ref) for c in codes},
                              units, "model_res_estimate")
    r0 = store(first)
    point = {c: solve(p, r0[c], t_ref, env.vdd) for c in codes}
    second = measure_resistors(env, t_ref, codes,
                               {c: (point[c][1], point[c][2], point[c][0]) for c in codes},
                               units, "model_res")
    moved = max(abs(second[c][name] / first[c][name] - 1.0)
                for c in codes for name in ("R1A", "R1B", "R2", "R0"))
    r0 = store(second)

    # temperature coefficients at the reset code
    t_cold, t_hot = RES_TEMPS
    ends = [measure_resistors(env, temp, [lm.RESET_CODE], {lm.RESET_CODE: estimate(temp)},
                              units, "model_res_%g" % temp)[lm.RESET_CODE] for temp in RES_TEMPS]
    for name in ("R1A", "R1B", "R2", "R0"):
        p[name + "_TC1"], p[name + "_TC2"] = temperature_coefficients(
            second[lm.RESET_CODE][name], ends[0][name], ends[1][name], t_ref, t_cold, t_hot)

    # amplifier and mirror at the reset code's operating point, vref forced
    # over the trim range, at the three temperatures
    terms = {}
    for temp in (t_ref,) + RES_TEMPS:
        vrefs = [solve(p, r0[c], temp, env.vdd)[0] for c in (0, CODES - 1)]
        _, vbe, vptat, _ = solve(p, r0[lm.RESET_CODE], temp, env.vdd)
        deck, fields = loop_deck(env, env.cells(temp), temp, lm.RESET_CODE, vbe, vptat,
                                 [vrefs[0], vbe, vrefs[1]])
        got = lm.parse_points(run_exact(deck, env, "model_loop_%g" % temp), "loop", fields,
                              range(3))
        terms[temp] = loop_terms([got[str(k)] for k in range(3)],
                                 p["R1A"] * temperature_scale(p, "R1A", temp),
                                 p["R2"] * temperature_scale(p, "R2", temp), temp)
        if temp == t_ref:
            p["OTA_OFFSET"], p["MIRROR_G"] = terms[temp]
    p["OTA_OFFSET_TC1"], p["OTA_OFFSET_TC2"] = quadratic(
        t_cold - t_ref, terms[t_cold][0] - p["OTA_OFFSET"],
        t_hot - t_ref, terms[t_hot][0] - p["OTA_OFFSET"])
    p["MIRROR_G_TC1"], p["MIRROR_G_TC2"] = temperature_coefficients(
        p["MIRROR_G"], terms[t_cold][1], terms[t_hot][1], t_ref, t_cold, t_hot)

    # line: the whole circuit at the reset code over VBAT
    p["LINE"] = line_slope(tc.line_sweep(env, lm.RESET_CODE, t_ref, "model_line"))

    # test mux at the reset code's operating point
    vref_in_use, vbe, vptat, _ = solve(p, r0[lm.RESET_CODE], t_ref, env.vdd)
    p.update(measure_mux(env, {"vref": vref_in_use, "vbe": vbe, "vptat": vptat}))

    notes = {"pnp_fit_mv": residual * 1e3, "resistor_moved_ppm": moved * 1e6}
    return p, r0, notes


# ---------------------------------------------------------------- Icarus

def compile_model(env, name="model_sweep"):
    """The model and its sweep testbench, compiled by Icarus: the vvp path."""
    sources = [os.path.join(env.root, MODEL), os.path.join(env.root, SWEEP_TB)]
    return lm.compile_verilog(sources, os.path.join(env.dir, name + ".vvp"))


def run_model(env, vvp, params_path, temp, vbat):
    """The model over every state and code: {tsel: {code: (vref, vbe,
    vptat, atest)}}."""
    out = lm.run_vvp(vvp, ["+model_params=%s" % params_path, "+temp_c=%r" % temp,
                           "+vbat=%r" % vbat],
                     log=os.path.join(env.dir, "model_sweep_%g.log" % temp))
    return parse_sweep(out)


def parse_sweep(text):
    """The sweep testbench's lines 'tsel S code C vref V vbe V vptat V atest
    V', every state and code once: {tsel: {code: (vref, vbe, vptat,
    atest)}}. A fatal, error or warning line fails."""
    bad = re.search(r"(?im)^.*\b(fatal|error|warning)\b.*$", text)
    if bad:
        raise lm.MeasureError("model run reported: %s" % bad.group(0).strip())
    fields = ("vref", "vbe", "vptat", "atest")
    rows = {state: [] for state in range(4)}
    for line in text.splitlines():
        if not line.startswith("tsel"):
            continue
        words = line.split()
        if len(words) < 3 or words[1] not in ("0", "1", "2", "3"):
            raise lm.MeasureError("garbled sweep line: %r" % line)
        rows[int(words[1])].append("pt " + " ".join(words[2:]))
    sweep = {}
    for state, lines in rows.items():
        got = lm.parse_points("\n".join(lines), "code", fields, range(CODES))
        sweep[state] = {c: tuple(got[str(c)][name] for name in fields) for c in range(CODES)}
    return sweep


# ---------------------------------------------------------------- figures

def worst_error(model, transistors):
    """Largest |model - transistors| over the codes of both: (V, code).
    Both must hold the same codes."""
    if set(model) != set(transistors) or not model:
        raise lm.MeasureError("model codes %s and transistor codes %s differ"
                              % (sorted(model), sorted(transistors)))
    return max((abs(model[c] - transistors[c]), c) for c in sorted(model))


def make_params(env):
    """Every parameter at the corner from block runs, written to
    SIGNOFF_DIR/model_params.txt: (path, notes)."""
    if env.mismatch:
        raise lm.MeasureError("the model's parameters come from no mismatch sample")
    p, r0, notes = extract(env, q2_units(lm._read(env.netlist)))
    path = os.path.join(env.dir, PARAMS)
    header = ["lauvref_model parameters, written by bench/model.py in %s"
              % os.path.relpath(env.dir, env.root),
              "corner %s: process %s, resistors %s, extracted at %g C and %g V"
              % (env.corner or "?", env.process or "?", env.res or "typical",
                 env.temp, env.vdd)]
    with open(path, "w") as f:
        f.write(params_text(p, r0, header))
    return path, notes


def main():
    try:
        env = lm.BenchEnv()
        params_path, notes = make_params(env)
        vvp = compile_model(env)
        model = run_model(env, vvp, params_path, env.temp, env.vdd)
        in_use, read = model[0], model[1]
        table = vref.sweep_codes(env, env.temp, env.vdd, "model_codes")
        error, code = worst_error({c: in_use[c][0] for c in in_use},
                                  {c: table[c]["vref"] for c in table})
        vbe_error = worst_error({c: in_use[c][1] for c in in_use},
                                {c: table[c]["vbe"] for c in table})[0]

        # the reset code read by the tester
        pin = pin_point(env, env.temp, env.vdd, lm.RESET_CODE, "model_pin")
        reset_in_use, reset_read = in_use[lm.RESET_CODE], read[lm.RESET_CODE]

        # the reset code at the ends of the temperature range
        ends = []
        for temp in RES_TEMPS:
            point = vref.code_point(env, temp, env.vdd, lm.RESET_CODE, "model_%g" % temp)
            ends.append(abs(run_model(env, vvp, params_path, temp, env.vdd)[0][lm.RESET_CODE][0]
                            - point["vref"]))
    except lm.MeasureError as e:
        print("model bench failed: %s" % e, file=sys.stderr)
        return 1
    print("error_mv = %s" % lm.fmt(error * 1e3))
    print("error_code = %d" % code)
    print("vref_reset_mv = %s" % lm.fmt(reset_in_use[0] * 1e3))
    print("vbe_error_mv = %s" % lm.fmt(vbe_error * 1e3))
    print("error_cold_mv = %s" % lm.fmt(ends[0] * 1e3))
    print("error_hot_mv = %s" % lm.fmt(ends[1] * 1e3))
    print("pnp_fit_mv = %s" % lm.fmt(notes["pnp_fit_mv"]))
    print("resistor_moved_ppm = %.2f" % notes["resistor_moved_ppm"])
    print("tester_drop_mv = %s" % lm.fmt((reset_in_use[0] - reset_read[3]) * 1e3))
    print("vref_sag_mv = %s" % lm.fmt((reset_in_use[0] - reset_read[0]) * 1e3))
    print("atest_error_mv = %s" % lm.fmt((reset_read[3] - pin["atest"]) * 1e3))
    print("circuit_drop_mv = %s" % lm.fmt((table[lm.RESET_CODE]["vref"] - pin["atest"]) * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
