"""Tests of the model bench's measurement steps (bench/model.py) and of the
real-number model itself, ip/lauvref_model.sv, in Icarus.

The Icarus tests compile the model (about a second each); they fail, not
skip, when iverilog is missing.
"""

import math
import os
import subprocess
import sys

import pytest

from helpers import case

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import lauvref_measure as lm  # noqa: E402
import model  # noqa: E402

TT_PARAMS = os.path.join(CASES, "model_params_tt.txt")



# ------------------------------------------------------------------ netlist

def test_emitters_of_the_core_only():
    counts = model.count_emitters(case("model_core_pnps.spice"))
    assert counts == {"vbe": 1, "vptat": 4}
    assert model.q2_units(case("model_core_pnps.spice")) == 4


@pytest.mark.parametrize("text", [
    "",                                                                     # no core
    ".subckt lauvref_core a b\nX1 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
    ".ends\n",                                                              # no Q1
    ".subckt lauvref_core a b\nX1 vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
    "X2 vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
    "X3 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends\n",         # two on vbe
    ".subckt lauvref_core a b\nX1 vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends\n",
])
def test_emitters_fail(text):
    with pytest.raises(lm.MeasureError):
        model.q2_units(text)


# ------------------------------------------------------------------ pnp law

LAW = {"T_REF": 27.0, "PNP_IS": 5.5e-18, "PNP_N": 1.0137, "PNP_N_TC1": -9e-6,
       "PNP_N_TC2": 1e-7, "PNP_XTI": 5.9, "PNP_EG": 1.10}


def law_points(law, temps=model.PNP_TEMPS, currents=model.EMITTER_CURRENTS):
    return [(t, i, model.unit_vbe(law, law["T_REF"], t, i)) for t in temps for i in currents]


def test_unit_vbe_known_values():
    # at T_REF: n VT ln(I / Is)
    vt = 8.617333262e-5 * 300.15
    assert model.unit_vbe(LAW, 27.0, 27.0, 0.19e-6) == pytest.approx(
        1.0137 * vt * math.log(0.19e-6 / 5.5e-18), abs=1e-12)
    # VBE falls with temperature, about 2 mV/K
    slope = (model.unit_vbe(LAW, 27.0, 28.0, 0.19e-6) - model.unit_vbe(LAW, 27.0, 26.0, 0.19e-6)) / 2
    assert -2.4e-3 < slope < -1.6e-3


def test_fit_recovers_a_known_law():
    fitted, residual = model.fit_pnp(law_points(LAW), 27.0)
    for name in ("PNP_IS", "PNP_N", "PNP_N_TC1", "PNP_N_TC2", "PNP_XTI", "PNP_EG"):
        assert fitted[name] == pytest.approx(LAW[name], rel=1e-6, abs=1e-12), name
    assert residual < 1e-9


def test_fit_is_exact_at_the_reference_temperature():
    # VBE at T_REF off by 1 mV from the law: the fit follows it there
    points = [(t, i, v + (1e-3 if t == 27.0 and i == model.EMITTER_CURRENTS[0] else 0.0))
              for t, i, v in law_points(LAW)]
    fitted, _ = model.fit_pnp(points, 27.0)
    law = dict(fitted, T_REF=27.0)
    for t, i, v in points:
        if t == 27.0:
            assert model.unit_vbe(law, 27.0, t, i) == pytest.approx(v, abs=1e-9)


@pytest.mark.parametrize("points", [
    law_points(LAW, temps=(-40.0, 105.0, 50.0)),                 # no point at T_REF
    law_points(LAW, temps=(27.0, 105.0)),                        # two temperatures
    law_points(LAW, currents=(0.19e-6,)),                        # one current
    [(t, i, v + (0.02 if (t, i) == (50.0, 0.19e-6) else 0.0))
     for t, i, v in law_points(LAW)],                            # ideality 1.37 at 50 C
    [(t, model.EMITTER_CURRENTS[1] if i == model.EMITTER_CURRENTS[0]
      else model.EMITTER_CURRENTS[0], v) for t, i, v in law_points(LAW)],  # currents swapped
])
def test_fit_fails(points):
    with pytest.raises(lm.MeasureError):
        model.fit_pnp(points, 27.0)


def test_pnp_points_parse_and_check():
    text = "pt pnp 0 temp 27 i 1.9e-07 vbe 0.6364\npt pnp 1 temp 27 i 2.375e-08 vbe 0.5815\n"
    assert model.pnp_points(text, 2) == [(27.0, 1.9e-7, 0.6364), (27.0, 2.375e-8, 0.5815)]
    with pytest.raises(lm.MeasureError):
        model.pnp_points(text.replace("0.5815", "-0.58"), 2)
    with pytest.raises(lm.MeasureError):
        model.pnp_points(text, 3)


def test_least_squares_2():
    rows = [(x, y, 2.5 * x - 0.5 * y) for x, y in ((1, 0), (0, 1), (1, 1), (2, -1))]
    assert model.least_squares_2(rows) == pytest.approx((2.5, -0.5))
    with pytest.raises(lm.MeasureError):
        model.least_squares_2([(1, 2, 3), (2, 4, 6)])


# ------------------------------------------------------------------ resistors

def test_temperature_coefficients_through_three_points():
    def r(t):
        return 3e6 * (1 - 2.47e-3 * (t - 27) + 2.7e-6 * (t - 27) ** 2)
    tc1, tc2 = model.temperature_coefficients(r(27), r(-40), r(105), 27, -40, 105)
    assert (tc1, tc2) == pytest.approx((-2.47e-3, 2.7e-6), rel=1e-9)
    # the ends in the other order give the same law
    assert model.temperature_coefficients(r(27), r(105), r(-40), 27, 105, -40) == \
        pytest.approx((tc1, tc2), rel=1e-9)
    with pytest.raises(lm.MeasureError):
        model.temperature_coefficients(r(27), r(27), r(105), 27, 27, 105)


def forced_point(code=38, temp=27.0, vdd18=1.8):
    """A resistor-deck point of R1a 3.0M, R1b 2.9M, R2 1.4M, R0 300k, pnps
    drawing 0.2 uA (Q1) and 25 nA a unit (Q2, 8 units)."""
    vbe, vptat, vref = 0.64, 0.585, 0.6
    i_r0 = (vbe - vptat) / 300e3
    return {"ibe": vbe / 3.0e6 + 0.2e-6, "ib": vbe / 2.9e6 + i_r0,
            "iptat": 8 * 25e-9 - i_r0, "iref": vref / 1.4e6, "iqe": 0.2e-6, "iqp": 25e-9,
            "vbe": vbe, "vb": vbe, "vptat": vptat, "vref": vref,
            "gate": vdd18 * code,
            "tprobe": temp}


def test_branch_resistances_known():
    values = model.branch_resistances(forced_point(), 8, 1.8, 38, 27.0)
    assert values == pytest.approx({"R1A": 3.0e6, "R1B": 2.9e6, "R2": 1.4e6, "R0": 300e3},
                                   rel=1e-9)


@pytest.mark.parametrize("change", [
    {"tprobe": -40.0},                  # another temperature
    {"gate": 1.8 * 37},                 # trim inputs at another code
    {"iqp": 10e-9},                     # R0 current reversed
    {"iref": 0.6 / 14e6},               # R2 ten times high
    {"iqe": 0.0},                       # pnp current not taken out: R1a halves
])
def test_branch_resistances_fail(change):
    point = dict(forced_point(), **change)
    with pytest.raises(lm.MeasureError):
        model.branch_resistances(point, 8, 1.8, 38, 27.0)


# ------------------------------------------------------------------ mirror and amplifier

def loop_point(vref, error=-0.1e-3, lam=0.0128, r1a=3.0e6, r2=1.4e6, temp=27.0):
    vbe, iqe = 0.64, 0.2e-6
    mirror = vbe / r1a + iqe
    i3 = mirror * (1 + lam * (vbe - vref))
    return {"iref": vref / r2 - i3, "iqe": iqe, "target": vbe, "miss": 0.2e-6, "outer": 1e-4,
            "error": error, "vg": 2.03, "vbe": vbe, "vref": vref, "tprobe": temp}


def test_loop_terms_known():
    points = [loop_point(v) for v in (0.533, 0.64, 0.667)]
    error, lam = model.loop_terms(points, 3.0e6, 1.4e6, 27.0)
    assert error == pytest.approx(-0.1e-3)
    assert lam == pytest.approx(0.0128, rel=1e-9)
    # order of the points does not matter, and a steeper mirror reads steeper
    assert model.loop_terms(points[::-1], 3.0e6, 1.4e6, 27.0)[1] == pytest.approx(lam)
    steep = [loop_point(v, lam=0.0256) for v in (0.533, 0.667)]
    assert model.loop_terms(steep, 3.0e6, 1.4e6, 27.0)[1] == pytest.approx(0.0256, rel=1e-9)


@pytest.mark.parametrize("points", [
    [loop_point(0.533)],                                                 # one point
    [loop_point(0.600), loop_point(0.6005)],                             # no span
    [loop_point(0.533), dict(loop_point(0.667), miss=1e-4)],            # vbe off its target
    [loop_point(0.533), dict(loop_point(0.667), miss=-1e-4)],           # and below it
    [loop_point(0.533), dict(loop_point(0.667), outer=0.01)],           # output off vg
    [loop_point(0.533, error=0.03), loop_point(0.667, error=0.03)],     # out of regulation
    [loop_point(0.533), loop_point(0.667, temp=105.0)],                 # another temperature
])
def test_loop_terms_fail(points):
    with pytest.raises(lm.MeasureError):
        model.loop_terms(points, 3.0e6, 1.4e6, 27.0)


def test_line_slope():
    points = [(v, 0.6 + 1.3e-4 * (v - 3.3)) for v in (3.6, 3.4, 3.0, 2.2)]
    assert model.line_slope(points) == pytest.approx(1.3e-4)
    assert model.line_slope([(v, -y) for v, y in points]) == pytest.approx(-1.3e-4)
    with pytest.raises(lm.MeasureError):
        model.line_slope(points[:1])
    with pytest.raises(lm.MeasureError):
        model.line_slope([(3.3, 0.6), (3.3, 0.61)])


# ------------------------------------------------------------------ the model in Python

def plain_params(**change):
    p = dict(LAW, VBAT_REF=3.3, Q2_UNITS=8.0, LINE=0.0, TESTER_R=1e9)
    for name in ("R1A", "R1B", "R2", "R0", "OTA_OFFSET", "MIRROR_G"):
        p[name] = p[name + "_TC1"] = p[name + "_TC2"] = 0.0
    for stem in ("PATH_VREF", "PATH_VBE", "PATH_VPTAT"):
        p[stem + "_R"] = p[stem + "_LEAK"] = 0.0
    p.update(R1A=3.0e6, R1B=3.0e6, R2=1.4e6)
    p.update(change)
    del p["R0"]
    return p


def test_solve_matches_the_first_order_form():
    # R1b = R1a, no input error, an ideal mirror: I1 = I2 and dVBE = n VT ln 8
    p = plain_params()
    vt = 8.617333262e-5 * 300.15
    i2 = p["PNP_N"] * vt * math.log(8) / 270e3
    vbe = p["PNP_N"] * vt * math.log(i2 / p["PNP_IS"])
    vref, got_vbe, vptat, atest = model.solve(p, 270e3, 27.0, 3.3)
    assert atest == 0.0
    assert got_vbe == pytest.approx(vbe, abs=1e-9)
    assert vbe - vptat == pytest.approx(p["PNP_N"] * vt * math.log(8), abs=1e-9)
    assert vref == pytest.approx(1.4e6 * (vbe / 3.0e6 + i2), abs=1e-9)


def test_solve_signs():
    p = plain_params()
    base = model.solve(p, 270e3, 27.0, 3.3)[0]
    # a lower R0 (a higher code) raises VREF
    assert model.solve(p, 250e3, 27.0, 3.3)[0] > base + 5e-3
    # vb above vbe drives more PTAT current
    assert model.solve(plain_params(OTA_OFFSET=0.1e-3), 270e3, 27.0, 3.3)[0] > base
    # R1b below R1a: Q1 carries more than Q2 and dVBE grows
    low = plain_params(R1B=2.9e6)
    assert model.solve(low, 270e3, 27.0, 3.3)[1] > model.solve(p, 270e3, 27.0, 3.3)[1]
    # VREF below vbe: an output conductance gives the vref branch more current
    assert model.solve(plain_params(MIRROR_G=0.013), 270e3, 27.0, 3.3)[0] > base
    # the line term, 1 V up
    lined = plain_params(LINE=1.3e-4)
    assert model.solve(lined, 270e3, 27.0, 4.3)[0] - base == pytest.approx(1.3e-4, abs=1e-12)


def test_solve_tester_pulls_vref_through_r2():
    # an ideal mirror: VREF sags by the tester's current times R2, and with
    # no path the pin reads the sagged VREF
    p = plain_params()
    in_use = model.solve(p, 270e3, 27.0, 3.3)[0]
    vref, _, _, atest = model.solve(p, 270e3, 27.0, 3.3, tsel=1)
    assert atest == vref
    assert in_use - vref == pytest.approx(1.4e6 * atest / 1e9, rel=1e-6)
    assert 0.7e-3 < in_use - vref < 1.0e-3


def test_solve_mirror_output_resistance_shares_the_sag():
    # the mirror's output conductance g im lies across R2
    p = plain_params(MIRROR_G=0.0128)
    in_use, vbe, _, _ = model.solve(p, 270e3, 27.0, 3.3)
    vref, _, _, atest = model.solve(p, 270e3, 27.0, 3.3, tsel=1)
    im = in_use / 1.4e6 / (1 + 0.0128 * (vbe - in_use))
    source = 1.0 / (1.0 / 1.4e6 + 0.0128 * im)
    assert in_use - vref == pytest.approx(source * atest / 1e9, rel=1e-6)
    assert source < 1.4e6 * 0.995


def test_solve_path_drop_and_leakage():
    # atest = node - R (atest / R_tester + leakage), the node sagging by the
    # whole current
    p = plain_params(PATH_VREF_R=100e3, PATH_VREF_LEAK=0.2e-9)
    vref, _, _, atest = model.solve(p, 270e3, 27.0, 3.3, tsel=1)
    draw = atest / 1e9 + 0.2e-9
    assert vref - atest == pytest.approx(100e3 * draw, rel=1e-6)
    assert model.solve(p, 270e3, 27.0, 3.3)[0] - vref == pytest.approx(1.4e6 * draw, rel=1e-6)
    # a leakage into the pin (negative) lifts it
    lifted = model.solve(plain_params(PATH_VREF_R=100e3, PATH_VREF_LEAK=-0.2e-9),
                         270e3, 27.0, 3.3, tsel=1)
    assert lifted[3] > atest + 0.5e-3


def test_solve_each_state_reads_and_loads_its_own_node():
    p = plain_params(PATH_VREF_R=80e3, PATH_VBE_R=85e3, PATH_VPTAT_R=690e3)
    idle = model.solve(p, 270e3, 27.0, 3.3)
    got = {tsel: model.solve(p, 270e3, 27.0, 3.3, tsel) for tsel in (1, 2, 3)}
    for tsel, index in ((1, 0), (2, 1), (3, 2)):
        node = got[tsel][index]
        assert node < idle[index]
        assert node - got[tsel][3] == pytest.approx(
            p[model.PATHS[tsel][1] + "_R"] * got[tsel][3] / 1e9, rel=1e-6)
    # drawing from vbe starves Q1 and lowers dVBE and VREF; drawing from
    # vptat starves Q2 and raises them
    assert got[2][0] < idle[0] - 0.1e-3
    assert got[3][0] > idle[0] + 0.1e-3
    assert got[1][1:3] == idle[1:3]
    with pytest.raises(lm.MeasureError):
        model.solve(p, 270e3, 27.0, 3.3, tsel=4)


# ------------------------------------------------------------------ test mux

MUX_NODES = {"vref": 0.6, "vbe": 0.64, "vptat": 0.585}


def mux_points(path_r=(80e3, 85e3, 690e3), leak=(1e-12, -2e-12, 0.5e-12), idle=1e-12):
    points = {0: {"atest": 4e-3, "vref": idle, "vbe": idle, "vptat": idle, "tsel": 0.0,
                  "tprobe": 27.0}}
    for state, (node, _) in model.PATHS.items():
        r, k = path_r[state - 1], leak[state - 1]
        pin = (MUX_NODES[node] - r * k) / (1 + r / 1e9)
        point = {"vref": idle, "vbe": idle, "vptat": idle, "tsel": float(state), "tprobe": 27.0,
                 "atest": pin}
        point[node] = pin / 1e9 + k
        for other, (name, _) in model.PATHS.items():
            point["drop%d" % other] = MUX_NODES[name] - pin
        points[state] = point
    return points


def test_mux_terms_known():
    terms = model.mux_terms(mux_points(), MUX_NODES, 27.0)
    assert terms["TESTER_R"] == 1e9
    assert terms["PATH_VREF_R"] == pytest.approx(80e3, rel=1e-9)
    assert terms["PATH_VBE_R"] == pytest.approx(85e3, rel=1e-9)
    assert terms["PATH_VPTAT_R"] == pytest.approx(690e3, rel=1e-9)
    assert terms["PATH_VREF_LEAK"] == pytest.approx(1e-12, abs=1e-18)
    assert terms["PATH_VBE_LEAK"] == pytest.approx(-2e-12, abs=1e-18)
    assert terms["PATH_VPTAT_LEAK"] == pytest.approx(0.5e-12, abs=1e-18)


def changed(points, state, **change):
    points[state] = dict(points[state], **change)
    return points


@pytest.mark.parametrize("points", [
    changed(mux_points(), 1, tprobe=-40.0),                       # another temperature
    changed(mux_points(), 2, tsel=3.0),                           # inputs at another state
    changed(mux_points(idle=30e-12), 0),                          # the idle mux draws
    changed(mux_points(), 0, vbe=-20e-12),                        # and in the other sign
    changed(mux_points(), 1, drop1=-1e-6),                        # pin above its node
    changed(mux_points(), 3, vptat=0.25e-9),                      # under half the tester's
    changed(mux_points(), 3, vptat=1.2e-9),                       # twice the tester's
    changed(mux_points(), 3, vptat=-0.6e-9),                      # current into the node
    mux_points(path_r=(80e3, 85e3, 6e6)),                         # path 3 off
    {s: p for s, p in mux_points().items() if s != 2},            # a state missing
])
def test_mux_terms_fail(points):
    with pytest.raises(lm.MeasureError):
        model.mux_terms(points, MUX_NODES, 27.0)


# ------------------------------------------------------------------ parameter file

def full_params():
    p = plain_params(OTA_OFFSET=-0.1e-3, MIRROR_G=0.0128, LINE=1.3e-4, R1B=2.92e6,
                     PATH_VREF_R=80e3, PATH_VREF_LEAK=0.7e-12)
    r0 = {c: 346e3 - 2e3 * c for c in range(model.CODES)}
    return p, r0


def test_params_round_trip():
    p, r0 = full_params()
    text = model.params_text(p, r0, ["first line", "second"])
    assert text.startswith("# first line\n# second\n")
    got_p, got_r0 = model.read_params(text)
    assert got_p == pytest.approx(p, rel=1e-8)
    assert got_r0 == pytest.approx(r0, rel=1e-8)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("R1A 3000000\n", ""),              # missing
    lambda t: t.replace("R0_63 ", "R0_64 "),               # code out of range
    lambda t: t + "R1A 3e6\n",                             # twice
    lambda t: t + "R3 3e6\n",                              # unknown
    lambda t: t + "R2 1.4e6 Ohm\n",                        # more than NAME VALUE
    lambda t: t.replace("LINE 0.00013", "LINE nan"),       # not a number
    lambda t: t.replace("R0_7 ", "R0_07 "),                # not the model's name
    lambda t: t.replace("PATH_VREF_R 80000\n", ""),        # a path term missing
])
def test_params_read_fails(edit):
    p, r0 = full_params()
    text = model.params_text(p, r0, ["header"])
    assert "R1A 3000000\n" in text and "LINE 0.00013" in text and "PATH_VREF_R 80000\n" in text
    with pytest.raises(lm.MeasureError):
        model.read_params(edit(text))


# ------------------------------------------------------------------ model output and figures

def sweep_text(codes=range(64), states=range(4), extra=""):
    lines = ["tsel %d code %d vref %.9e vbe %.9e vptat %.9e atest %.9e"
             % (s, c, 0.53 + 0.002 * c - 1e-4 * s, 0.64, 0.585, 0.52 * (s > 0))
             for s in states for c in codes]
    return "\n".join(lines) + "\n" + extra


def test_parse_sweep():
    got = model.parse_sweep(sweep_text() + "model_sweep.sv:1: $finish called at 256 (1s)\n")
    assert got[0][0] == (0.53, 0.64, 0.585, 0.0)
    assert got[3][63] == pytest.approx((0.53 + 0.126 - 3e-4, 0.64, 0.585, 0.52))
    assert sorted(got) == [0, 1, 2, 3] and all(len(got[s]) == 64 for s in got)


@pytest.mark.parametrize("text", [
    sweep_text(range(63)),                                          # a code missing
    sweep_text(states=range(3)),                                    # a state missing
    sweep_text() + "tsel 1 code 5 vref 0.6 vbe 0.64 vptat 0.585 atest 0.5\n",   # twice
    sweep_text() + "tsel 4 code 5 vref 0.6 vbe 0.64 vptat 0.585 atest 0.5\n",   # no state 4
    sweep_text(extra="FATAL: lauvref_model: no +model_params=PATH\n"),
    sweep_text(extra="Warning: something\n"),
    sweep_text().replace("tsel 2 code 9 vref", "tsel 2 code 9 vref nan x"),
    sweep_text().replace("atest 5.200000000e-01\ntsel 3 code 12", "\ntsel 3 code 12"),
])
def test_parse_sweep_fails(text):
    with pytest.raises(lm.MeasureError):
        model.parse_sweep(text)


def test_worst_error_takes_the_largest_magnitude():
    model_v = {0: 0.5330, 1: 0.5350, 2: 0.5370}
    trans = {0: 0.5331, 1: 0.5346, 2: 0.5372}
    assert model.worst_error(model_v, trans) == (pytest.approx(0.4e-3), 1)
    # both orders: a larger negative difference wins
    assert model.worst_error(trans, model_v) == (pytest.approx(0.4e-3), 1)
    trans[2] = 0.5380
    assert model.worst_error(model_v, trans) == (pytest.approx(1.0e-3), 2)
    with pytest.raises(lm.MeasureError):
        model.worst_error(model_v, {0: 0.5331, 1: 0.5346})


# ------------------------------------------------------------------ the SystemVerilog model

def run_sweep(tmp_path, params_path, temp=27.0, vbat=3.3, plusargs=None):
    vvp = str(tmp_path / "sweep.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "ip", "lauvref_model.sv"),
                    os.path.join(ROOT, "bench", "model_sweep.sv")], check=True)
    args = plusargs if plusargs is not None else [
        "+model_params=%s" % params_path, "+temp_c=%r" % temp, "+vbat=%r" % vbat]
    return subprocess.run(["vvp", "-n", vvp] + args, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("temp,vbat", [(27.0, 3.3), (-40.0, 2.2), (105.0, 3.6)])
def test_sv_model_solves_as_the_bench_does(tmp_path, temp, vbat):
    p, r0 = model.read_params(case("model_params_tt.txt"))
    done = run_sweep(tmp_path, TT_PARAMS, temp, vbat)
    assert done.returncode == 0, done.stdout + done.stderr
    got = model.parse_sweep(done.stdout + done.stderr)
    for state in range(4):
        for code in range(model.CODES):
            assert got[state][code] == pytest.approx(
                model.solve(p, r0[code], temp, vbat, state), abs=1e-8)
    # VREF rises with the code, vbe sits above vptat by about VT ln 8, and
    # the tester reads VREF about 0.9 mV low
    in_use = got[0]
    assert all(in_use[c + 1][0] > in_use[c][0] for c in range(model.CODES - 1))
    assert 0.03 < in_use[38][1] - in_use[38][2] < 0.08
    assert 0.5e-3 < in_use[38][0] - got[1][38][3] < 1.5e-3


def test_sv_model_test_pin_and_unknown_code(tmp_path):
    bench = tmp_path / "pin.sv"
    bench.write_text("""
module pin;
  real vref, atest;
  logic [5:0] trim;
  logic [1:0] tsel;
  lauvref_model dut(.temp_c(27.0), .vbat(3.3), .trim(trim), .tsel(tsel), .vref(vref), .atest(atest));
  initial begin
    trim = 6'bx; tsel = 2'd1;
    #1 $display("unknown %g %g", vref, atest);
    trim = 38;
    for (int s = 0; s < 4; s++) begin tsel = s; #1 $display("tsel %0d %.9e %.9e", s, atest, vref); end
  end
endmodule
""")
    vvp = str(tmp_path / "pin.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "ip", "lauvref_model.sv"),
                    str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", vvp, "+model_params=%s" % TT_PARAMS],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout
    lines = [l.split() for l in done.stdout.splitlines() if l.startswith(("unknown", "tsel"))]
    assert lines[0] == ["unknown", "0", "0"]
    pins = {int(w[1]): (float(w[2]), float(w[3])) for w in lines[1:]}
    p, r0 = model.read_params(case("model_params_tt.txt"))
    assert pins[0] == (0.0, pytest.approx(model.solve(p, r0[38], 27.0, 3.3)[0], abs=1e-8))
    for state in (1, 2, 3):
        want = model.solve(p, r0[38], 27.0, 3.3, state)
        assert pins[state] == (pytest.approx(want[3], abs=1e-8), pytest.approx(want[0], abs=1e-8))
    # VREF in use is back once the mux is idle again
    assert pins[0][1] - pins[1][1] > 0.5e-3


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("\nR2 ", "\n# R2 "),               # missing
    lambda t: t.replace("\nR0_17 ", "\n# R0_17 "),         # a code missing
    lambda t: t + "R2 1.4e6\n",                            # twice
    lambda t: t + "R3 1.4e6\n",                            # unknown
    lambda t: t + "R0_64 3e5\n",                           # a code too many
    lambda t: t + "R2_TC1 -2e-3 per K\n",                  # not NAME VALUE
    lambda t: t + "LINE\n",                                # no value
    lambda t: t.replace("\nTESTER_R ", "\n# TESTER_R "),   # no tester
])
def test_sv_model_stops_on_a_bad_file(tmp_path, edit):
    text = case("model_params_tt.txt")
    bad = tmp_path / "params.txt"
    bad.write_text(edit(text))
    assert bad.read_text() != text
    done = run_sweep(tmp_path, str(bad))
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
    assert "code 0 " not in done.stdout


@pytest.mark.parametrize("plusargs", [
    ["+temp_c=27", "+vbat=3.3"],                                   # no +model_params
    ["+model_params=/nonexistent/params.txt", "+temp_c=27", "+vbat=3.3"],
])
def test_sv_model_stops_without_its_file(tmp_path, plusargs):
    done = run_sweep(tmp_path, None, plusargs=plusargs)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
