"""Tests of bench/stress.py; one test runs ngspice and fails, not skips, without it."""

import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "bench", "stress.py")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import stress  # noqa: E402
from helpers import raw_bytes, raw_header  # noqa: E402

# flat terminals of the case hierarchy, d g s b
INNER = ("xdut.xleaf.xn1", "sky130_fd_pr__nfet_01v8",
         ["xdut.mid", "a", "xdut.xleaf.ns", "0"])
OUTER = ("xdut.xp", "sky130_fd_pr__pfet_01v8_lvt", ["xdut.mid", "b", "a", "a"])
NODES = ["a", "b", "xdut.mid", "xdut.xleaf.ns", "xdut.xleaf.hv"]


# the case waveform: three points of the case deck's nodes (the deck's own
# sources at 0, 1 and 2 us, inner nodes chosen so each pair has a known peak)
CASE_TIMES = [0.0, 1e-6, 2e-6]
CASE_WAVES = {"a": [0.0, 1.9, 0.1], "b": [0.0, 1.0, 2.15], "xdut.mid": [0.0, 0.5, 1.2],
              "xdut.xleaf.hv": [0.0, 0.5, 5.0], "xdut.xleaf.ns": [0.0, -0.2, 0.1]}


def run_folder(tmp_path, raw=None):
    """A signoff run folder holding the case deck, its cells and a raw file
    (the case waveform unless raw is given)."""
    shutil.copy(os.path.join(CASES, "stress_run.sp"), tmp_path / "run.sp")
    shutil.copy(os.path.join(CASES, "stress_cells.spice"), tmp_path / "cells.spice")
    if raw is None:
        raw = raw_text(CASE_TIMES, CASE_WAVES)
    if isinstance(raw, bytes):
        (tmp_path / "stress.raw").write_bytes(raw)
    else:
        (tmp_path / "stress.raw").write_text(raw)
    return tmp_path


def raw_text(times, waves):
    """An ASCII raw file (filetype=ascii)."""
    lines, columns = raw_header(times, waves)
    lines.append("Values:")
    for point in range(len(times)):
        lines.append(" %d\t%.15e" % (point, times[point]))
        lines += ["\t%.15e" % column[point] for column in columns[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            found[name.strip()] = float(value)
    return found


# hierarchy and names

def test_devices_and_flat_names(tmp_path):
    folder = run_folder(tmp_path)
    lines = stress.read_lines(str(folder / "run.sp"), title=True)
    cells, top, globals_ = stress.parse_deck(lines)
    assert set(cells) == {"stress_leaf", "stress_top"}
    assert cells["stress_top"][0] == ["a", "b", "vss"]
    assert stress.find_devices(cells, top, globals_) == [INNER, OUTER]


def test_comments_and_continuations():
    assert stress.strip_comment("Xa d g s b nfet $ note") == "Xa d g s b nfet"
    assert stress.strip_comment("Xa d g s b nfet ; note") == "Xa d g s b nfet"
    assert stress.strip_comment(".include $ROOT/ip/a.spice") == ".include $ROOT/ip/a.spice"
    assert stress.strip_comment("  * Xa d g s b nfet") == ""
    assert stress.tokens("XP d g s b pfet params: l = 0.35 w={ w * 0.5 }") == \
        ["XP", "d", "g", "s", "b", "pfet", "l=0.35", "w={w*0.5}"]


# known answer

def test_case_worst_pair(tmp_path):
    volts, name, model, pair, time = stress.measure(str(run_folder(tmp_path)))
    assert (name, model, pair) == (INNER[0], INNER[1], "gs")
    assert time == pytest.approx(1e-6, abs=1e-12)
    assert volts == pytest.approx(2.1, abs=1e-9)


def test_binary_raw_reads_as_the_ascii_one(tmp_path):
    waves, times = stress.read_raw(str(run_folder(tmp_path, raw_bytes(CASE_TIMES, CASE_WAVES))
                                       / "stress.raw"))
    assert list(times) == CASE_TIMES
    assert {node: list(wave) for node, wave in waves.items()} == CASE_WAVES
    volts, name, _, pair, _ = stress.measure(str(tmp_path))
    assert (name, pair) == (INNER[0], "gs")
    assert volts == pytest.approx(2.1, abs=1e-12)


@pytest.mark.parametrize("cut", [1, 8, 40])
def test_short_binary_raw_fails(tmp_path, cut):
    folder = run_folder(tmp_path, raw_bytes(CASE_TIMES, CASE_WAVES)[:-cut])
    with pytest.raises(stress.StressError, match="bytes of values"):
        stress.read_raw(str(folder / "stress.raw"))


def test_falling_times_fail(tmp_path):
    folder = run_folder(tmp_path, raw_bytes([0.0, 2e-6, 1e-6], CASE_WAVES))
    with pytest.raises(stress.StressError, match="rising"):
        stress.read_raw(str(folder / "stress.raw"))


def test_ascii_values_out_of_step_fail(tmp_path):
    text = raw_text(CASE_TIMES, CASE_WAVES)
    assert "\n 1\t" in text
    folder = run_folder(tmp_path, text.replace("\n 1\t", "\n 7\t"))
    with pytest.raises(stress.StressError, match="out of sequence"):
        stress.read_raw(str(folder / "stress.raw"))
    longer = raw_text(CASE_TIMES + [3e-6], {n: w + [0.0] for n, w in CASE_WAVES.items()})
    folder = run_folder(tmp_path, longer.replace("No. Points: 4", "No. Points: 3"))
    with pytest.raises(stress.StressError, match="expected 3 points"):
        stress.read_raw(str(folder / "stress.raw"))


def test_terminal_nodes_of_the_case(tmp_path):
    folder = run_folder(tmp_path)
    assert stress.terminal_nodes(str(folder / "run.sp")) == sorted(
        {"xdut.mid", "a", "xdut.xleaf.ns", "b"})


def test_from_leaves_out_the_earlier_peak(tmp_path):
    volts, name, _, _, time = stress.measure(str(run_folder(tmp_path)), start=1.5e-6)
    assert name == OUTER[0]
    assert time == pytest.approx(2e-6, abs=1e-12)
    assert volts == pytest.approx(2.05, abs=1e-9)


@pytest.mark.parametrize("argv", [["--from"], ["--from", "soon"], ["--from", "-1"],
                                  ["--since", "1e-6"], ["--from", "1e-6", "2e-6"]])
def test_bad_arguments_fail(argv):
    with pytest.raises(stress.StressError):
        stress.parse_args(argv)


def test_from_past_the_end_fails(tmp_path):
    with pytest.raises(stress.StressError):
        stress.measure(str(run_folder(tmp_path)), start=1.0)


def test_script_prints_figure(tmp_path):
    result = run_script(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"stress18_v": pytest.approx(2.1, abs=1e-6)}
    assert "xdut.xleaf.xn1" in result.stderr and "g-s" in result.stderr


# order and sign

ORDER_CASES = [
    # outer device first in time and larger; inner later
    ({"a": [0, 0.0, 2.2], "b": [0, 2.3, 2.2], "xdut.mid": [0, 0.5, 0.1],
      "xdut.xleaf.ns": [0, 0, -0.05]}, OUTER[0], "gs", 1e-6, 2.3),
    # inner device later and larger, its gate below its source
    ({"a": [0, 0.0, -2.0], "b": [0, 1.5, 0.0], "xdut.mid": [0, 0, 0.0],
      "xdut.xleaf.ns": [0, 0, 0.5]}, INNER[0], "gs", 2e-6, 2.5),
    # outer device later and larger, its gate below its source
    ({"a": [0, 1.7, 0.0], "b": [0, 0.0, -2.4], "xdut.mid": [0, 0, -0.3],
      "xdut.xleaf.ns": [0, 0, 0.0]}, OUTER[0], "gs", 2e-6, 2.4),
    # inner device first and larger, drain below gate
    ({"a": [0, 2.0, 0.0], "b": [0, 1.9, 1.9], "xdut.mid": [0, -0.6, 0.0],
      "xdut.xleaf.ns": [0, 1.9, 0.0]}, INNER[0], "dg", 1e-6, 2.6),
]


@pytest.mark.parametrize("waves,device,pair,time,volts", ORDER_CASES)
def test_worst_in_any_order(tmp_path, waves, device, pair, time, volts):
    waves = dict(waves, **{"xdut.xleaf.hv": [0, 0, 0]})
    folder = run_folder(tmp_path, raw_text([0, 1e-6, 2e-6], waves))
    got = stress.measure(str(folder))
    assert (got[1], got[3]) == (device, pair)
    assert got[4] == pytest.approx(time, abs=1e-12)
    assert got[0] == pytest.approx(volts, abs=1e-9)


def test_thick_oxide_device_ignored(tmp_path):
    waves = {node: [0, 1.0] for node in NODES}
    waves["xdut.xleaf.hv"] = [0, 9.0]
    got = stress.measure(str(run_folder(tmp_path, raw_text([0, 1e-6], waves))))
    assert got[0] == pytest.approx(1.0, abs=1e-9)


# names against ngspice's own raw file

FAKE_KIT = """
.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1
Rchannel d s 10k
Rgate g s 1meg
Rbody b s 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b l=1 w=1
Rchannel d s 10k
Rgate g s 1meg
Rbody b s 1meg
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b l=1 w=1
Rchannel d s 10k
.ends
"""


def test_names_match_ngspice(tmp_path):
    # The kit devices become resistor cells in a copy of the deck, so ngspice
    # runs without the kit; the script still reads the original run.sp.
    folder = run_folder(tmp_path)
    (folder / "stress.raw").unlink()
    deck = (folder / "run.sp").read_text().splitlines()
    deck = [line for line in deck if not line.startswith(".include /opt/pdk")]
    assert deck[-1] == ".end"
    (folder / "sim.sp").write_text("\n".join(deck[:-1]) + FAKE_KIT + ".end\n")
    sim = subprocess.run(["ngspice", "-b", "sim.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert sim.returncode == 0, sim.stdout + sim.stderr

    waves, times = stress.read_raw(str(folder / "stress.raw"))
    assert set(NODES) <= set(waves)
    assert len(times) > 10
    expected = 0.0
    for _, _, nodes in (INNER, OUTER):
        columns = [waves.get(node, [0.0] * len(times)) for node in nodes]
        for first in range(4):
            for second in range(first + 1, 4):
                expected = max(expected, max(abs(x - y) for x, y in
                                             zip(columns[first], columns[second])))
    assert expected > 1.9

    result = run_script(folder)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"stress18_v": pytest.approx(expected, rel=1e-5)}


def test_saved_terminals_judge_as_save_all(tmp_path):
    # The same fake-kit run once with save all in ASCII and once in binary
    # with only what save_stress names; the judgement must not change.
    import deck
    folder = run_folder(tmp_path)
    (folder / "stress.raw").unlink()
    lines = (folder / "run.sp").read_text().splitlines()
    lines = [line for line in lines if not line.startswith(".include /opt/pdk")]
    text = "\n".join(lines[:-1]) + FAKE_KIT + ".end\n"
    results = {}
    for kind, control in (("all", "set filetype=ascii\nsave all"),
                          ("saved", "set filetype=binary\nsave_stress b")):
        sim = text.replace("set filetype=ascii\nsave all", control)
        if kind == "saved":
            sim = deck.save_stress(sim, stress.terminal_nodes(str(folder / "run.sp")))
            assert "save_stress" not in sim
        (folder / "sim.sp").write_text(sim)
        done = subprocess.run(["ngspice", "-b", "sim.sp"], cwd=folder,
                              capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        waves, times = stress.read_raw(str(folder / "stress.raw"))
        results[kind] = (set(waves), stress.measure(str(folder)))
    assert results["saved"][0] == {"a", "b", "xdut.mid", "xdut.xleaf.ns"}
    assert results["all"][0] == results["saved"][0] | {"xdut.xleaf.hv"}
    assert results["saved"][1] == results["all"][1]


# failures

def test_missing_deck(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.sp").unlink()
    assert run_script(folder).returncode != 0


def test_missing_cells(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "cells.spice").unlink()
    assert run_script(folder).returncode != 0


def test_missing_raw(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "stress.raw").unlink()
    result = run_script(folder)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_missing_node(tmp_path):
    waves = {node: [0, 1.0] for node in NODES if node != "xdut.xleaf.ns"}
    result = run_script(run_folder(tmp_path, raw_text([0, 1e-6], waves)))
    assert result.returncode != 0
    assert "xdut.xleaf.ns" in result.stderr


def test_garbled_value(tmp_path):
    text = raw_text(CASE_TIMES, CASE_WAVES)
    assert "1.900000000000000e+00" in text
    text = text.replace("1.900000000000000e+00", "1.9000000000000x0e+00")
    assert run_script(run_folder(tmp_path, text)).returncode != 0


def test_empty_waveform(tmp_path):
    waves = {node: [] for node in NODES}
    assert run_script(run_folder(tmp_path, raw_text([], waves))).returncode != 0


def test_no_18v_device(tmp_path):
    folder = run_folder(tmp_path)
    for name in ("run.sp", "cells.spice"):
        text = (folder / name).read_text()
        text = text.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5")
        text = text.replace("SKY130_FD_PR__PFET_01V8_LVT", "sky130_fd_pr__pfet_g5v0d10v5")
        (folder / name).write_text(text)
    result = run_script(folder)
    assert result.returncode != 0
    assert "no 1.8 V device" in result.stderr


def test_unparsed_instance(tmp_path):
    folder = run_folder(tmp_path)
    text = (folder / "run.sp").read_text()
    (folder / "run.sp").write_text(text.replace("\n.end\n", "\nXBROKEN\n.end\n"))
    assert run_script(folder).returncode != 0


def test_undefined_cell(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "cells.spice").write_text(
        (folder / "cells.spice").read_text().replace("stress_leaf", "stress_other", 1))
    result = run_script(folder)
    assert result.returncode != 0
    assert "stress_leaf is not defined" in result.stderr


def test_no_signoff_dir():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode != 0
