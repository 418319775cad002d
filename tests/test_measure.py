"""Tests of bench/lauvref_measure.py (and the figure step of bench/vref.py).

Quick: one test runs ngspice on a one-resistor deck with the kit (about 3 s);
it fails, not skips, when ngspice or the kit is missing.
Run from the project root: python3 -m pytest -q tests
"""

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from helpers import PDK_ROOT, case

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import lauvref_measure as lm  # noqa: E402
import vref  # noqa: E402




# ------------------------------------------------------------------ the kit's tc

@pytest.mark.parametrize("res,rs", [("typ", 2000.0), ("typical", 2000.0),
                                    ("nominal", 2000.0), ("nom", 2000.0), ("", 2000.0),
                                    ("high", 2300.0), ("low", 1700.0)])
def test_read_poly_tc_from_kit(res, rs):
    tc = lm.read_poly_tc(PDK_ROOT, res)
    tc1, tc2 = tc
    assert tc.rs == pytest.approx(rs)
    assert tc1 == pytest.approx(-1.47e-3 - 5e-7 * rs, rel=1e-12)
    assert tc2 == pytest.approx(2.7e-6, rel=1e-12)
    assert tc.tnom == 25


def test_read_poly_tc_unknown_corner():
    with pytest.raises(lm.MeasureError):
        lm.read_poly_tc(PDK_ROOT, "medium")


def _fake_kit(tmp_path, model_line, param_line):
    """A kit tree with only the three files that read_poly_tc reads."""
    comb = tmp_path / "sky130A" / "libs.tech" / "combined"
    (comb / "continuous").mkdir(parents=True)
    (comb / "sky130.lib.spice").write_text(".lib tt\n.param corner_factor=1\n.endl tt\n")
    (comb / "continuous" / "models_resistors.spice").write_text(
        ".subckt sky130_fd_pr__res_xhigh_po_extra r0 r1 sub\n"
        ".model resbody r tc1 = 9 tc2 = 9 tnom = 9\n.ends\n"
        ".subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1\n+ w=1 l=1\n"
        "rbody t1 t2 resbody r = {1}\n" + model_line + "\n"
        ".ends sky130_fd_pr__res_xhigh_po\n")
    for name in ("nom", "high", "low"):
        (comb / "continuous" / ("parameters_res_%s.spice" % name)).write_text(param_line + "\n")
    return str(tmp_path)


GOOD_MODEL = ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25"
GOOD_PARAM = (".param sw_sky130_fd_pr__res_xhigh_po_rs = {1000.0+corner_factor*500.0}"
              " + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)")


def test_read_poly_tc_parses_not_types(tmp_path):
    # other numbers in a fake kit must come through: nothing is typed in
    tc = lm.read_poly_tc(_fake_kit(tmp_path, GOOD_MODEL, GOOD_PARAM), "high")
    assert tc.rs == 1500.0
    assert tc.tc1 == pytest.approx(-1.47e-3 - 5e-7 * 1500)


@pytest.mark.parametrize("model,param", [
    ("* no model line", GOOD_PARAM),
    (".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tnom = 25", GOOD_PARAM),
    (".model resbody r tc1 = {-1.47e-3-5e-7*unknown_name} tc2 = 2.7e-6 tnom = 25", GOOD_PARAM),
    (".model resbody r tc1 = {-1.47e-3-5e-7*} tc2 = 2.7e-6 tnom = 25", GOOD_PARAM),
    (GOOD_MODEL, "* no parameter"),
    (GOOD_MODEL, ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+oops(1)}"),
])
def test_read_poly_tc_fails_loudly(tmp_path, model, param):
    with pytest.raises(lm.MeasureError):
        lm.read_poly_tc(_fake_kit(tmp_path, model, param), "typ")


def test_read_poly_tc_missing_kit(tmp_path):
    with pytest.raises(lm.MeasureError):
        lm.read_poly_tc(str(tmp_path), "typ")


def test_poly_scale():
    assert lm.poly_scale(25, -2.47e-3, 2.7e-6, 25) == 1.0
    assert lm.poly_scale(-40, -2.47e-3, 2.7e-6, 25) == pytest.approx(1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2)
    assert lm.poly_scale(105, -2.47e-3, 2.7e-6, 25) == pytest.approx(1 - 2.47e-3 * 80 + 2.7e-6 * 80 ** 2)


# ------------------------------------------------------------------ the rewrite

def _lengths(text):
    return [float(x) for x in re.findall(r"l=\{\(([-0-9.e+]+)-0\.0592\)\*polytc\+0\.0592\}", text)]


def test_rewrite_handwritten():
    new, n = lm.rewrite_netlist(case("rewrite_handwritten.spice"))
    assert n == 3
    assert _lengths(new) == [48.0, 100.0, 12.5]
    assert new.count(".param polytc=") == 1
    assert new.startswith(".param polytc=1.0\n")


def test_rewrite_sets_the_given_polytc():
    new, _ = lm.rewrite_netlist(case("rewrite_handwritten.spice"), 1.1440175)
    assert new.startswith(".param polytc=1.1440175\n")
    assert "sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0" in new      # a MOSFET keeps its l
    assert "sky130_fd_pr__res_high_po_0p35 l=10" in new            # another resistor too
    assert "$ l=1 in a comment is no length" in new
    assert "+ l={(100.0-0.0592)*polytc+0.0592} mult=1" in new      # continuation line


def test_rewrite_extracted_si_lengths():
    new, n = lm.rewrite_netlist(case("rewrite_extracted.spice"))
    assert n == 3
    assert _lengths(new) == pytest.approx([48.0, 15.0, 25.0])
    assert "w=650000u l=150000u" in new


def test_rewrite_braced_length_is_wrapped():
    new, n = lm.rewrite_netlist("XR1 a b c sky130_fd_pr__res_xhigh_po_0p69 l={2*lu}\n")
    assert n == 1
    assert "l={((2*lu)-0.0592)*polytc+0.0592}" in new


@pytest.mark.parametrize("text", [
    case("rewrite_no_l.spice"),
    "XR1 a b c sky130_fd_pr__res_xhigh_po_0p69 l=abc\n",          # garbled length
    "XR1 a b c sky130_fd_pr__res_xhigh_po_0p69 l=1e-9\n",         # 1 pm: implausible
    "XR1 a b c sky130_fd_pr__res_xhigh_po_0p69 l=5 l=6\n",        # two lengths
])
def test_rewrite_fails(text):
    with pytest.raises(lm.MeasureError):
        lm.rewrite_netlist(text)


def test_rewrite_twice_fails():
    new, _ = lm.rewrite_netlist(case("rewrite_handwritten.spice"))
    with pytest.raises(lm.MeasureError):
        lm.rewrite_netlist(new)


def test_rewrite_none_found_counts_zero():
    new, n = lm.rewrite_netlist("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5\n")
    assert n == 0   # the bench fails on zero (BenchEnv.cells)


def test_length_um_by_magnitude():
    assert lm.length_um("100") == 100.0
    assert lm.length_um("100u") == pytest.approx(100.0)
    assert lm.length_um("1e-05") == pytest.approx(10.0)
    assert lm.length_um("1.5e-05") == pytest.approx(15.0)


def test_expand_includes(tmp_path):
    (tmp_path / "leaf.spice").write_text(case("one_res.spice"))
    (tmp_path / "cells.spice").write_text('* cells\n.include "%s"\n' % (tmp_path / "leaf.spice"))
    text = lm.expand_includes(str(tmp_path / "cells.spice"))
    assert lm.rewrite_netlist(text)[1] == 1


def test_bench_env_res_must_match_header(tmp_path, monkeypatch):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "lauvref.spice").write_text("* top\n")
    hdr = tmp_path / "h.spice"
    hdr.write_text(".include %s/sky130A/libs.tech/combined/continuous/parameters_res_high.spice\n"
                   % PDK_ROOT)
    (tmp_path / "n.spice").write_text(case("one_res.spice"))
    env = {"SIGNOFF_HEADER": str(hdr), "SIGNOFF_NETLIST": str(tmp_path / "n.spice"),
           "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_TEMP": "27",
           "SIGNOFF_VDD": "3.3", "SIGNOFF_VDD18": "1.8", "SIGNOFF_RES": "typ"}
    monkeypatch.chdir(tmp_path)
    with pytest.raises(lm.MeasureError):
        lm.BenchEnv(env)
    env["SIGNOFF_RES"] = "high"
    assert lm.BenchEnv(env).tc.rs == 2300.0
    env["SIGNOFF_VDD"] = "3.3V?"
    with pytest.raises(lm.MeasureError):
        lm.BenchEnv(env)


@pytest.mark.parametrize("line, want", [
    (".param MC_MM_SWITCH=1", True),
    (".param mc_mm_switch = 1", True),
    (".param MC_MM_SWITCH=0", False),
    ("* .param MC_MM_SWITCH=1", False),
    (".param MC_MM_SWITCH=10", False),
])
def test_bench_env_mismatch_from_header(tmp_path, monkeypatch, line, want):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "lauvref.spice").write_text("* top\n")
    hdr = tmp_path / "h.spice"
    hdr.write_text("%s\n.include %s/sky130A/libs.tech/combined/continuous/"
                   "parameters_res_nom.spice\n" % (line, PDK_ROOT))
    (tmp_path / "n.spice").write_text(case("one_res.spice"))
    env = {"SIGNOFF_HEADER": str(hdr), "SIGNOFF_NETLIST": str(tmp_path / "n.spice"),
           "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_TEMP": "27",
           "SIGNOFF_VDD": "3.3", "SIGNOFF_VDD18": "1.8", "SIGNOFF_RES": "typ"}
    monkeypatch.chdir(tmp_path)
    assert lm.BenchEnv(env).mismatch is want


BENIGN = ("Note: Starting true gmin stepping\n"
          "Error: -4.0707e+155, 2 out of range for ^\n"
          "    in line b.xdut.xcore.xrs4_4.x0.brbody\n\n")


def test_fatal_line_passes_the_gmin_step_overflow():
    assert lm.fatal_line(BENIGN + "pt code 1 vref 0.6\n") is None
    other = ("Error: 0, -inf out of range for -\n"
             "    in line b.xdut.xcore.xrs4_4.x0.brbody\n")
    assert lm.fatal_line(other + BENIGN) is None
    assert lm.fatal_line("") is None


@pytest.mark.parametrize("tail, want", [
    ("Error: no such vector v(x)\n", "Error: no such vector v(x)"),
    ("\n\nError: bad syntax\n", "Error: bad syntax"),
    ("doAnalyses: TRAN:  Timestep too small\n", "doAnalyses: TRAN:  Timestep too small"),
    ("Error: 1e3, 2 out of range for ^\n    in line b.xdut.xota.bx\n",
     "Error: 1e3, 2 out of range for ^"),
    ("Error: 1e3, 2 out of range for ^\n", "Error: 1e3, 2 out of range for ^"),
    ("Error: 0, -inf out of range for -\n    in line b.xdut.bvsrc\n",
     "Error: 0, -inf out of range for -"),
])
def test_fatal_line_catches_real_errors(tail, want):
    assert lm.fatal_line(BENIGN + tail) == want


# what ngspice 45 printed for an op try of the ladder that failed outright
OP_TRY_FAILED = ("Warning: source stepping failed\n"
                 "Note: Transient op started\n"
                 "Error: Transient op failed, timestep too small\n"
                 "Error: The operating point could not be simulated successfully.\n"
                 "    Any of the following steps may fail.!\n"
                 "doAnalyses: OP:  Timestep too small; trouble with xcore.x9:sky130_fd_pr__pnp"
                 "_05v5_w0p68l0p68par5x_model-instance q.xcore.x9.qsky130_fd_pr__pnp_05v5_w3p40l3p40\n"
                 "op simulation(s) aborted\n"
                 "Warning from checkvalid: vector vref is not available or has zero length.\n"
                 'Error: RHS "v(vref)" invalid\n'
                 'Error: RHS "v(xdut.vb)" invalid\n')


def test_fatal_line_passes_a_failed_op_try():
    assert lm.fatal_line(OP_TRY_FAILED) is None


@pytest.mark.parametrize("tail, want", [
    ("doAnalyses: TRAN:  Timestep too small; trouble with x\n",
     "doAnalyses: TRAN:  Timestep too small; trouble with x"),
    ("tran simulation(s) aborted\n", "tran simulation(s) aborted"),
    ('Error: RHS "vref_check - 1" invalid\n', 'Error: RHS "vref_check - 1" invalid'),
])
def test_fatal_line_still_catches_other_failures(tail, want):
    assert lm.fatal_line(OP_TRY_FAILED + tail) == want


# ------------------------------------------------------------------ ngspice, one resistor

def test_rewritten_resistor_follows_kit_tc(tmp_path):
    """1 V across a w=0.35 l=100 res_xhigh_po, rewritten, at tt: the current
    follows the kit's tc1 and tc2 (polytc set per temperature, alterparam,
    reset); a second, plain instance shows why: its body has no tc."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lib = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert os.path.isfile(lib), "the kit is missing: %s" % lib
    tc = lm.read_poly_tc(PDK_ROOT, "typ")
    cells, n = lm.rewrite_netlist(case("one_res.spice"))
    assert n == 1
    temps = [25, -40, 27, 105]
    ctl = []
    for t in temps:
        ctl += ["alterparam polytc=%r" % lm.poly_scale(t, tc.tc1, tc.tc2, tc.tnom),
                "reset", "option temp=%r" % t, "op",
                "let ia = -i(va)*1e6", "let ib = -i(vb)*1e6", "let tt = v(tp)",
                'echo "pt temp %r ia $&ia ib $&ib tt $&tt"' % t]
    deck = "\n".join([
        "* one resistor", ".lib %s tt" % lib, cells,
        "Va a 0 1", "XA a 0 0 one_res",
        "Vb b 0 1", "XB b 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=100",
        "Btp tp 0 V={temper}", "Rtp tp 0 1k",
        ".control", "set num_threads=1"] + ctl + [".endc", ".end", ""])
    (tmp_path / "r.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    pts = lm.parse_points(p.stdout, "temp", ("ia", "ib", "tt"), [repr(t) for t in temps])
    ia = {t: pts[repr(t)]["ia"] for t in temps}
    for t in temps:
        assert pts[repr(t)]["tt"] == t                      # option temp took after reset
        want = ia[25] / lm.poly_scale(t, tc.tc1, tc.tc2, tc.tnom)
        assert ia[t] == pytest.approx(want, rel=0.01)
    assert ia[-40] == pytest.approx(1.157, rel=0.01)
    assert ia[27] == pytest.approx(1.363, rel=0.01)
    assert ia[105] == pytest.approx(1.654, rel=0.01)
    ib = [pts[repr(t)]["ib"] for t in temps]
    assert max(ib) / min(ib) < 1.002                        # the kit's body: no tc in ngspice


# ------------------------------------------------------------------ trim search

STEP = 2.5


def ladder(c):
    return 520.0 + STEP * c


def counted(f):
    calls = []

    def g(c):
        calls.append(c)
        return f(c)
    return g, calls


def test_trim_search_rounds_to_nearer_code():
    m, calls = counted(ladder)
    assert lm.trim_search(m, ladder(20) + 0.8 * STEP) == (21, ladder(21))
    assert {20, 21} <= set(calls) and len(calls) <= 10
    assert lm.trim_search(ladder, ladder(20) + 0.2 * STEP) == (20, ladder(20))
    assert lm.trim_search(ladder, ladder(45) + 0.51 * STEP) == (46, ladder(46))
    assert lm.trim_search(ladder, ladder(45) + 0.49 * STEP) == (45, ladder(45))
    assert lm.trim_search(ladder, ladder(33)) == (33, ladder(33))


def test_trim_search_every_target():
    for c in range(63):
        for frac in (0.1, 0.4, 0.6, 0.9):
            want = c if frac < 0.5 else c + 1
            assert lm.trim_search(ladder, ladder(c) + frac * STEP)[0] == want


def test_trim_search_out_of_range():
    assert lm.trim_search(ladder, ladder(0) - 10) == (0, ladder(0))
    assert lm.trim_search(ladder, ladder(63) + 10) == (63, ladder(63))


def test_trim_search_decreasing_ladder_raises():
    with pytest.raises(lm.MeasureError):
        lm.trim_search(lambda c: 700.0 - STEP * c, 600.0)


def test_trim_search_msb_at_half_weight_raises():
    # the MSB weighs 16 steps instead of 32: VREF falls from code 31 to 32
    def bad(c):
        return 520.0 + STEP * ((c & 31) + (16 if c & 32 else 0))
    with pytest.raises(lm.MeasureError):
        lm.trim_search(bad, 520.0 + STEP * 35.3)


def test_trim_search_flat_step_raises():
    with pytest.raises(lm.MeasureError):
        lm.trim_search(lambda c: 600.0, 600.0)


def test_trim_search_garbled_measure_raises():
    with pytest.raises(lm.MeasureError):
        lm.trim_search(lambda c: float("nan"), 600.0)


def test_vref_figures_step_min_is_signed():
    mv = [505.0 + STEP * c for c in range(64)]
    mv[2] = mv[1] - 0.5                      # a falling step away from the searched codes
    table = {c: {"vref": v / 1e3, "vb": 0.6, "vbe": 0.6} for c, v in enumerate(mv)}
    figs = dict(vref.figures(table))
    assert figs["step_min_mv"] == pytest.approx(-0.5)
    assert figs["step_max_mv"] == pytest.approx(2 * STEP + 0.5)
    assert figs["untrimmed_mv"] == pytest.approx(mv[38])
    assert figs["trim_up_mv"] == pytest.approx(25 * STEP)
    assert figs["trim_down_mv"] == pytest.approx(mv[38] - mv[0])


def test_vref_input_error_is_vb_minus_vbe_at_the_reset_code():
    table = {c: {"vref": (505.0 + STEP * c) / 1e3, "vb": 0.600, "vbe": 0.600} for c in range(64)}
    table[38] = dict(table[38], vb=0.6004, vbe=0.6010)
    table[37] = dict(table[37], vb=0.7, vbe=0.6)       # a neighbour must not be read
    assert dict(vref.figures(table))["input_error_mv"] == pytest.approx(-0.6)
    table[38] = dict(table[38], vb=0.6010, vbe=0.6004)
    assert dict(vref.figures(table))["input_error_mv"] == pytest.approx(0.6)


# the tester's procedure: each code read on atest with tsel 1, the tester's
# pull on VREF 1.2 mV, then the chosen code in use with tsel 0
PULL_MV = 1.2


def fake_code_point(calls, offset=500.0):
    def code_point(env, temp, vbat, code, name, tsel=0):
        calls.append((code, tsel))
        in_use = offset + STEP * code
        vref_mv = in_use - (PULL_MV if tsel == 1 else 0.0)
        return {"vref": vref_mv / 1e3, "atest": (vref_mv - 0.05) / 1e3 if tsel else 0.0}
    return code_point


def test_vref_search_reads_atest_with_tsel1_and_uses_tsel0(monkeypatch):
    calls = []
    monkeypatch.setattr(vref, "code_point", fake_code_point(calls))
    code, in_use, read = vref.search(None, 27.0, 3.3)
    # atest at code c is 500 + 2.5 c - 1.25 mV; the target 599.16 mV lies
    # between codes 40 (599.75) and 39 (597.25): 40 is nearer
    assert code == 40
    assert in_use["vref"] * 1e3 == pytest.approx(600.0)
    assert calls[-1] == (40, 0)
    assert all(tsel == 1 for _, tsel in calls[:-1]) and set(read) == {c for c, _ in calls[:-1]}
    figs = dict(vref.trim_figures(code, in_use, read[code]))
    assert figs["trimmed_mv"] == pytest.approx(600.0)
    assert figs["atest_trim_mv"] == pytest.approx(598.75)
    assert figs["tester_drop_mv"] == pytest.approx(1.25)
    assert figs["trim_code"] == 40


def test_vref_search_aims_below_600_by_the_tester_drop(monkeypatch):
    # VREF in use is 598.8 mV at code 39 and 601.3 at 40, so a search on VREF
    # at 600 mV picks 39; the pin reads 597.55 and 600.05 mV, and aimed at
    # 599.16 mV the tester picks 40
    calls = []
    monkeypatch.setattr(vref, "code_point", fake_code_point(calls, offset=501.3))
    code, in_use, _ = vref.search(None, 27.0, 3.3)
    assert code == 40 and in_use["vref"] * 1e3 == pytest.approx(601.3)
    assert lm.trim_search(lambda c: 501.3 + STEP * c, lm.TARGET_MV, 0, 63)[0] == 39


def test_tester_target_is_600_less_the_drop():
    assert lm.TESTER_TARGET_MV == pytest.approx(lm.TARGET_MV - lm.TESTER_DROP_MV)
    assert 0.3 < lm.TESTER_DROP_MV < 2.0


def test_vref_input_error_needs_both_nodes():
    with pytest.raises(KeyError):
        vref.input_error_mv({"vref": 0.6, "vb": 0.6})


# ------------------------------------------------------------------ box and line

TEMPS = [-40 + 5 * i for i in range(30)]


def test_box_ppm_linear_ramp():
    # 1 mV over 145 C centred on 600 mV: 1/600/145 * 1e6 = 11.494 ppm/C
    v = [599.5 + (t + 40) / 145.0 for t in TEMPS]
    assert lm.box_ppm(TEMPS, v) == pytest.approx(1 / 600 / 145 * 1e6, rel=1e-9)
    assert lm.box_ppm(TEMPS, v) == pytest.approx(11.49, abs=0.01)
    assert lm.box_ppm(TEMPS[::-1], v[::-1]) == pytest.approx(11.494, abs=1e-3)
    assert lm.box_ppm(TEMPS, [x / 1e3 for x in v]) == pytest.approx(11.494, abs=1e-3)


def test_box_ppm_worst_anywhere():
    v = [0.6] * 30
    v[7] = 0.6015                             # a bump inside: found in either order
    v[20] = 0.5995
    want = 0.002 / (sum(v) / 30) / 145 * 1e6
    assert lm.box_ppm(TEMPS, v) == pytest.approx(want)
    assert lm.box_ppm(TEMPS[::-1], v[::-1]) == pytest.approx(want)


@pytest.mark.parametrize("temps,vrefs", [
    (TEMPS, [0.6] * 29),                     # one missing
    ([27], [0.6]),                           # one point
    (TEMPS[:2], [0.6, "abc"]),               # garbled
    (TEMPS[:2], [0.6, None]),
    (TEMPS[:2], [0.6, float("nan")]),
    ([27, 27], [0.6, 0.601]),                # no span
    (TEMPS[:2], [0.0, 0.0]),                 # zero VREF
])
def test_box_ppm_bad_input_raises(temps, vrefs):
    with pytest.raises(lm.MeasureError):
        lm.box_ppm(temps, vrefs)


VBATS = [round(2.2 + 0.1 * i, 3) for i in range(15)]


def test_line_mv():
    v = [0.6 + 0.5e-3 * (b - 2.2) for b in VBATS]        # 0.5 mV/V over 1.4 V
    assert lm.line_mv(VBATS, v) == pytest.approx(0.7)
    assert lm.line_mv(VBATS[::-1], v[::-1]) == pytest.approx(0.7)
    falling = [0.6 - 2e-3 * (b - 2.2) for b in VBATS]
    assert lm.line_mv(VBATS, falling) == pytest.approx(2.8)   # a magnitude
    bump = [0.6] * 15
    bump[3], bump[11] = 0.6012, 0.5991
    assert lm.line_mv(VBATS, bump) == pytest.approx(2.1)
    assert lm.line_mv(VBATS[::-1], bump[::-1]) == pytest.approx(2.1)


@pytest.mark.parametrize("vbats,vrefs", [
    (VBATS, [0.6] * 14),
    (VBATS[:2], [0.6, "0.6x"]),
    ([3.3, 3.3], [0.6, 0.6]),
    ([], []),
])
def test_line_mv_bad_input_raises(vbats, vrefs):
    with pytest.raises(lm.MeasureError):
        lm.line_mv(vbats, vrefs)


# ------------------------------------------------------------------ parser and sanity

GOOD = "\n".join([
    "Circuit: * bench",
    "pt code 0 vref 5.05444e-01 vg 2.05 vb 0.64",
    "Doing analysis at TEMP = 27.000000",
    "pt code 1 vref 0.507966 vg 2.05 vb 0.64",
    "pt code 2 vref 0.510488 vg 2.05 vb 0.64",
])


def test_parse_points_good():
    pts = lm.parse_points(GOOD, "code", ("vref", "vg", "vb"), range(3))
    assert pts["0"]["vref"] == pytest.approx(0.505444)
    assert set(pts) == {"0", "1", "2"}


@pytest.mark.parametrize("text", [
    GOOD.replace("vref 0.507966", "vref 0.50x966"),         # garbled number
    GOOD.replace("vref 0.507966", "vref $&pv_vref"),        # unexpanded: the op failed
    GOOD.replace("vref 0.507966 ", ""),                     # a field missing
    GOOD.replace(" vb 0.64\npt code 2", "\npt code 2"),     # odd token count
    GOOD.replace("pt code 1 ", "pt cod 1 "),                # wrong key
    GOOD.replace("pt code 2", "pt code 1"),                 # code 2 missing, 1 twice
    "\n".join(GOOD.splitlines()[:-1]),                      # code 2 missing
    GOOD + "\npt code 7 vref 0.6 vg 2 vb 0.6",              # unexpected code
    GOOD.replace("vref 0.510488", "vref inf"),
])
def test_parse_points_bad_raises(text):
    with pytest.raises(lm.MeasureError):
        lm.parse_points(text, "code", ("vref", "vg", "vb"), range(3))


OK_PT = {"vref": 0.6, "vg": 2.05, "vbe": 0.64, "vb": 0.64, "vptat": 0.59}


def test_check_op_good():
    assert lm.check_op(OK_PT, 3.3, ("vg", "vbe", "vb", "vptat"))


@pytest.mark.parametrize("change", [
    {"vref": 0.0},          # the zero-current state
    {"vref": 300.0},        # a false op of the behavioural resistor
    {"vref": 0.29},
    {"vref": 1.01},
    {"vg": 3.5},            # above VBAT
    {"vb": -0.2},           # below ground
    {"vptat": float("nan")},
    {"vb": 0.582},          # out of regulation by 58 mV, as a real false op was
    {"vbe": 0.6651},        # 25.1 mV, just past the bound
    {"vb": 0.6149},         # 25.1 mV the other way
])
def test_check_op_insane_raises(change):
    pt = dict(OK_PT, **change)
    with pytest.raises(lm.MeasureError):
        lm.check_op(pt, 3.3, ("vg", "vbe", "vb", "vptat"))


def test_check_op_regulation_bound_both_signs():
    # just inside each gate passes and just outside fails, either sign
    nodes = ("vg", "vbe", "vb", "vptat")
    for gate in (lm.REGULATION_V, lm.REGULATION_SAMPLE_V):
        for sign in (1, -1):
            assert lm.check_op(dict(OK_PT, vb=0.64 + sign * 0.95 * gate), 3.3, nodes,
                               regulation=gate)
            with pytest.raises(lm.MeasureError):
                lm.check_op(dict(OK_PT, vb=0.64 + sign * 1.05 * gate), 3.3, nodes,
                            regulation=gate)


def test_regulation_gates_are_a_few_sigma():
    # input error sigma 0.43 mV over 30 samples; a corner has no offset
    assert 1e-3 <= lm.REGULATION_V <= 2.5e-3
    assert lm.REGULATION_V < lm.REGULATION_SAMPLE_V <= 6e-3
    assert lm.check_op(OK_PT, 3.3, ("vg",))
    with pytest.raises(lm.MeasureError):
        lm.check_op(dict(OK_PT, vb=0.643), 3.3, ("vg",))


def good_point(**change):
    point = dict(OK_PT, atest=0.0, vbat=3.3, vdd18=1.8, tprobe=27.0, pprobe=1.0,
                 dtsel0=0.0, dtsel1=0.0, vptat=0.59)
    point.update({"dtrim%d" % k: 1.8 if 38 >> k & 1 else 0.0 for k in range(6)})
    point["try"] = 0
    point.update(change)
    return point


def env_at(mismatch=False):
    import types
    return types.SimpleNamespace(vdd18=1.8, regulation=lm.REGULATION_SAMPLE_V if mismatch
                                 else lm.REGULATION_V)


def test_check_point_good_on_every_ordinary_try():
    for attempt in range(lm.FALLBACK_TRY):
        lm.check_point(good_point(**{"try": attempt}), env_at(), 27.0, 3.3, 1.0, 38, "case")


def test_check_point_fails_the_transient_fallback():
    with pytest.raises(lm.MeasureError, match="fallback"):
        lm.check_point(good_point(**{"try": lm.FALLBACK_TRY}), env_at(), 27.0, 3.3, 1.0, 38,
                       "case")


@pytest.mark.parametrize("attempt", [None, -1, lm.FALLBACK_TRY + 1, 1.5])
def test_check_point_fails_a_missing_or_unknown_try(attempt):
    point = good_point()
    if attempt is None:
        del point["try"]
    else:
        point["try"] = attempt
    with pytest.raises(lm.MeasureError):
        lm.check_point(point, env_at(), 27.0, 3.3, 1.0, 38, "case")


def test_check_point_plain_op_needs_no_try():
    point = good_point()
    del point["try"]
    lm.check_point(point, env_at(), 27.0, 3.3, 1.0, 38, "case", ladder=False)


def test_check_point_tsel_both_ways():
    tsel1 = good_point(dtsel0=1.8)
    lm.check_point(tsel1, env_at(), 27.0, 3.3, 1.0, 38, "case", tsel=1)
    with pytest.raises(lm.MeasureError, match="tsel"):
        lm.check_point(tsel1, env_at(), 27.0, 3.3, 1.0, 38, "case", tsel=0)
    with pytest.raises(lm.MeasureError, match="tsel"):
        lm.check_point(good_point(), env_at(), 27.0, 3.3, 1.0, 38, "case", tsel=1)
    with pytest.raises(lm.MeasureError, match="tsel"):
        lm.check_point(good_point(dtsel1=1.8), env_at(), 27.0, 3.3, 1.0, 38, "case", tsel=1)


def test_check_point_gate_follows_the_sample():
    point = good_point(vb=0.6435)
    lm.check_point(point, env_at(mismatch=True), 27.0, 3.3, 1.0, 38, "case")
    with pytest.raises(lm.MeasureError, match="regulation"):
        lm.check_point(point, env_at(), 27.0, 3.3, 1.0, 38, "case")


def test_set_tsel_lines():
    assert lm.set_tsel_lines(1, 1.8) == ["alter vtsel0 dc = 1.8", "alter vtsel1 dc = 0"]
    assert lm.set_tsel_lines(2, 1.62) == ["alter vtsel0 dc = 0", "alter vtsel1 dc = 1.62"]
    for bad in (-1, 4):
        with pytest.raises(lm.MeasureError):
            lm.set_tsel_lines(bad, 1.8)


def test_try_summary_counts_each_try():
    points = {"0": {"try": 0.0}, "1": {"try": 2.0}, "2": {"try": 0.0},
              "3": {"try": float(lm.FALLBACK_TRY)}}
    assert lm.try_summary(points) == ("2 ops on try 0, 1 op on try 2, 1 op on try %d "
                                      "(transient fallback)" % lm.FALLBACK_TRY)


def test_op_lines_print_the_try_and_the_gate():
    text = "\n".join(lm.op_lines("code", 3, ["option temp=27.0"], 1.5e-3))
    assert "abs(opv_error) > 0.0015" in text
    assert text.rstrip().endswith("try $&opv_try\"")
    assert "let opv_try = %d" % lm.FALLBACK_TRY in text


def test_check_op_missing_node_raises():
    pt = dict(OK_PT)
    del pt["vg"]
    with pytest.raises(lm.MeasureError):
        lm.check_op(pt, 3.3, ("vg",))


def test_set_code_lines():
    lines = lm.set_code_lines(38, 1.8)    # 100110
    assert lines == ["alter vtrim0 dc = 0", "alter vtrim1 dc = 1.8", "alter vtrim2 dc = 1.8",
                     "alter vtrim3 dc = 0", "alter vtrim4 dc = 0", "alter vtrim5 dc = 1.8"]
    with pytest.raises(lm.MeasureError):
        lm.set_code_lines(64, 1.8)


# the tc bench's guard against a false op in a sweep
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import tc  # noqa: E402


def test_check_smooth_passes_a_parabola():
    points = [(t, 0.5996 + 2e-7 * (t - 30) * (30 - t) / 10) for t in range(-40, 110, 10)]
    tc.check_smooth(points, "parabola")


@pytest.mark.parametrize("where", [0, 1, 3, 7, 9])
def test_check_smooth_catches_a_kink_either_sign(where):
    for sign in (1, -1):
        points = [(t, 0.6) for t in range(10)]
        points[where] = (where, 0.6 + sign * 1.2e-3)
        with pytest.raises(lm.MeasureError):
            tc.check_smooth(points, "kink")


def test_check_smooth_follows_uneven_spacing():
    # the sweep's last step is 5 C: a straight line stays smooth there
    points = [(t, 0.6 + 2e-5 * t) for t in [-40.0 + 10 * i for i in range(15)] + [105.0]]
    tc.check_smooth(points, "line")
    points[-1] = (105.0, points[-1][1] + 1.1e-3)
    with pytest.raises(lm.MeasureError, match="105"):
        tc.check_smooth(points, "end")


def test_check_smooth_end_kink_just_inside_passes():
    points = [(t, 0.6) for t in range(6)]
    points[0] = (0, 0.6 + 0.9e-3)
    tc.check_smooth(points, "end")


def test_check_smooth_needs_three_points():
    with pytest.raises(lm.MeasureError):
        tc.check_smooth([(0, 0.6), (1, 0.6)], "two")
