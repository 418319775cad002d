#!/usr/bin/env python3
"""Runs each block's shortest bench once at every corner of
crossings/lauvref_crossings.toml and types out the table of doc/crossings_table.rst.

usage: crossings.py [-j CORES] [--table-only]
"""

import os
import re
import shutil
import subprocess
import sys
import tomllib

CONFIG = "crossings/lauvref_crossings.toml"
OUT = "build/crossings"
TABLE = "doc/crossings_table.rst"

# the shortest bench that holds each block's rows
BENCHES = (("vref", "lauvref_core, lauvref_trim"),
           ("loop", "lauvref_ota"),
           ("startup", "lauvref_startup"),
           ("mux", "lauvref_mux"),
           ("mux_entry", "lauvref_mux"))

STATUS = re.compile(r"^(met|missed|not met|not measured|failed)\b")


class CrossingsError(ValueError):
    pass


def corners(config=CONFIG):
    with open(config, "rb") as handle:
        found = [c["name"] for c in tomllib.load(handle).get("corner", [])]
    if not found:
        raise CrossingsError("%s lists no corner" % config)
    return found


def parse_table(text):
    """Rows of a signoff spec/table.md as (about, worst, unit, where, status)."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise CrossingsError("not a signoff table: %r" % (lines[0] if lines else ""))
    rows = []
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != 8:
            raise CrossingsError("table line with %d cells: %r" % (len(cells), line))
        about, _, worst, unit, where, _, _, status = cells
        if not STATUS.match(status):
            raise CrossingsError("unknown status %r" % status)
        rows.append((about, worst, unit, where, status))
    if not rows:
        raise CrossingsError("the table has no row")
    return rows


def summary(rows):
    """'n met' or the missed rows with their worst figures, and the rows that
    a failed run left without a figure."""
    missed = [r for r in rows if not r[4].startswith(("met", "not measured"))]
    unmeasured = [r for r in rows if r[4].startswith("not measured")]
    if not missed and not unmeasured:
        return "%d met" % len(rows)
    counts = ["%d met" % (len(rows) - len(missed) - len(unmeasured))]
    parts = ["%s: %s %s at %s (%s)" % (about, worst, unit, where, status)
             for about, worst, unit, where, status in missed]
    if missed:
        counts.append("%d missed" % len(missed))
    if unmeasured:
        counts.append("%d not measured" % len(unmeasured))
        parts.append("not measured: " + ", ".join(r[0] for r in unmeasured))
    return "%s: %s" % (", ".join(counts), "; ".join(parts))


def run(corner, bench, cores):
    log = os.path.join(OUT, "%s.%s.log" % (corner, bench))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", str(cores)]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    table = os.path.join("build", "signoff", "lauvref.sim.%s" % bench, "spec", "table.md")
    kept = os.path.join(OUT, "%s.%s.md" % (corner, bench))
    if os.path.exists(kept):
        os.remove(kept)
    if os.path.isfile(table):
        shutil.copy(table, kept)
    return result.returncode


def cell(corner, bench):
    kept = os.path.join(OUT, "%s.%s.md" % (corner, bench))
    log = os.path.join(OUT, "%s.%s.log" % (corner, bench))
    if not os.path.isfile(log):
        return "not run"
    if not os.path.isfile(kept):
        return "bench failed (see %s)" % log
    with open(kept) as handle:
        return summary(parse_table(handle.read()))


def rst_table(names, heading):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 14 10 60", "",
             "   * - Crossing", "     - Bench", "     - Rows"]
    for corner in names:
        for bench, _ in BENCHES:
            lines += ["   * - %s" % corner, "     - %s" % bench,
                      "     - %s" % cell(corner, bench)]
    return "\n".join([heading, ""] + lines) + "\n"


def main(argv):
    cores, table_only = 8, False
    while argv:
        flag = argv.pop(0)
        if flag == "-j" and argv:
            cores = int(argv.pop(0))
        elif flag == "--table-only":
            table_only = True
        else:
            raise CrossingsError("unknown option %r" % flag)
    names = corners()
    os.makedirs(OUT, exist_ok=True)
    failed = 0
    if not table_only:
        for corner in names:
            for bench, _ in BENCHES:
                code = run(corner, bench, cores)
                failed += code != 0
                print("crossings: %s %s exit %d" % (corner, bench, code), flush=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    heading = (".. Typed out by crossings/crossings.py from the runs in build/crossings\n"
               ".. (commit %s).\n" % commit)
    with open(TABLE, "w") as handle:
        handle.write(rst_table(names, heading))
    print("crossings: %d bench runs failed; table in %s" % (failed, TABLE))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CrossingsError, OSError, tomllib.TOMLDecodeError) as err:
        print("crossings: %s" % err, file=sys.stderr)
        sys.exit(1)
