#!/usr/bin/env python3
"""Every bench of a configuration through `signoff sim` at one corner, each
bench's table, then one summary line.

usage: sim_all.py CONFIG PENDING [--corner NAME]

A bench that fails to run does not stop the others.  The summary names each
bench that could not run and each row that was missed, with its reason from
the pending list where it has one.  Exits 1 when a bench could not run or a
missed row has no pending reason.
"""

import os
import re
import subprocess
import sys
import tomllib

ROW_LINE = re.compile(r"^row (\w[\w.+-]*), (met|missed|not measured|measured)"
                      r"( on the schematic)?( \(stretch\))?: (.*)$")
REASON_CHARS = 110
USAGE = "usage: sim_all.py CONFIG PENDING [--corner NAME]"


class SimError(Exception):
    pass


def bench_names(config_text):
    """The [[bench]] names of a configuration, in file order."""
    try:
        config = tomllib.loads(config_text)
    except tomllib.TOMLDecodeError as err:
        raise SimError("the configuration cannot be read: %s" % err)
    names = [bench.get("name") for bench in config.get("bench", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise SimError("the configuration names no bench, or a bench without a name")
    return config.get("name", ""), names


def parse_rows(text):
    """The 'row NAME, STATUS: ...' lines of a `signoff sim` output:
    {name: status}, status one of met, missed, not measured, measured.  A
    line that starts with 'row ' in another shape, or a row twice, fails."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise SimError("unreadable row line: %r" % line)
        name, status = match.group(1), match.group(2)
        if name in rows:
            raise SimError("row %s printed twice" % name)
        rows[name] = status
    return rows


def parse_pending(text):
    """The pending list, one 'KEY REASON' a line: {key: reason}.  A key with
    no reason, or a key twice, fails."""
    reasons = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise SimError("pending line %d has no reason: %r" % (number, line))
        if words[0] in reasons:
            raise SimError("pending key %s is listed twice" % words[0])
        reasons[words[0]] = words[1].strip()
    return reasons


def reason_for(row, config, pending):
    """A row's pending reason: the key CONFIG:spec:ROW, or a project key
    (no colon) that is the row's name or ends in _ROW; None where there is
    none."""
    for key, reason in pending.items():
        if key in ("%s:spec:%s" % (config, row), "*:spec:%s" % row):
            return reason
        if ":" not in key and (key == row or key.endswith("_" + row)):
            return reason
    return None


def judge(exit_code, rows):
    """A bench's outcome: (could_not_run, [missed rows])."""
    missed = [name for name, status in rows.items() if status == "missed"]
    unmeasured = [name for name, status in rows.items() if status == "not measured"]
    return bool(unmeasured) or (exit_code != 0 and not missed), missed


def summary(outcomes, config, pending):
    """One line from {bench: (could_not_run, missed)}; and whether it is a
    failure (a bench that could not run, or a missed row with no reason)."""
    broken = [bench for bench, (failed, _) in outcomes.items() if failed]
    missed, unexplained = [], False
    for bench, (_, rows) in outcomes.items():
        for row in rows:
            reason = reason_for(row, config, pending)
            if reason is None:
                unexplained = True
                missed.append("%s.%s (not in pending)" % (bench, row))
            else:
                short = reason if len(reason) <= REASON_CHARS else reason[:REASON_CHARS] + "..."
                missed.append("%s.%s (pending: %s)" % (bench, row, short))
    line = "sim summary: %d benches; could not run: %s; rows missed: %s" % (
        len(outcomes), ", ".join(broken) or "none", "; ".join(missed) or "none")
    return line, bool(broken) or unexplained


def run_bench(config, bench, corner):
    """`signoff sim` of one bench at one corner, its output echoed as it
    comes: (exit code, output)."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    print("== signoff sim %s %s --corner %s" % (config, bench, corner), flush=True)
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
    except OSError as err:
        print("could not start signoff: %s" % err, flush=True)
        return 127, ""
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line)
    return process.wait(), "".join(lines)


def main(argv):
    args = list(argv)
    corner = "tt"
    if "--corner" in args:
        at = args.index("--corner")
        corner = args[at + 1] if at + 1 < len(args) else ""
        del args[at:at + 2]
    if len(args) != 2 or not corner:
        print(USAGE, file=sys.stderr)
        return 2
    config_path, pending_path = args
    try:
        with open(config_path) as handle:
            config, benches = bench_names(handle.read())
        with open(pending_path) as handle:
            pending = parse_pending(handle.read())
    except (OSError, SimError) as err:
        print("sim: %s" % err, file=sys.stderr)
        return 2
    config = config or os.path.splitext(os.path.basename(config_path))[0]

    outcomes, tables = {}, {}
    for bench in benches:
        code, out = run_bench(config_path, bench, corner)
        try:
            rows = parse_rows(out)
        except SimError as err:
            print("sim: %s: %s" % (bench, err), flush=True)
            outcomes[bench] = (True, [])
            continue
        outcomes[bench] = judge(code, rows)
        tables[bench] = os.path.join("build", "signoff", "%s.sim.%s" % (config, bench),
                                     "spec", "table.md")

    for bench in benches:
        print("== %s at %s" % (bench, corner))
        path = tables.get(bench)
        try:
            with open(path) as handle:
                print(handle.read(), end="")
        except (OSError, TypeError):
            print("(no table: the bench did not run)")
            outcomes[bench] = (True, outcomes[bench][1])

    line, failed = summary(outcomes, config, pending)
    print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
