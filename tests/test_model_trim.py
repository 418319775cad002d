"""Tests of the trim record's parser, its check against trim_search and its
gathering (bench/trim_record.py), and runs of the trim testbench in Icarus
on the tt parameters."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
TT_PARAMS = os.path.join(HERE, "cases", "model_params_tt.txt")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import lauvref_measure as lm  # noqa: E402
import trim_record  # noqa: E402

# a ladder of 2 mV steps on the pin: the tester's target lies between codes
# 33 (0.8 mV below it) and 34 (1.2 mV above it); VREF in use is 0.9 mV higher
TARGET = lm.TESTER_TARGET_MV
LADDER = {c: TARGET - 0.8 + 2.0 * (c - 33) for c in range(64)}
GOOD_VISITS = [0, 63, 31, 47, 39, 35, 33, 34]


def record(visits, chosen, ladder=LADDER, in_use=None, drop=0.9):
    in_use = chosen if in_use is None else in_use
    lines = ["visit code %d pin_mv %.6f" % (c, ladder[c]) for c in visits]
    lines.append("chosen code %d pin_mv %.6f" % (chosen, ladder[chosen]))
    lines.append("in_use code %d vref_mv %.6f" % (in_use, ladder[in_use] + drop))
    return "\n".join(lines) + "\n"


def test_parse_and_check_a_good_record():
    visits, chosen, in_use = trim_record.parse_record(record(GOOD_VISITS, 33)
                                                      + "$finish called\n")
    assert [c for c, _ in visits] == GOOD_VISITS
    assert chosen == (33, pytest.approx(TARGET - 0.8, abs=1e-6))
    assert in_use == (33, pytest.approx(TARGET + 0.1, abs=1e-6))
    trim_record.check_record(visits, chosen, in_use)


@pytest.mark.parametrize("text", [
    record(GOOD_VISITS, 33).replace("chosen code 33", "# chosen code 33"),      # no choice
    record(GOOD_VISITS, 33).replace("in_use code 33", "# in_use code 33"),      # not applied
    record(GOOD_VISITS, 33) + "chosen code 34 pin_mv 601.0\n",                  # two choices
    record(GOOD_VISITS, 33) + "in_use code 33 vref_mv 600.0\n",                 # applied twice
    record(GOOD_VISITS + [0], 33),                                               # a code twice
    record(GOOD_VISITS, 33).replace("visit code 47 pin_mv", "visit code 47 pin"),
    record(GOOD_VISITS, 33).replace("in_use code 33 vref_mv", "in_use code 33 pin_mv"),
    record(GOOD_VISITS, 33).replace("visit code 63 pin_mv", "visit code 64 pin_mv"),
    record(GOOD_VISITS, 33).replace("visit code 31 pin_mv ", "visit code 31 pin_mv nan #"),
    record(GOOD_VISITS, 33) + "FATAL: trim_record_tb: the pin does not rise\n",
    "",
])
def test_parse_fails(text):
    with pytest.raises(lm.MeasureError):
        trim_record.parse_record(text)


@pytest.mark.parametrize("visits,chosen,in_use,drop", [
    (GOOD_VISITS, 34, 34, 0.9),                         # the farther of the bracket
    ([0, 63, 31, 47, 39, 35, 34, 33], 33, 33, 0.9),     # bracket read in another order
    ([0, 63, 31, 47, 39, 35, 33], 33, 33, 0.9),         # stopped one read short
    ([63, 0, 31, 47, 39, 35, 33, 34], 33, 33, 0.9),     # ends in the other order
    (GOOD_VISITS, 33, 34, 0.9),                         # another code applied
    (GOOD_VISITS, 33, 33, -0.9),                        # VREF in use below the reading
    (GOOD_VISITS, 33, 33, 0.0),                         # no drop at all
    (GOOD_VISITS, 33, 33, 600.0),                       # in use printed as if in V
])
def test_check_fails(visits, chosen, in_use, drop):
    parsed = trim_record.parse_record(record(visits, chosen, in_use=in_use, drop=drop))
    with pytest.raises(lm.MeasureError):
        trim_record.check_record(*parsed)


def test_check_takes_the_lower_code_on_a_tie():
    ladder = dict(LADDER)
    ladder[33], ladder[34] = TARGET - 1.0, TARGET + 1.0
    visits = [(c, ladder[c]) for c in GOOD_VISITS]
    trim_record.check_record(visits, (33, ladder[33]), (33, ladder[33] + 0.9))
    with pytest.raises(lm.MeasureError):
        trim_record.check_record(visits, (34, ladder[34]), (34, ladder[34] + 0.9))


def test_check_aims_at_the_tester_target_not_600_mv():
    # 33 lies nearer the tester's target, 34 nearer 600 mV
    ladder = dict(LADDER)
    ladder[33], ladder[34] = TARGET - 0.1, 600.0 + 0.3
    assert TARGET + 0.4 < 600.0
    visits = [(c, ladder[c]) for c in GOOD_VISITS]
    trim_record.check_record(visits, (33, ladder[33]), (33, ladder[33] + 0.9))
    with pytest.raises(lm.MeasureError):
        trim_record.check_record(visits, (34, ladder[34]), (34, ladder[34] + 0.9))
    trim_record.check_record(visits, (34, ladder[34]), (34, ladder[34] + 0.9), target_mv=600.0)


# ------------------------------------------------------------------ gathering

def write_runs(tmp_path, corners=trim_record.CORNERS, text=None):
    runs = tmp_path / "runs"
    for corner in corners:
        folder = runs / (trim_record.RUN_FOLDER % corner)
        folder.mkdir(parents=True)
        (folder / trim_record.RECORD).write_text(
            text if text is not None else "# corner %s\n" % corner + record(GOOD_VISITS, 33))
    return str(runs)


def test_gather_writes_every_corner(tmp_path):
    output = tmp_path / "out" / "trim_record.txt"
    text = trim_record.gather(str(output), write_runs(tmp_path))
    assert output.read_text() == text
    assert [l for l in text.splitlines() if l.startswith("corner")] == \
        ["corner tt", "corner slow_cold", "corner fast_hot"]
    assert text.count("  chosen code 33 ") == 3 and text.count("  # corner fast_hot") == 1


@pytest.mark.parametrize("corners,text", [
    (("tt", "fast_hot"), None),                                       # a corner missing
    (trim_record.CORNERS, record(GOOD_VISITS, 34)),                   # a wrong choice
    (trim_record.CORNERS, "# the record's header alone\n"),
])
def test_gather_fails(tmp_path, corners, text):
    output = tmp_path / "trim_record.txt"
    with pytest.raises(lm.MeasureError):
        trim_record.gather(str(output), write_runs(tmp_path, corners, text))
    assert not output.exists()


# ------------------------------------------------------------------ the testbench in Icarus

@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    vvp = str(tmp_path_factory.mktemp("trim") / "trim.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp]
                   + [os.path.join(ROOT, s) for s in trim_record.SOURCES], check=True)
    return vvp


def test_testbench_on_the_tt_parameters(testbench):
    out = trim_record.run(testbench, TT_PARAMS, TARGET, 27.0, 3.3)
    visits, chosen, in_use = trim_record.parse_record(out)
    trim_record.check_record(visits, chosen, in_use)
    assert [c for c, _ in visits][:3] == [0, 63, 31]
    assert abs(chosen[1] - TARGET) < 2.0
    assert 0.5 < in_use[1] - chosen[1] < 1.5
    assert abs(in_use[1] - 600.0) < 2.0


def test_testbench_follows_its_target(testbench):
    # 10 mV higher on the pin: about four codes up
    low = trim_record.parse_record(trim_record.run(testbench, TT_PARAMS, TARGET, 27.0, 3.3))
    high = trim_record.parse_record(trim_record.run(testbench, TT_PARAMS, TARGET + 10.0,
                                                    27.0, 3.3))
    trim_record.check_record(*high, target_mv=TARGET + 10.0)
    assert 3 <= high[1][0] - low[1][0] <= 6
    assert high[2][1] - low[2][1] == pytest.approx(10.0, abs=2.0)


@pytest.mark.parametrize("drop", ["+target_mv", "+temp_c", "+vbat"])
def test_testbench_stops_without_a_plusarg(testbench, drop):
    args = ["+model_params=%s" % TT_PARAMS, "+target_mv=%r" % TARGET, "+temp_c=27", "+vbat=3.3"]
    done = subprocess.run(["vvp", "-n", testbench] + [a for a in args if not a.startswith(drop)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
    assert "visit code" not in done.stdout
    with pytest.raises(lm.MeasureError):
        trim_record.parse_record(done.stdout + done.stderr)
