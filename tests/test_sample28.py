"""Mismatch sample 28 at -40 C and 3.6 V, the point whose op once stayed at a
false point (VREF -0.77 V) after every retry, so that the sample had no TC
figure.  With the present netlists and the shared op ladder the same point
converges without the fallback, so the false point itself is not reproduced
here; the test holds the point to a true running state.  It runs ngspice on
the whole macro and fails, not skips, without ngspice or the kit."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import lauvref_measure as lm  # noqa: E402
import tc  # noqa: E402

SEED = 28
TEMP = -40.0
VBAT = 3.6
CODE = 37        # the code that sample 28's trim search picked
CELLS = ("core", "ota", "startup", "trim", "mux")


def header_text(kit):
    lib = os.path.join(kit, "sky130A", "libs.tech", "combined")
    parts = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "corners/tt.spice",
             "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]
    lines = ["* tt sample %d" % SEED, ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [".include %s" % os.path.join(lib, part) for part in parts]
    lines += [".option seed=%d" % SEED, ".temp %g" % TEMP, ".param vdd=%g" % VBAT,
              ".param vdd18=1.8"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def env(tmp_path, monkeypatch):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = tmp_path / "header.spice"
    header.write_text(header_text(kit))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(".include %s\n" % os.path.join(ROOT, "ip", "lauvref_%s.spice" % c)
                               for c in CELLS))
    monkeypatch.chdir(ROOT)
    return lm.BenchEnv({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_TEMP": str(TEMP),
                        "SIGNOFF_VDD": str(VBAT), "SIGNOFF_VDD18": "1.8",
                        "SIGNOFF_RES": "typ", "SIGNOFF_SEED": str(SEED)})


def test_sample_28_cold_high_reaches_the_running_point(env):
    assert env.mismatch
    setup = (["alterparam vbat_bench=%r" % VBAT, "reset"] + lm.temp_lines(TEMP)
             + lm.set_code_lines(CODE, env.vdd18))
    body = lm.op_lines("id", 0, setup, env.regulation)
    point = lm.run_points(env, TEMP, tc.VBAT_HIGH, body, "sample28", "id", [0])["0"]
    lm.check_point(point, env, TEMP, VBAT, env.polytc(TEMP), CODE, "sample 28")
    assert 0.55 < point["vref"] < 0.65
    assert abs(point["vb"] - point["vbe"]) < 5e-3
