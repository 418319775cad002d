"""make sim's runner: row lines, pending reasons, the summary and a whole run
against a stand-in signoff that prints canned outputs."""

import os
import stat
import subprocess
import sys

import pytest

from helpers import BENCH
import sim_all  # noqa: E402

MET = ("row trim_up, met on the schematic: 66.833 mV (at least 60) at tt temp=27 vdd=3.3\n")
MISSED = ("row startup_settle, missed on the schematic: 401.7 us (at most 150) at tt "
          "temp=27 vdd=3.3 ramp_us=1000; 4 values from 26.65 to 401.7, 1 outside\n")
STRETCH = ("row untrimmed_sigma, missed on the schematic (stretch): 14.1 mV (at most 13.33) "
           "at tt temp=27 vdd=3.3, sigma of 30 samples\n")
UNMEASURED = "row loop_phase_margin, not measured: the bench printed no phase_margin_deg\n"
PENDING = ("lauvref:spec:startup_settle   out of reach after three recorded attempts\n"
           "stretch_untrimmed_sigma  stretch row unmet: 14.1 mV\n")
CONFIG = '''name = "lauvref"
[[bench]]
name = "startup"
command = "x"
[[bench]]
name = "loop"
command = "x"
[[bench]]
name = "vref"
command = "x"
'''


def test_parse_rows_reads_each_status():
    rows = sim_all.parse_rows("vref tt temp=27: untrimmed_mv=598.6\n" + MET + MISSED + STRETCH
                              + UNMEASURED + "Not a sign-off.\n")
    assert rows == {"trim_up": "met", "startup_settle": "missed", "untrimmed_sigma": "missed",
                    "loop_phase_margin": "not measured"}


@pytest.mark.parametrize("line", ["row trim_up met: 66.8 mV\n", "row , met: 1\n",
                                  "row trim_up, passed: 66.8 mV\n"])
def test_parse_rows_garbled_fails(line):
    with pytest.raises(sim_all.SimError):
        sim_all.parse_rows(line)


def test_parse_rows_twice_fails():
    with pytest.raises(sim_all.SimError):
        sim_all.parse_rows(MET + MET)


def test_pending_reasons_and_lookup():
    pending = sim_all.parse_pending(PENDING)
    assert sim_all.reason_for("startup_settle", "lauvref", pending).startswith("out of reach")
    assert sim_all.reason_for("untrimmed_sigma", "lauvref", pending).startswith("stretch")
    assert sim_all.reason_for("startup_settle", "other", pending) is None
    assert sim_all.reason_for("settle", "lauvref", pending) is None


@pytest.mark.parametrize("text", ["lauvref:spec:startup_settle\n", "a reason one\na reason two\n"])
def test_pending_garbled_fails(text):
    with pytest.raises(sim_all.SimError):
        sim_all.parse_pending(text)


def test_judge_both_ways():
    assert sim_all.judge(0, {"trim_up": "met"}) == (False, [])
    assert sim_all.judge(1, {"trim_up": "met", "startup_settle": "missed"}) == (False, ["startup_settle"])
    assert sim_all.judge(1, {}) == (True, [])
    assert sim_all.judge(1, {"trim_up": "met"}) == (True, [])
    assert sim_all.judge(1, {"loop_phase_margin": "not measured"}) == (True, [])


def test_summary_names_broken_benches_and_missed_rows():
    pending = sim_all.parse_pending(PENDING)
    line, failed = sim_all.summary({"startup": (False, ["startup_settle"]), "loop": (True, []),
                                    "vref": (False, [])}, "lauvref", pending)
    assert line.startswith("sim summary: 3 benches; could not run: loop; rows missed: "
                           "startup.startup_settle (pending: out of reach")
    assert failed
    line, failed = sim_all.summary({"startup": (False, ["startup_settle"])}, "lauvref", pending)
    assert not failed and "could not run: none" in line
    line, failed = sim_all.summary({"vref": (False, ["trim_up"])}, "lauvref", pending)
    assert failed and "vref.trim_up (not in pending)" in line


def test_bench_names_in_order_and_garbled():
    assert sim_all.bench_names(CONFIG) == ("lauvref", ["startup", "loop", "vref"])
    for text in ("name = \n", 'name = "x"\n', '[[bench]]\ncommand = "x"\n'):
        with pytest.raises(sim_all.SimError):
            sim_all.bench_names(text)


def stand_in_signoff(folder):
    """A signoff that prints one canned output a bench: the loop bench fails
    to run, startup misses a pending row, vref passes."""
    outputs = {"startup": (MISSED, 1, True), "loop": (UNMEASURED, 1, False), "vref": (MET, 0, True)}
    for bench, (text, code, table) in outputs.items():
        (folder / ("%s.out" % bench)).write_text(text)
    script = folder / "signoff"
    script.write_text("""#!/bin/sh
bench="$3"
folder="build/signoff/lauvref.sim.$bench/spec"
mkdir -p "$folder"
cat "$bench.out"
case "$bench" in
  startup) echo "| startup table |" > "$folder/table.md"; exit 1 ;;
  loop) exit 1 ;;
  vref) echo "| vref table |" > "$folder/table.md"; exit 0 ;;
esac
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


def test_a_whole_run_goes_on_past_a_broken_bench(tmp_path):
    stand_in_signoff(tmp_path)
    (tmp_path / "lauvref.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text(PENDING)
    env = dict(os.environ, PATH="%s:%s" % (tmp_path, os.environ["PATH"]))
    done = subprocess.run([sys.executable, os.path.join(BENCH, "sim_all.py"), "lauvref.toml",
                           "pending"], cwd=tmp_path, env=env, capture_output=True, text=True,
                          timeout=60)
    out = done.stdout
    assert done.returncode == 1
    assert out.count("== signoff sim") == 3
    assert "| startup table |" in out and "| vref table |" in out
    assert "(no table: the bench did not run)" in out
    last = out.strip().splitlines()[-1]
    assert last.startswith("sim summary: 3 benches; could not run: loop; rows missed: "
                           "startup.startup_settle (pending: out of reach")


def test_a_missing_pending_list_fails(tmp_path):
    (tmp_path / "lauvref.toml").write_text(CONFIG)
    done = subprocess.run([sys.executable, os.path.join(BENCH, "sim_all.py"), "lauvref.toml",
                           "nothing"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "nothing" in done.stderr
