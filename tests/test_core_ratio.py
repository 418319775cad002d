"""Tests of the figure step of bench/core_ratio.py."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import core_ratio  # noqa: E402
import lauvref_measure as lm  # noqa: E402

GOOD = ("Circuit: * core_ratio bench\n"
        "pt ratio 0 ivbe 9.95570E-08 ivref 2.12150E-07 vg 3.3 tprobe 27\n")


def test_known_ratio():
    value, i_r1a, i_r2 = core_ratio.ratio(GOOD, 3.3, 27)
    assert value == pytest.approx(9.9557e-8 / 2.1215e-7, rel=1e-12)
    assert (i_r1a, i_r2) == (9.9557e-8, 2.1215e-7)


@pytest.mark.parametrize("text,vbat,temp", [
    ("", 3.3, 27),                                                          # no point
    ("pt ratio 0 ivbe 9.9e-08 ivref 2.1e-07 vg 3.3\n", 3.3, 27),            # a field missing
    ("pt ratio 0 ivbe 9.9e-08 ivref nan vg 3.3 tprobe 27\n", 3.3, 27),      # not a number
    ("pt ratio 0 ivbe 9.9e-08 ivref 2.1e-07 vg 3.3 tprobe\n", 3.3, 27),     # cut short
    (GOOD + GOOD.splitlines()[1] + "\n", 3.3, 27),                          # printed twice
    (GOOD, 2.2, 27),                                                        # vg not at VBAT
    (GOOD, 3.3, -40),                                                       # another temperature
    ("pt ratio 0 ivbe -9.9e-08 ivref 2.1e-07 vg 3.3 tprobe 27\n", 3.3, 27),  # current reversed
    ("pt ratio 0 ivbe 9.9e-08 ivref 2.1e-05 vg 3.3 tprobe 27\n", 3.3, 27),  # mirror on
])
def test_garbled_fails(text, vbat, temp):
    with pytest.raises(lm.MeasureError):
        core_ratio.ratio(text, vbat, temp)


def test_shift_pct_sign_and_size():
    assert core_ratio.shift_pct(0.4711, 0.4697) == pytest.approx(0.29806, rel=1e-4)
    assert core_ratio.shift_pct(0.4697, 0.4711) == pytest.approx(-0.29718, rel=1e-4)
    assert core_ratio.shift_pct(0.94, 0.47) == pytest.approx(100.0)


@pytest.mark.parametrize("reference", [0.0, -0.47])
def test_shift_pct_needs_a_positive_reference(reference):
    with pytest.raises(lm.MeasureError):
        core_ratio.shift_pct(0.47, reference)
