#!/usr/bin/env python3
"""Types out the README's table of results from a finished `signoff run`.

Reads build/signoff/lauvref/spec/values.csv (every figure of the run, one
line each) and report.json (each row's status), and the row limits from the
configuration, and prints a Markdown table: for each row its limit, the
range of its figures at each corner (mismatch samples apart), the netlist
(schematic or extracted) that signoff labelled them with, and the status
that signoff gave it.  Below the table it prints the sigma of the
amplifier's input error over the vref bench's mismatch samples, read from
their command logs.  Usage, from the project root:

    python3 doc/results_table.py [build/signoff/lauvref]
"""

import csv
import glob
import json
import os
import re
import statistics
import sys
import tomllib

CORNERS = ("tt", "slow_cold", "fast_hot")


def load_config(config):
    """(the configuration's own table, every [[spec]] with the included ones first)."""
    def load(path):
        with open(path, "rb") as f:
            return tomllib.load(f)
    top = load(config)
    specs = []
    for inc in ([top["include"]] if isinstance(top.get("include"), str)
                else top.get("include", [])):
        specs += load(inc).get("spec", [])
    return top, specs + top.get("spec", [])


def rows_of(specs):
    """[(name, limit text, unit, stretch)] in the order of the configuration."""
    out = []
    for s in specs:
        parts = []
        if "min" in s:
            parts.append("at least %g" % s["min"])
        if "max" in s:
            parts.append("at most %g" % s["max"])
        limit = ", ".join(parts)
        if s.get("statistic"):
            limit += " (%s)" % s["statistic"]
        if s.get("stretch"):
            limit += ", stretch"
        out.append((s["name"], limit, s.get("unit", ""), bool(s.get("stretch"))))
    return out


def benches_of(top, specs):
    """The drawn cells, each bench's cells and each row's bench: signoff
    labels a figure by its configuration, so which cells ran extracted is
    read here."""
    drawn = {c["name"] for c in top.get("cell", []) if c.get("layout")}
    rows = {spec["name"]: spec["figure"].split(".")[0] for spec in specs}
    benches = {b["name"]: list(b.get("cell", [])) for b in top.get("bench", [])}
    return {"drawn": drawn, "benches": benches, "rows": rows}


# what the benches without transistor cells simulate
LOGIC_SOURCES = {"controller": "RTL with the model (Icarus)", "reset": "RTL (Icarus)",
                 "flow": "routed controller (OpenSTA)"}


def drawn_label(row, config):
    """'extracted core' and the like for a row whose bench holds a drawn
    cell, else 'schematic'; the model's rows say so, and the logic's name
    what they simulate."""
    bench = config["rows"].get(row)
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    cells = config["benches"].get(bench, [])
    drawn = [c for c in cells if c in config["drawn"]]
    label = "schematic"
    if drawn:
        short = [c.replace("lauvref_", "") for c in drawn]
        label = "extracted %s, others schematic" % ", ".join(short)
    if bench == "model":
        label = "model, parameters from %s" % label
    elif bench == "trim":
        label = "model through the controller (Icarus), parameters from %s" % label
    return label


def span(values):
    if not values:
        return ""
    lo, hi = min(values), max(values)
    return "%.4g" % lo if lo == hi else "%.4g to %.4g" % (lo, hi)


def input_errors(run):
    """input_error_mv (vb - vbe at the reset code) of every mismatch sample
    of the vref bench, read from the samples' command logs."""
    found = []
    for log in sorted(glob.glob(os.path.join(run, "spec", "vref", "*sample_*", "command.log"))):
        with open(log) as f:
            values = re.findall(r"(?m)^input_error_mv = (\S+)\s*$", f.read())
        if len(values) != 1:
            raise SystemExit("%s: %d input_error_mv lines" % (log, len(values)))
        found.append(float(values[0]))
    if len(found) < 2:
        raise SystemExit("%s: no mismatch samples of the vref bench" % run)
    return found


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lauvref"
    figures, netlists = {}, {}
    with open(os.path.join(run, "spec", "values.csv")) as f:
        for line in csv.DictReader(f):
            netlists.setdefault(line["row"], set()).add(line["netlist"])
            where = line["where"].split()
            corner = where[0]
            key = "samples" if "sample" in where else corner
            figures.setdefault(line["row"], {}).setdefault(key, []).append(float(line["value"]))
    with open(os.path.join(run, "report.json")) as f:
        status = {i["name"]: i["status"] for i in json.load(f)["checks"]["spec"]["items"]}
    top, specs = load_config("signoff/lauvref.toml")
    config_benches = benches_of(top, specs)
    print("| row | limit | unit | tt | slow_cold | fast_hot | mismatch, tt | netlist | status |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, limit, unit, stretch in rows_of(specs):
        got = figures.get(name, {})
        cells = [span(got.get(c, [])) for c in CORNERS + ("samples",)]
        if got.get("samples"):
            cells[3] += " (%d)" % len(got["samples"])
        netlist = drawn_label(name, config_benches) if netlists.get(name) else "none"
        print("| %s | %s | %s | %s | %s | %s |" % (name, limit, unit, " | ".join(cells), netlist,
                                                status.get(name, "printed only" if stretch
                                                           else "not run")))
    errors = input_errors(run)
    print()
    print("Amplifier input error (vb - vbe at the reset code, input_error_mv of the vref bench) "
          "over %d mismatch samples at tt: sigma %.3f mV, mean %.3f mV."
          % (len(errors), statistics.pstdev(errors), statistics.mean(errors)))


if __name__ == "__main__":
    main()
