"""Tests of bench/logic.py; the Icarus runs fail, not skip, without iverilog."""

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import lauvref_measure  # noqa: E402
import logic  # noqa: E402

CONTROLLER = ("failures", "checks")
RTL = os.path.join(logic.ROOT, logic.RTL)
MODEL = os.path.join(logic.ROOT, logic.MODEL)
TESTBENCH = os.path.join(logic.ROOT, logic.BENCHES["controller"]["testbench"])
FAULTS = os.path.join(HERE, "faults")
VISIT = re.compile(r"^trim visit code (\d+) atest_mv (\S+)$", re.M)
CHOSEN = re.compile(r"^trim chosen code (\d+) target_mv (\S+)$", re.M)


# parsing

def test_parse_reads_counts_among_other_lines():
    text = ("mismatch at 40 ns: read-back 0x26, expected 0x27\n"
            "failures = 3\n"
            "checks = 412\n"
            "/work/bench/ctrl_tb.sv:293: $finish called at 198921000 (1ps)\n")
    assert logic.parse_figures(text, CONTROLLER) == {"failures": 3, "checks": 412}


def test_parse_keeps_each_count_with_its_name():
    text = "checks = 68\nfailures = 136\n"
    assert logic.parse_figures(text, CONTROLLER) == {"failures": 136, "checks": 68}


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "checks = 70\n",
    "failures = 0\nchecks =\n",
    "failures = 0\nchecks = 7O\n",
    "failures = -1\nchecks = 70\n",
    "failures = 0.5\nchecks = 70\n",
    "failures = 0\nchecks: 70\n",
    "failures = 0\nchecks = 70 words\n",
    "failures = 0\nfailures = 0\nchecks = 70\n",
    "failures = 0\nfailrues = 1\nchecks = 70\n",
    "failures = 0\nchecks = 70\x00\n",
])
def test_parse_rejects_missing_or_garbled_output(text):
    with pytest.raises(logic.LogicError):
        logic.parse_figures(text, CONTROLLER)


# Icarus runs of the case testbenches

def test_simulate_returns_the_output(tmp_path):
    output = logic.simulate([os.path.join(CASES, "logic_counts_tb.sv")], "logic_counts_tb", str(tmp_path))
    assert logic.parse_figures(output, CONTROLLER) == {"failures": 3, "checks": 412}


def test_simulate_fails_on_fatal(tmp_path):
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.simulate([os.path.join(CASES, "logic_fatal_tb.sv")], "logic_fatal_tb", str(tmp_path))


def test_simulate_fails_on_a_compile_error(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken_tb;\n  initial begin\n    $display(\"x\")\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate([str(broken)], "broken_tb", str(tmp_path))


def test_simulate_fails_on_a_missing_source(tmp_path):
    with pytest.raises(logic.LogicError, match="does not exist"):
        logic.simulate([str(tmp_path / "absent.sv")], "absent_tb", str(tmp_path))


# reset test on the controller and on copies of it

def source_copy(tmp_path, source, old, new):
    """A copy of source in tmp_path with its one old text replaced by new."""
    with open(source) as handle:
        text = handle.read()
    assert text.count(old) == 1
    copy = tmp_path / os.path.basename(source)
    copy.write_text(text.replace(old, new))
    return str(copy)


def controller_copy(tmp_path, old, new):
    return source_copy(tmp_path, RTL, old, new)


def test_reset_of_the_controller_leaves_nothing_unknown(capsys):
    assert logic.main(["reset"]) == 0
    assert capsys.readouterr().out == "unknown_outputs = 0\n"


@pytest.mark.parametrize("register", ["shadow  ", "applied ", "readback"])
def test_reset_counts_a_register_left_without_reset(tmp_path, register):
    rtl = controller_copy(tmp_path, "      %s <= RESET_WORD;\n" % register, "")
    _, figures = logic.run_bench("reset", str(tmp_path), rtl=rtl)
    assert figures["unknown_outputs"] > 0


def test_reset_counts_outputs_of_a_synchronous_reset(tmp_path):
    rtl = controller_copy(tmp_path, "posedge sclk or negedge rst_n", "posedge sclk")
    _, figures = logic.run_bench("reset", str(tmp_path), rtl=rtl)
    assert figures["unknown_outputs"] > 0


def test_wrapper_exits_non_zero_when_the_controller_does_not_compile(tmp_path, capsys):
    rtl = controller_copy(tmp_path, "endmodule", "")
    assert logic.main(["reset", "--rtl", rtl]) == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_controller_bench_needs_the_model_parameters(tmp_path, capsys):
    assert logic.main(["controller", "--params", str(tmp_path / "absent.txt")]) == 1
    assert "do not exist" in capsys.readouterr().err


# controller bench with the model

def test_controller_bench_passes_the_controller(tmp_path):
    _, figures = logic.run_bench("controller", str(tmp_path))
    assert figures["failures"] == 0
    assert figures["checks"] >= 68


def test_controller_bench_counts_a_read_back_from_the_wrong_end(tmp_path):
    rtl = controller_copy(tmp_path, "assign sdo = readback[7];", "assign sdo = readback[0];")
    _, figures = logic.run_bench("controller", str(tmp_path), rtl=rtl)
    assert figures["failures"] > 0


# faulty controllers

def patched_controller(tmp_path, patch):
    with open(RTL) as source:
        text = source.read()
    copy = tmp_path / "ip" / "lauvref_ctrl.sv"
    copy.parent.mkdir()
    copy.write_text(text)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", patch], check=True)
    assert copy.read_text() != text
    return str(copy)


@pytest.mark.parametrize("patch", [
    os.path.join(CASES, "ctrl_shift_on_idle.patch"),
    os.path.join(CASES, "ctrl_commit_dropped_with_sdi.patch"),
    os.path.join(CASES, "ctrl_commit_clears_shadow.patch"),
    os.path.join(CASES, "ctrl_falling_edge.patch"),
    os.path.join(FAULTS, "commit_with_sen.patch"),
])
def test_controller_bench_counts_a_faulty_controller(tmp_path, patch):
    rtl = patched_controller(tmp_path, patch)
    _, figures = logic.run_bench("controller", str(tmp_path), rtl=rtl)
    assert figures["failures"] > 0


# tester trim procedure

def trim_record(output):
    visits = {int(code): float(mv) for code, mv in VISIT.findall(output)}
    chosen = CHOSEN.findall(output)
    assert len(chosen) == 1
    return visits, int(chosen[0][0]), float(chosen[0][1])


def test_trim_procedure_aims_at_the_tester_target(tmp_path):
    output, figures = logic.run_bench("controller", str(tmp_path))
    visits, chosen, target = trim_record(output)
    assert figures["failures"] == 0
    assert target == pytest.approx(lauvref_measure.TESTER_TARGET_MV, abs=1e-6)
    assert lauvref_measure.trim_search(visits.__getitem__, target) == (chosen, visits[chosen])


@pytest.mark.parametrize("target_mv, end", [(-1.0, 0), (10000.0, 63)])
def test_trim_procedure_ends_on_a_code_range_end(tmp_path, target_mv, end):
    output, figures = logic.run_bench("controller", str(tmp_path), target_mv=target_mv)
    visits, chosen, _ = trim_record(output)
    assert figures["failures"] == 0
    assert sorted(visits) == [0, 63]
    assert chosen == end


@pytest.mark.parametrize("fraction, upper", [(0.3, False), (0.7, True)])
def test_trim_procedure_takes_the_nearer_code(tmp_path, fraction, upper):
    visits, low, _ = trim_record(logic.run_bench("controller", str(tmp_path))[0])
    if low + 1 not in visits:
        low -= 1
    step = visits[low + 1] - visits[low]
    assert 1.0 < step < 3.5
    target_mv = visits[low] + fraction * step
    output, figures = logic.run_bench("controller", str(tmp_path), target_mv=target_mv)
    assert figures["failures"] == 0
    assert trim_record(output)[1] == low + upper


def test_trim_scan_counts_a_search_that_keeps_the_lower_code(tmp_path):
    # a deliberate test bug in a copy of the bench: the search ends on the lower code of
    # the bracket, which the scan of the twin must count at a target near the upper code
    visits, low, _ = trim_record(logic.run_bench("controller", str(tmp_path))[0])
    if low + 1 not in visits:
        low -= 1
    text = open(TESTBENCH).read()
    old = "trim_reading_mv[high] - target_mv) ? low : high;"
    assert text.count(old) == 1
    bench = tmp_path / "ctrl_tb.sv"
    bench.write_text(text.replace(old, "trim_reading_mv[high] - target_mv) ? low : low;"))
    target_mv = visits[low] + 0.7 * (visits[low + 1] - visits[low])
    _, figures = logic.run_bench("controller", str(tmp_path), target_mv=target_mv,
                                 testbench=str(bench))
    assert figures["failures"] > 0


@pytest.mark.parametrize("target", [None, "+target_mv=", "+target_mv=abc", "+target_mv=599.16mV"])
def test_controller_bench_fails_without_a_target(tmp_path, target):
    plusargs = ["+model_params=" + os.path.join(logic.ROOT, logic.PARAMS)]
    if target is not None:
        plusargs.append(target)
    with pytest.raises(logic.LogicError, match="target_mv"):
        logic.simulate([TESTBENCH, RTL, MODEL], "ctrl_tb", str(tmp_path), plusargs)


# test pin against the twin

def model_copy(tmp_path, old, new):
    return source_copy(tmp_path, MODEL, old, new)


PIN = "atest = (node - path_r * path_leak) / (1.0 + path_r / p[TESTER_R]);"


@pytest.mark.parametrize("state, shift, fails", [
    (1, "1.5e-3", False),
    (2, "1.5e-3", False),
    (1, "2.5e-3", True),
    (3, "-2.5e-3", True),
    (0, "1e-9", True),
])
def test_controller_bench_holds_atest_to_the_selected_node(tmp_path, state, shift, fails):
    # the pin moved by shift below its own value in one tsel state
    model = model_copy(tmp_path, PIN, PIN[:-1] + " - (state == %d ? %s : 0.0);" % (state, shift))
    _, figures = logic.run_bench("controller", str(tmp_path), model=model)
    assert (figures["failures"] > 0) == fails
