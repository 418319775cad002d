"""Tests of bench/deck.py and of the shared op ladder; the ladder tests run
ngspice on a case circuit and fail, not skip, without it."""

import os
import shutil
import subprocess
import sys
import types

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import deck  # noqa: E402
import lauvref_measure as lm  # noqa: E402
from helpers import raw_bytes  # noqa: E402


@pytest.fixture
def env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=2.2\n.param vdd18=1.62\n.param ramp_us=1000\n")
    return types.SimpleNamespace(header=str(header), root="/project", temp=-40.0,
                                 top="/project/ip/lauvref.spice", regulation=lm.REGULATION_V)


DECK = """lauvref case: a deck as the benches write it
.include /project/ip/lauvref.spice
.include $ROOT/bench/fixture.spice
.param ramp_us=10
.param offset_mv=0
VBAT vbat 0 {vdd}
.control
op_setup
alter vtsel1 dc = 1.8
checked_op inp vbe
echo "vref_mv = 600"
.endc
.end
"""


def test_param_names():
    text = ".param a=1 b={a*2}\n.PARAM c = 'b+1'\n* .param d=1\nR1 a b 1k\n"
    assert deck.param_names(text) == {"a", "b", "c"}


def test_assemble_takes_the_header_and_the_cells(env):
    text = deck.assemble(DECK, env, "/run/cells.spice", "case.sp")
    lines = text.splitlines()
    assert lines[0] == "lauvref case: a deck as the benches write it"
    assert lines[1:4] == [".include %s" % env.header, ".include /run/cells.spice",
                          ".include /project/ip/lauvref.spice"]
    assert text.count("ip/lauvref.spice") == 1
    assert ".include /project/bench/fixture.spice" in lines
    # the header's ramp_us wins; the deck's own offset_mv stays
    assert ".param ramp_us=10" not in lines
    assert ".param offset_mv=0" in lines


def test_assemble_expands_the_checked_op(env):
    text = deck.assemble(DECK, env, "/run/cells.spice", "case.sp")
    assert "checked_op" not in text and "op_setup" not in text
    # the setup is replayed ahead of the first op and of every retry
    assert text.count("alter vtsel1 dc = 1.8") == 1 + len(lm.RETRY_OPTIONS)
    assert "let opv_be = v(vbe)" in text and "let opv_b = v(inp)" in text
    assert "quit 1" in text
    assert " uic" not in text
    settled = deck.assemble(DECK.replace("checked_op inp vbe", "checked_op inp vbe settled"), env,
                            "/run/cells.spice", "case.sp")
    # the transient starts from the deck's own state at time zero, not the nodesets
    assert ("\ntran %s %s\n" % lm.SETTLE_TRAN[:2]) in settled and " uic" not in settled
    assert "let opv_try = %d" % lm.FALLBACK_TRY in settled
    assert "let opv_transient = 1" in settled and "let opv_transient = 1" not in text


@pytest.mark.parametrize("body, why", [
    (".param vdd=3 offset_mv=1", "mixes"),
    (".control\nop_setup\n.endc", "no checked_op"),
    (".control\nchecked_op vb\n.endc", "vb and vbe"),
    (".control\nchecked_op vb vbe soon\n.endc", "settled"),
    (".control\nop_setup\nop_setup\nchecked_op a b\n.endc", "twice"),
    (".control\necho x", "no .endc"),
])
def test_assemble_refuses(env, body, why):
    with pytest.raises(deck.DeckError, match=why):
        deck.assemble("title\n" + body + "\n.end\n", env, "/c.spice", "case.sp")


@pytest.mark.parametrize("first", ["", ".include x.spice", "   "])
def test_assemble_needs_a_title(env, first):
    with pytest.raises(deck.DeckError, match="title"):
        deck.assemble(first + "\nR1 a 0 1k\n", env, "/c.spice", "case.sp")


def test_figures_in_order():
    out = "noise\nsettle_us = 42.5\nrises = 1\n  not = 3\nfoo = 2 V\n"
    assert deck.figures(out) == [("settle_us", 42.5), ("rises", 1.0)]


@pytest.mark.parametrize("out", ["nothing here\n", "vref_mv = abc\n"])
def test_figures_garbled_fails(out):
    with pytest.raises(deck.DeckError):
        deck.figures(out)


def test_parse_args():
    name, options = deck.parse_args(["bench/startup.sp", "--stress", "0", "--powerup"])
    assert name == "bench/startup.sp" and options["powerup"] and options["stress"] is not None
    for bad in ([], ["--powerup"], ["x.sp", "--stress"], ["x.sp", "--what"]):
        with pytest.raises(Exception):
            deck.parse_args(bad)


def test_assemble_writes_out_the_running_nodesets(env):
    text = DECK.replace("VBAT vbat 0 {vdd}", "VBAT vbat 0 {vdd}\n.running_nodesets xdut.")
    out = deck.assemble(text, env, "/run/cells.spice", "case.sp")
    nodesets = [line for line in out.splitlines() if line.startswith(".nodeset")]
    assert len(nodesets) == 4
    # at the corner's -40 C: vbe and the gate drive above their 27 C values
    assert nodesets[0].startswith(".nodeset v(xdut.vg)={vdd-1.34} v(xdut.vbe)=0.767")
    assert "v(xdut.xstartup.k)={vdd-0.5}" in nodesets[2] and ".running_nodesets" not in out
    env.temp = 27.0
    plain = deck.assemble(DECK.replace("VBAT vbat 0 {vdd}", ".running_nodesets"), env,
                          "/run/cells.spice", "case.sp")
    assert ".nodeset v(vg)={vdd-1.25} v(vbe)=0.64" in plain
    assert ".nodeset v(x)=0.84 v(d)=0.84 v(xota.tail)=1.55" in plain
    hot = lm.running_nodesets("", "vdd", 105.0)
    assert hot[0] == ".nodeset v(vg)={vdd-1.14} v(vbe)=0.492 v(vb)=0.492 v(vptat)=0.426 v(vref)=0.6"
    assert hot[1] == ".nodeset v(x)=0.739 v(d)=0.739 v(xota.tail)=1.4"
    with pytest.raises(deck.DeckError):
        deck.assemble(DECK.replace("VBAT vbat 0 {vdd}", ".running_nodesets a. b."), env,
                      "/run/cells.spice", "case.sp")


def test_parse_args_cosim():
    name, options = deck.parse_args(["bench/serial.sp", "--cosim"])
    assert name == "bench/serial.sp" and options["cosim"] and not options["powerup"]


def test_compile_cosim_builds_the_image(tmp_path):
    env = types.SimpleNamespace(dir=str(tmp_path), root=ROOT)
    image = deck.compile_cosim(env)
    assert image == os.path.join(str(tmp_path), "ctrl_cosim.vvp") and os.path.getsize(image) > 0


def test_compile_cosim_without_sources_fails(tmp_path):
    env = types.SimpleNamespace(dir=str(tmp_path), root=str(tmp_path / "nowhere"))
    with pytest.raises(deck.DeckError):
        deck.compile_cosim(env)


def run_ladder(tmp_path, transient):
    text = open(os.path.join(CASES, "false_op.sp")).read()
    ladder = lm.op_ladder([], "vb", "vbe", "case point", transient=transient)
    path = tmp_path / "false_op.sp"
    path.write_text(text.replace("LADDER", "\n".join(ladder)))
    return subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)


def test_ladder_reaches_the_true_point_by_transient(tmp_path):
    result = run_ladder(tmp_path, transient=True)
    assert result.returncode == 0, result.stdout[-2000:]
    found = dict(deck.figures(result.stdout))
    assert found["vref_found"] == pytest.approx(0.6, abs=2e-3)
    assert abs(found["error_found"]) < 1e-3
    assert found["transient_found"] == 1
    assert "case point: reached on try %d" % lm.FALLBACK_TRY in result.stdout


def test_ladder_without_transient_fails_at_the_false_point(tmp_path):
    result = run_ladder(tmp_path, transient=False)
    assert result.returncode != 0
    assert "case point failed: vref -0.6" in result.stdout


def test_no_retry_raises_gmin():
    for options in (lm.OP_OPTIONS,) + lm.RETRY_OPTIONS:
        for word in options.split():
            if word.startswith("gmin="):
                assert float(word.split("=")[1]) <= 1e-12, options


def test_ladder_fails_when_no_op_converges(tmp_path):
    text = open(os.path.join(CASES, "no_op.sp")).read()
    ladder = lm.op_ladder([], "vb", "vbe", "case point")
    path = tmp_path / "no_op.sp"
    path.write_text(text.replace("LADDER", "\n".join(ladder)))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode != 0
    assert "case point failed: vref -1 V" in result.stdout
    assert "vref_found" not in result.stdout


def test_save_stress_writes_out_the_nodes():
    nodes = ["n%02d" % k for k in range(12)]
    text = ".control\nsave_stress VREF n03\ntran 1u 1m\n.endc\n"
    lines = deck.save_stress(text, nodes).splitlines()
    assert lines[0] == ".control" and lines[-2:] == ["tran 1u 1m", ".endc"]
    saves = lines[1:-2]
    assert [len(line.split()) - 1 for line in saves] == [10, 3]
    saved = " ".join(saves).replace("save ", "").split()
    assert saved[:2] == ["v(vref)", "v(n03)"]
    assert sorted(saved) == sorted(["v(vref)"] + ["v(%s)" % n for n in nodes])


def test_save_stress_takes_node_names():
    with pytest.raises(deck.DeckError, match="node names"):
        deck.save_stress("save_stress v(vref)\n", ["a"])


def test_written_raws_in_order():
    text = ("title\nwrite notme.raw\n.control\ntran 1u 1m\nwrite stress.raw\n"
            "tran 1u 2m\nWRITE stress_entry.raw v(a)\nwrite stress.raw\n.endc\n.end\n")
    assert deck.written_raws(text) == ["stress.raw", "stress_entry.raw"]
    assert deck.written_raws("title\n.control\nop\n.endc\n") == []


def test_stress_is_the_worst_over_the_raw_files(tmp_path):
    shutil.copy(os.path.join(CASES, "stress_run.sp"), tmp_path / "run.sp")
    shutil.copy(os.path.join(CASES, "stress_cells.spice"), tmp_path / "cells.spice")
    times = [0.0, 1e-6]
    waves = {"a": [0.0, 1.9], "b": [0.0, 1.0], "xdut.mid": [0.0, 0.5],
             "xdut.xleaf.ns": [0.0, -0.2]}
    (tmp_path / "stress.raw").write_bytes(raw_bytes(times, waves))
    (tmp_path / "stress_entry.raw").write_bytes(raw_bytes(times, dict(waves, b=[0.0, 2.8])))
    both = ["stress.raw", "stress_entry.raw"]
    # the inner device's g-s of 2.1 V in the first file, the outer one's g-d of 2.3 V in the second
    assert deck.worst_stress(str(tmp_path), 0.0, both[:1]) == pytest.approx(2.1, abs=1e-12)
    assert deck.worst_stress(str(tmp_path), 0.0, both) == pytest.approx(2.3, abs=1e-12)
    assert deck.worst_stress(str(tmp_path), 0.0, both[::-1]) == pytest.approx(2.3, abs=1e-12)
    with pytest.raises(deck.stress.StressError):
        deck.worst_stress(str(tmp_path), 0.0, both + ["missing.raw"])
