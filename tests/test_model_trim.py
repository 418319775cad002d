"""Tests of the trim record's parser and its check against trim_search
(bench/trim_record.py), and one run of the trim testbench in Icarus on the
tt parameters."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import lauvref_measure as lm  # noqa: E402
import trim_record  # noqa: E402

# a ladder of 2 mV steps: 600 mV lies between codes 33 (599.2) and 34 (601.2)
LADDER = {c: 533.2 + 2.0 * c for c in range(64)}


def record(visits, chosen):
    lines = ["visit code %d vref_mv %.4f" % (c, LADDER[c]) for c in visits]
    lines.append("chosen code %d vref_mv %.4f" % (chosen, LADDER[chosen]))
    return "\n".join(lines) + "\n"


GOOD_VISITS = [0, 63, 31, 47, 39, 35, 33, 34]


def test_parse_and_check_a_good_record():
    visits, chosen = trim_record.parse_record(record(GOOD_VISITS, 33) + "$finish called\n")
    assert [c for c, _ in visits] == GOOD_VISITS
    assert chosen == (33, 599.2)
    trim_record.check_record(visits, chosen)


@pytest.mark.parametrize("text", [
    record(GOOD_VISITS, 33).replace("chosen code 33 vref_mv 599.2000\n", ""),   # no choice
    record(GOOD_VISITS, 33) + "chosen code 34 vref_mv 601.2000\n",             # two choices
    record(GOOD_VISITS + [0], 33),                                               # a code twice
    record(GOOD_VISITS, 33).replace("visit code 47 vref_mv", "visit code 47 vref"),
    record(GOOD_VISITS, 33).replace("vref_mv 627.2000", "vref_mv nan"),
    record(GOOD_VISITS, 33) + "FATAL: trim_record_tb: VREF does not rise\n",
    "",
])
def test_parse_fails(text):
    with pytest.raises(lm.MeasureError):
        trim_record.parse_record(text)


@pytest.mark.parametrize("visits,chosen", [
    (GOOD_VISITS, 34),                                  # the farther of the bracket
    ([0, 63, 31, 47, 39, 35, 34, 33], 33),              # bracket read in another order
    ([0, 63, 31, 47, 39, 35, 33], 33),                  # stopped one read short
    ([63, 0, 31, 47, 39, 35, 33, 34], 33),              # ends in the other order
])
def test_check_fails(visits, chosen):
    parsed = trim_record.parse_record(record(visits, chosen))
    with pytest.raises(lm.MeasureError):
        trim_record.check_record(*parsed)


def test_check_takes_the_lower_code_on_a_tie():
    ladder = dict(LADDER)
    ladder[34] = 601.0
    ladder[33] = 599.0
    visits = [(c, ladder[c]) for c in GOOD_VISITS]
    trim_record.check_record(visits, (33, 599.0))
    with pytest.raises(lm.MeasureError):
        trim_record.check_record(visits, (34, 601.0))


def test_testbench_on_the_tt_parameters(tmp_path):
    vvp = str(tmp_path / "trim.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp]
                   + [os.path.join(ROOT, s) for s in trim_record.SOURCES], check=True)
    out = trim_record.run(vvp, os.path.join(HERE, "cases", "model_params_tt.txt"))
    visits, chosen = trim_record.parse_record(out)
    trim_record.check_record(visits, chosen)
    assert [c for c, _ in visits][:3] == [0, 63, 31]
    assert abs(chosen[1] - 600.0) < 2.0
