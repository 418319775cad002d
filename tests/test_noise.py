"""Tests of bench/noise.py; one runs ngspice on lone kit resistors and fails,
not skips, without ngspice or the kit."""

import math
import os
import shutil
import sys
import types

import pytest

from helpers import PDK_ROOT, case

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import lauvref_measure as lm  # noqa: E402
import noise  # noqa: E402




def grid(low=0.1, high=10.0, per_decade=20):
    decades = round(math.log10(high / low))
    return [low * 10 ** (k / per_decade) for k in range(decades * per_decade + 1)]


# ------------------------------------------------------------------ integration

def test_integrate_one_over_f_is_exact():
    k = 2.5e-11
    f = grid()
    density = [math.sqrt(k / x) for x in f]
    assert noise.integrate_band(f, density, 0.1, 10) == pytest.approx(
        math.sqrt(k * math.log(100)), rel=1e-9)


def test_integrate_white_is_exact():
    w = 1e-14
    f = grid()
    assert noise.integrate_band(f, [math.sqrt(w)] * len(f), 0.1, 10) == pytest.approx(
        math.sqrt(w * 9.9), rel=1e-9)


def test_integrate_flicker_and_white_closed_form():
    k, w = 1e-12, 1e-14                                # corner at 100 Hz
    f = grid()
    density = [math.sqrt(k / x + w) for x in f]
    want = math.sqrt(k * math.log(100) + w * 9.9)
    assert noise.integrate_band(f, density, 0.1, 10) == pytest.approx(want, rel=1e-4)


def test_integrate_takes_only_the_band():
    k = 1e-12
    f = grid(0.01, 1000)
    density = [math.sqrt(k / x) for x in f]
    assert noise.integrate_band(f, density, 0.1, 10) == pytest.approx(
        math.sqrt(k * math.log(100)), rel=1e-9)


@pytest.mark.parametrize("low, high", [(0.2, 10), (0.1, 5), (0.1, 20), (0.05, 10)])
def test_integrate_needs_the_band_ends_on_the_grid(low, high):
    f = grid()
    with pytest.raises(lm.MeasureError):
        noise.integrate_band(f, [1e-6] * len(f), low, high)


@pytest.mark.parametrize("bad", [-1e-6, 0.0, float("nan"), float("inf")])
def test_integrate_rejects_negative_or_no_noise(bad):
    f = grid()
    density = [1e-6] * len(f)
    density[7] = bad
    with pytest.raises(lm.MeasureError):
        noise.integrate_band(f, density, 0.1, 10)


def test_integrate_lengths_must_match():
    with pytest.raises(lm.MeasureError):
        noise.integrate_band(grid(), [1e-6] * 5, 0.1, 10)


# ------------------------------------------------------------------ reading a spectrum

def test_value_at_follows_a_power_law_between_points():
    f = [100.0, 1e4]
    assert noise.value_at(f, [1e-6, 1e-7], 1e3) == pytest.approx(10 ** -6.5, rel=1e-12)
    assert noise.value_at(f, [1e-6, 1e-7], 100.0) == pytest.approx(1e-6)
    assert noise.value_at(f, [1e-6, 1e-7], 1e4) == pytest.approx(1e-7)


@pytest.mark.parametrize("hz", [99.0, 1.01e4])
def test_value_at_outside_fails(hz):
    with pytest.raises(lm.MeasureError):
        noise.value_at([100.0, 1e4], [1e-6, 1e-7], hz)


def test_thermal_density():
    # ngspice's own noise of a linear 664 kOhm at 27 C
    assert noise.thermal_density(664e3, 27) == pytest.approx(1.049119e-07, rel=1e-5)
    assert noise.thermal_density(664e3, -40) == pytest.approx(
        1.049119e-07 * math.sqrt(233.15 / 300.15), rel=1e-5)
    with pytest.raises(lm.MeasureError):
        noise.thermal_density(-1.0, 27)


def test_read_columns():
    text = " 1.00000000e-01  1.60e-04 \n 1.12201845e-01  1.51e-04 \n\n 1.25e-01  1.42e-04 \n"
    f, v = noise.read_columns(text, "case")
    assert f == [0.1, 0.112201845, 0.125]
    assert v == [1.6e-4, 1.51e-4, 1.42e-4]


@pytest.mark.parametrize("text", [
    "",
    " 1.0e-01 1.6e-04\n",
    " 1.0e-01 1.6e-04\n 2.0e-01 1.5e-04 9\n",
    " 1.0e-01 1.6e-04\n 2.0e-01 noise\n",
    " 1.0e-01 1.6e-04\n 2.0e-01 nan\n",
    " 2.0e-01 1.6e-04\n 1.0e-01 1.5e-04\n",
    " 1.0e-01 1.6e-04\n 1.0e-01 1.5e-04\n",
])
def test_read_columns_garbled_fails(text):
    with pytest.raises(lm.MeasureError):
        noise.read_columns(text, "case")


# ------------------------------------------------------------------ stand-ins

CELLS = case("noise_cells.spice")
KEY_48 = ("sky130_fd_pr__res_xhigh_po_0p69", (("l", "48.0"),))
KEY_128 = ("sky130_fd_pr__res_xhigh_po_0p69", (("l", "1.28"),))
KEY_90 = ("sky130_fd_pr__res_xhigh_po_0p35", (("l", "90.0"), ("mult", "1.0")))
OHMS = {KEY_48: 150670.0, KEY_128: 4007.0, KEY_90: 660350.0}


def test_poly_units_one_per_size():
    units = noise.poly_units(CELLS)
    assert set(units) == set(OHMS)                      # l=48.0 and l=48 are one size
    assert len(noise.poly_instances(CELLS)) == 5
    assert lm.rewrite_netlist(CELLS)[1] == 5


def test_replace_poly_puts_each_value_in_place():
    new, count = noise.replace_poly(CELLS, OHMS)
    assert count == 5
    lines = new.splitlines()
    assert "RXR1 top m1 150670 $ was sky130_fd_pr__res_xhigh_po_0p69 l=48.0" in lines
    assert "RXR2 m1 m2 150670 $ was sky130_fd_pr__res_xhigh_po_0p69 l=48" in lines
    assert "RXR3 m2 m3 660350 $ was sky130_fd_pr__res_xhigh_po_0p35 l=90 mult=1" in lines
    assert "RX0 a n1 4007 $ was sky130_fd_pr__res_xhigh_po_0p69 l=1.28" in lines
    assert "RX1 n1 b 150670 $ was sky130_fd_pr__res_xhigh_po_0p69 l=48" in lines
    assert "+ l=48" not in lines
    assert noise.poly_instances(new) == []
    kept = [line for line in CELLS.splitlines()
            if not (line.startswith("X") and "res_xhigh_po" in line) and line != "+ l=48"]
    assert [line for line in lines if not line.startswith("RX")] == kept


def test_replace_poly_leaves_a_netlist_without_them_alone():
    text = "* none\nR1 a b 1k\nXM1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    assert noise.replace_poly(text, {}) == (text, 0)


@pytest.mark.parametrize("change", ["missing", "zero", "negative", "nan"])
def test_replace_poly_bad_value_fails(change):
    ohms = dict(OHMS)
    if change == "missing":
        del ohms[KEY_90]
    else:
        ohms[KEY_90] = {"zero": 0.0, "negative": -660350.0, "nan": float("nan")}[change]
    with pytest.raises(lm.MeasureError):
        noise.replace_poly(CELLS, ohms)


def test_replace_poly_name_taken_fails():
    with pytest.raises(lm.MeasureError):
        noise.replace_poly(CELLS + "RXR1 p q 1k\n", OHMS)


def test_replace_poly_needs_three_nodes():
    with pytest.raises(lm.MeasureError):
        noise.poly_instances("XR9 a vss sky130_fd_pr__res_xhigh_po_0p69 l=48\n")


# ------------------------------------------------------------------ summaries

SUMMARY = case("noise_summary.txt")


def test_contributors_devices_not_parts():
    total, devices = noise.contributors(SUMMARY)
    assert total == 5e-5
    assert devices == {
        "q.xdut.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 4e-5,
        "r.xdut.xcore.rxr2_0": 2.4e-5,
        "m.xdut.xota.xmin_0.msky130_fd_pr__pfet_01v8": 1.8e-5,
        "m.xdut.xmux.xmh1.msky130_fd_pr__nfet_05v0_nvt": 0.0,
    }


@pytest.mark.parametrize("old, new", [
    ("xmin_0.msky130_fd_pr__pfet_01v8.id = 5.000000e-06",
     "xmin_0.msky130_fd_pr__pfet_01v8.id = -5.000000e-06"),
    ("xmh1.msky130_fd_pr__nfet_05v0_nvt = 0.000000e+00",
     "xmh1.msky130_fd_pr__nfet_05v0_nvt = nan"),
    ("xmh1.msky130_fd_pr__nfet_05v0_nvt = 0.000000e+00",
     "xmh1.msky130_fd_pr__nfet_05v0_nvt = -nan"),
    ("rxr2_0 = 2.400000e-05", "rxr2_0 = 2.4e-05x"),
    ("onoise_total = 5.000000e-05\n", ""),
    ("onoise_total = 5.000000e-05", "onoise_total = 6.000000e-05"),
    ("onoise_total_r.xdut.xcore.rxr2_0 = 2.400000e-05\n",
     "onoise_total_r.xdut.xcore.rxr2_0 = 2.400000e-05\n" * 2),
    ("onoise_total = 5.000000e-05\n", "onoise_total = 5.000000e-05\n" * 2),
])
def test_contributors_bad_summary_fails(old, new):
    assert old in SUMMARY
    with pytest.raises(lm.MeasureError):
        noise.contributors(SUMMARY.replace(old, new))


def test_contributors_empty_fails():
    with pytest.raises(lm.MeasureError):
        noise.contributors("onoise_total = 1e-05\n")
    with pytest.raises(lm.MeasureError):
        noise.contributors("")


def test_summary_sections():
    out = ("pt point ladder vref 0.6\nnoise summary band\nonoise_total = 1\n"
           "noise summary density\nonoise_total = 2\npt point after vref 0.6\n")
    assert noise.summary(out, "band") == "\nonoise_total = 1\n"
    assert "onoise_total = 2" in noise.summary(out, "density")
    with pytest.raises(lm.MeasureError):
        noise.summary(out, "spot")
    with pytest.raises(lm.MeasureError):
        noise.summary(out + "noise summary band\n", "band")


# ------------------------------------------------------------------ operating points

POINT = {"vref": 0.5986, "vbe": 0.6389, "vb": 0.6388, "vptat": 0.5835, "vg": 2.0314}


@pytest.mark.parametrize("net", sorted(POINT))
@pytest.mark.parametrize("sign", [1, -1])
def test_compare_points_either_way(net, sign):
    near = dict(POINT)
    near[net] += sign * noise.AGREE_V[net] * 0.5
    noise.compare_points(POINT, near)
    noise.compare_points(near, POINT)
    far = dict(POINT)
    far[net] += sign * noise.AGREE_V[net] * 2
    with pytest.raises(lm.MeasureError):
        noise.compare_points(POINT, far)
    with pytest.raises(lm.MeasureError):
        noise.compare_points(far, POINT)


@pytest.mark.parametrize("point", [{"volts": 0.3, "amps": -1e-6}, {"volts": 0.3, "amps": 0.0},
                                   {"volts": 0.3, "amps": 1.0}])
def test_unit_ohms_insane_fails(point):
    with pytest.raises(lm.MeasureError):
        noise.unit_ohms(point, "case")


# ------------------------------------------------------------------ ngspice, lone resistors

def test_units_measure_the_kit(tmp_path):
    """At -40 C with polytc: a w=0.69 l=48 unit is the kit's rs leff/weff with
    the body's tc restored, plus two heads; the probe resistor makes only its
    heads' noise, as the kit leaves the body silent."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lib = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert os.path.isfile(lib), "the kit is missing: %s" % lib
    (tmp_path / "header.spice").write_text(".lib %s tt\n" % lib)
    tc = lm.read_poly_tc(PDK_ROOT, "typ")
    temp = -40.0
    env = types.SimpleNamespace(header=str(tmp_path / "header.spice"), dir=str(tmp_path),
                                polytc=lambda t: lm.poly_scale(t, tc.tc1, tc.tc2, tc.tnom))
    units = noise.poly_units("XR1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=48\n")
    ohms, (density, probe_ohms) = noise.run_units(env, units, temp)

    def head(w, weff):
        dt = temp - 25
        return 188.2 / (weff - 0.0672 * max(0.69 - w, 0) + 1.41) * (1 - 4.3e-4 * dt - 1.3e-5 * dt * dt)

    body = 2000 * (48 - 0.0592) / (0.69 - 0.056) * env.polytc(temp)
    assert list(ohms.values()) == [pytest.approx(body + 2 * head(0.69, 0.634), rel=3e-3)]
    probe_body = 2000 * (90 - 0.0592) / (0.35 - 0.056 - 0.0672 * 0.34) * env.polytc(temp)
    heads = 2 * head(0.35, 0.294)
    assert probe_ohms == pytest.approx(probe_body + heads, rel=3e-3)
    assert density == pytest.approx(noise.thermal_density(heads, temp), rel=0.02)
    assert density / noise.thermal_density(probe_ohms, temp) < 0.05
