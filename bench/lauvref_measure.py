#!/usr/bin/env python3
"""Measurement library of the lauvref bandgap reference's command benches.

Standard library only.  Every function fails loudly (MeasureError, a
ValueError) on input it cannot trust; the benches turn that into a non-zero
exit.  Units: voltages from ngspice in V, trim searches in mV, temperatures
in degrees C, resistor lengths in um.

Why the netlist rewrite: the kit's sky130_fd_pr__res_xhigh_po puts its body
resistance in a resistor whose value depends on v(t1,t2), so ngspice makes it
a behavioural resistor and drops the tc1/tc2 of `.model resbody`; the body
then has no temperature coefficient at all.  rewrite_netlist() scales each
instance's effective length (leff = l - 0.0592 in the kit) by the parameter
polytc, and the benches set polytc = poly_scale(T) from the kit's own
tc1, tc2 and tnom at each temperature (alterparam, reset).
"""

import ast
import math
import os
import re
import subprocess
import sys

# the kit's leff = l - 0.0592 (um), in .subckt sky130_fd_pr__res_xhigh_po
L_END_UM = 0.0592
POLY_PARAM = "polytc"
XHIGH_SUBCKT = "sky130_fd_pr__res_xhigh_po"
XHIGH_RS = "sw_sky130_fd_pr__res_xhigh_po_rs"

# vb - vbe is the amplifier's input error, a false point is off by 50 mV or
# more.  At a corner the error is systematic only (at most 0.16 mV over the
# tc bench's temperatures and VBAT at the three corners), so the gate is a
# few times the mismatch sigma of 0.43 mV; a mismatch sample adds its own
# offset (up to 0.78 mV in the 30 samples) and gets a wider gate
REGULATION_V = 2e-3
REGULATION_SAMPLE_V = 5e-3
VREF_MIN_V = 0.3
VREF_MAX_V = 1.0
# itl1=500: with the default 100 Newton iterations, an op that needs more
# falls to gmin stepping, which at -40 C, 2.5 V landed on a false point
# (VREF -0.80 V) in every retry; 500 iterations reach the true one
OP_OPTIONS = "reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 gmin=1e-12"
# No retry raises gmin above ngspice's 1e-12: with gmin = 1e-11 an op at
# ss, 1.62 V and low passives passed the gate 0.35 mV away from the running
# point and made one trim step 3.52 mV.
RETRY_OPTIONS = ("reltol=1e-6 vntol=1e-9 abstol=1e-14 itl1=500",
                 "reltol=1e-5 vntol=1e-8 abstol=1e-15 itl1=500",
                 "reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 gmin=1e-13",
                 "reltol=1e-6 vntol=1e-9 abstol=1e-13 itl1=500",
                 "reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=1000 gmin=1e-14")
# last resort of a command bench: a transient from the nodesets into the
# running point, judged settled when VREF moves less than SETTLED_V over its
# last fifth
SETTLE_TRAN = ("0.5u", "1m", "0.8m")
SETTLED_V = 20e-6
# the ladder's tries: 0 the first op, then each of RETRY_OPTIONS, then the
# transient, whose point is printed for the record but gives no figure
FALLBACK_TRY = len(RETRY_OPTIONS) + 1

# SIGNOFF_RES (or a plain name) -> the kit's parameters_res_<x>.spice
RES_FILES = {"typ": "nom", "typical": "nom", "nom": "nom", "nominal": "nom",
             "high": "high", "low": "low"}


class MeasureError(ValueError):
    """A result, a file or a simulation that cannot be trusted."""


# ---------------------------------------------------------------- numbers

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
       "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


def spice_number(text):
    """A SPICE number with an optional scale suffix (100u, 1.5e-05, 2meg).

    Returns (value, has_suffix).  Letters after a known suffix are a unit
    and ignored, as SPICE does (10uA); an unknown leading letter fails."""
    m = _NUM_RE.match(text.strip())
    if not m:
        raise MeasureError("not a SPICE number: %r" % text)
    value, suffix = float(m.group(1)), m.group(2).lower()
    if not suffix:
        return value, False
    for key in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(key):
            return value * _SI[key], True
    raise MeasureError("unknown scale suffix in %r" % text)


def _finite(x, what):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError("%s is not a number: %r" % (what, x))
    if not math.isfinite(v):
        raise MeasureError("%s is not finite: %r" % (what, x))
    return v


_OPS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
        ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


def eval_expr(text, names):
    """Evaluate + - * / ( ) of numbers and the given names, nothing else."""
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise MeasureError("cannot parse the expression %r" % text)

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise MeasureError("unknown name %r in %r" % (node.id, text))
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            v = ev(node.operand)
            return -v if isinstance(node.op, ast.USub) else v
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.left), ev(node.right))
        raise MeasureError("unsupported term in %r" % text)

    return ev(tree)


# ---------------------------------------------------------------- the kit

def default_kit_root():
    """$PDK_ROOT, else /opt/pdk (the folder that holds sky130A)."""
    return os.environ.get("PDK_ROOT") or "/opt/pdk"


def _combined(kit_root):
    root = os.path.abspath(kit_root)
    for cand in (os.path.join(root, "sky130A", "libs.tech", "combined"),
                 os.path.join(root, "libs.tech", "combined")):
        if os.path.isdir(cand):
            return cand
    raise MeasureError("no sky130A/libs.tech/combined under %s" % kit_root)


def res_file_name(res):
    """SIGNOFF_RES (typ, typical, nominal, nom, high, low; unset = typical)
    to the suffix of the kit's continuous/parameters_res_<suffix>.spice."""
    key = (res or "typ").strip().lower()
    if key not in RES_FILES:
        raise MeasureError("unknown resistor corner %r (want one of %s)"
                           % (res, ", ".join(sorted(RES_FILES))))
    return RES_FILES[key]


def _logical_lines(text):
    """SPICE lines with '+' continuations joined; comment lines dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise MeasureError("continuation with nothing to continue")
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def _read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))


def read_corner_factor(kit_root):
    """The kit's corner_factor (every .lib section of combined/sky130.lib.spice
    must set the same value)."""
    text = _read(os.path.join(_combined(kit_root), "sky130.lib.spice"))
    vals = set(re.findall(r"(?im)^\s*\.param\s+corner_factor\s*=\s*(\S+)", text))
    if len(vals) != 1:
        raise MeasureError("corner_factor not found, or not one value, in the kit: %s"
                           % sorted(vals))
    return spice_number(vals.pop())[0]


class PolyTC(tuple):
    """(tc1, tc2) of the res_xhigh_po body; .tnom and .rs ride along."""

    def __new__(cls, tc1, tc2, tnom, rs):
        self = tuple.__new__(cls, (tc1, tc2))
        self.tc1, self.tc2, self.tnom, self.rs = tc1, tc2, tnom, rs
        return self


def read_sheet_rs(kit_root, res, corner_factor=None):
    """sw_sky130_fd_pr__res_xhigh_po_rs of the corner: the constant part
    ({2000.0+corner_factor*300.0}) of its .param line; the trailing
    '+ process_mc_factor*...' Monte-Carlo terms are left out."""
    name = res_file_name(res)
    path = os.path.join(_combined(kit_root), "continuous", "parameters_res_%s.spice" % name)
    text = _read(path)
    pat = re.compile(r"(?i)^\s*\.param\s+%s\s*=\s*(\{[^}]*\}|[^\s+]+)" % XHIGH_RS)
    hits = [m.group(1) for line in text.splitlines() for m in [pat.match(line)] if m]
    if len(hits) != 1:
        raise MeasureError("%s: %d lines set %s" % (path, len(hits), XHIGH_RS))
    expr = hits[0].strip("{}")
    if corner_factor is None and "corner_factor" in expr:
        corner_factor = read_corner_factor(kit_root)
    rs = eval_expr(expr, {"corner_factor": corner_factor if corner_factor is not None else 0})
    if not 100 <= rs <= 10000:
        raise MeasureError("%s = %g Ohm/sq is not plausible" % (XHIGH_RS, rs))
    return rs


def read_poly_tc(kit_root, res, corner_factor=None):
    """tc1, tc2 of res_xhigh_po's body at the corner, read from the kit.

    kit_root is $PDK_ROOT (the folder holding sky130A; sky130A itself is
    accepted too); res is SIGNOFF_RES.  Returns a PolyTC: unpacks as
    (tc1, tc2), and carries .tnom and .rs (Ohm/sq) too."""
    path = os.path.join(_combined(kit_root), "continuous", "models_resistors.spice")
    lines = _logical_lines(_read(path))
    body, inside = [], False
    for line in lines:
        low = line.lower()
        if re.match(r"\.subckt\s+%s\s" % XHIGH_SUBCKT, low):
            inside = True
            continue
        if inside and low.startswith(".ends"):
            break
        if inside:
            body.append(line)
    else:
        raise MeasureError("%s: .subckt %s ... .ends not found" % (path, XHIGH_SUBCKT))
    model = [l for l in body if re.match(r"(?i)\.model\s+resbody\s+r\b", l)]
    if len(model) != 1:
        raise MeasureError("%s: %d '.model resbody r' lines in %s"
                           % (path, len(model), XHIGH_SUBCKT))
    fields = {}
    for m in re.finditer(r"(?i)\b(tc1|tc2|tnom)\s*=\s*(\{[^}]*\}|\S+)", model[0]):
        fields[m.group(1).lower()] = m.group(2)
    if set(fields) != {"tc1", "tc2", "tnom"}:
        raise MeasureError("%s: resbody model lacks tc1, tc2 or tnom: %s" % (path, model[0]))
    rs = read_sheet_rs(kit_root, res, corner_factor)
    vals = {}
    for key, text in fields.items():
        if text.startswith("{"):
            vals[key] = eval_expr(text.strip("{}"), {XHIGH_RS: rs})
        else:
            vals[key] = spice_number(text)[0]
    if not (-1e-2 < vals["tc1"] < 1e-2 and -1e-4 < vals["tc2"] < 1e-4
            and -60 < vals["tnom"] < 130):
        raise MeasureError("implausible resbody tc: %s" % vals)
    return PolyTC(vals["tc1"], vals["tc2"], vals["tnom"], rs)


def poly_scale(temp, tc1, tc2, tnom):
    """Resistance at temp over resistance at tnom: 1 + tc1 dT + tc2 dT^2."""
    dt = _finite(temp, "temperature") - _finite(tnom, "tnom")
    return 1.0 + tc1 * dt + tc2 * dt * dt


# ---------------------------------------------------------------- netlist

_L_RE = re.compile(r"(?i)(?<![\w.])l(\s*=\s*)(\{[^}]*\}|'[^']*'|[^\s{}']+)")


def length_um(value):
    """An instance's l= as the kit's wrapper reads it, in um.

    With a scale suffix (100u, 1e+08n) the value is SI metres, converted to um.
    A plain number is taken by magnitude: below 1e-3 it is metres, as some
    extractions write it (1.5e-05 = 15 um); otherwise it is um, as the
    schematic writes it for the kit (100 = 100 um).  Lengths outside
    0.3 to 10000 um fail."""
    v, has_suffix = spice_number(value)
    um = v * 1e6 if (has_suffix or abs(v) < 1e-3) else v
    if not 0.3 <= um <= 10000:
        raise MeasureError("res_xhigh_po length %r = %g um is not plausible" % (value, um))
    return um


def _code_part(line):
    """A physical line without its inline comment ('$ ...' or '; ...')."""
    m = re.search(r"\s\$|;", line)
    return line[:m.start()] if m else line


def statements(lines):
    """The netlist's statements as lists of indices of their physical lines
    (a line and its '+' continuations); comments and blank lines are left out."""
    stmts, cur = [], None
    for i, raw in enumerate(lines):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and cur is not None:
            cur.append(i)
        else:
            cur = [i]
            stmts.append(cur)
    return stmts


def _subckt_of(statement):
    """The subcircuit name an X statement calls (last token not name=value)."""
    s = _code_part(statement)
    s = re.sub(r"\s*=\s*", "=", s)
    s = re.sub(r"=\s*\{[^}]*\}", "=x", s)
    toks = [t for t in s.split() if "=" not in t and t.lower() != "params:"]
    return toks[-1] if len(toks) >= 2 else ""


def rewrite_netlist(text, polytc=1.0):
    """Make every res_xhigh_po instance's body length follow polytc.

    Each X line (with its '+' continuations) that calls a subcircuit whose
    name contains res_xhigh_po gets l=L rewritten as
    l={(L-0.0592)*polytc+0.0592}, L in um (see length_um; a braced l={expr}
    is wrapped as it stands, in the kit's um).  '.param polytc=<polytc>' is
    added once, at the top.  Returns (new_text, count).  Fails on such an instance
    without l=, on a netlist already rewritten, or on an l it cannot read."""
    if re.search(r"(?im)^\s*\.param\b.*\b%s\s*=" % POLY_PARAM, text):
        raise MeasureError("the netlist already sets .param %s (rewritten twice?)" % POLY_PARAM)
    lines = text.splitlines(keepends=True)
    stmts = statements(lines)
    count = 0
    for idx in stmts:
        first = lines[idx[0]].strip()
        if not first[:1].lower() == "x":
            continue
        joined = " ".join(_code_part(lines[i]).strip().lstrip("+") for i in idx)
        if "res_xhigh_po" not in _subckt_of(joined).lower():
            continue
        hits = [(i, m) for i in idx for m in _L_RE.finditer(_code_part(lines[i]))]
        if len(hits) != 1:
            raise MeasureError("res_xhigh_po instance with %s l=: %s"
                               % ("no" if not hits else "more than one", joined))
        i, m = hits[0]
        val = m.group(2)
        if POLY_PARAM in val:
            raise MeasureError("instance already rewritten: %s" % joined)
        if val.startswith("{") or val.startswith("'"):
            l_text = "(%s)" % val[1:-1]
        else:
            l_text = repr(length_um(val))
        new = "l={(%s-%s)*%s+%s}" % (l_text, L_END_UM, POLY_PARAM, L_END_UM)
        lines[i] = lines[i][:m.start()] + new + lines[i][m.end():]
        count += 1
    head = ".param %s=%r\n" % (POLY_PARAM, float(polytc))
    return head + "".join(lines), count


def expand_includes(path, skip_under=(), _depth=0):
    """The text of a SPICE file with its .include/.inc lines inlined
    (recursively, paths relative to the including file), so that the rewrite
    sees the cells.  Files under skip_under (the kit) stay as .include lines."""
    if _depth > 20:
        raise MeasureError("includes nested too deep at %s" % path)
    out = []
    base = os.path.dirname(os.path.abspath(path))
    for raw in _read(path).splitlines(keepends=True):
        m = re.match(r"(?i)^\s*\.inc(?:lude)?\s+(\"[^\"]+\"|'[^']+'|\S+)", raw)
        if not m:
            out.append(raw)
            continue
        inc = os.path.expandvars(m.group(1).strip("\"'"))
        inc = inc if os.path.isabs(inc) else os.path.join(base, inc)
        if any(os.path.abspath(inc).startswith(os.path.abspath(s) + os.sep)
               for s in skip_under if s):
            out.append(raw)
            continue
        out.append("* --- included from %s\n" % inc)
        sub = expand_includes(inc, skip_under, _depth + 1)
        out.append(sub if sub.endswith("\n") else sub + "\n")
    return "".join(out)


# ---------------------------------------------------------------- trim

def trim_search(measure, target_mv, low=0, high=63):
    """Binary search of the trim code; VREF rises with the code.

    measure(code) returns VREF in mV.  Every visited code is checked against
    the others for a strictly rising VREF (else MeasureError).  The search
    ends by measuring both codes that bracket the target and keeps the nearer
    (the lower on a tie).  A target below the lowest or above the highest
    code returns that end code.  Returns (code, mV)."""
    if not (isinstance(low, int) and isinstance(high, int) and low < high):
        raise MeasureError("bad code range %r..%r" % (low, high))
    target = _finite(target_mv, "target")
    seen = {}

    def m(code):
        if code not in seen:
            v = _finite(measure(code), "VREF at code %d" % code)
            for c, w in seen.items():
                if (c < code) != (w < v) or w == v:
                    raise MeasureError(
                        "VREF does not rise with the code: %.4f mV at %d, %.4f mV at %d"
                        % (w, c, v, code))
            seen[code] = v
        return seen[code]

    lo, hi = low, high
    m(lo), m(hi)          # both ends first: a falling or flat ladder fails here
    if target <= m(lo):
        return lo, m(lo)
    if target >= m(hi):
        return hi, m(hi)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if m(mid) <= target:
            lo = mid
        else:
            hi = mid
    v_lo, v_hi = m(lo), m(hi)
    return (lo, v_lo) if target - v_lo <= v_hi - target else (hi, v_hi)


def _series(xs, ys, xname, yname):
    xs, ys = list(xs), list(ys)
    if len(xs) != len(ys):
        raise MeasureError("%d %s but %d %s" % (len(xs), xname, len(ys), yname))
    if len(xs) < 2:
        raise MeasureError("need at least two points, got %d" % len(xs))
    xs = [_finite(x, xname) for x in xs]
    ys = [_finite(y, yname) for y in ys]
    return xs, ys


def box_ppm(temps, vrefs):
    """Box-method temperature coefficient in ppm/C:
    (max VREF - min VREF) / mean VREF / (Tmax - Tmin) * 1e6.
    The mean over all the points is the reference value (the usual box
    method).  vrefs in any one unit; they must be positive."""
    temps, vrefs = _series(temps, vrefs, "temperatures", "VREF values")
    span = max(temps) - min(temps)
    if span <= 0:
        raise MeasureError("the temperatures span nothing")
    mean = sum(vrefs) / len(vrefs)
    if min(vrefs) <= 0:
        raise MeasureError("a VREF of zero or below: %g" % min(vrefs))
    return (max(vrefs) - min(vrefs)) / mean / span * 1e6


def line_mv(vbats, vrefs):
    """Line regulation: max VREF - min VREF over the VBAT sweep, in mV
    (vrefs in V; a magnitude, independent of the order)."""
    vbats, vrefs = _series(vbats, vrefs, "VBAT values", "VREF values")
    if max(vbats) - min(vbats) <= 0:
        raise MeasureError("the VBAT values span nothing")
    return (max(vrefs) - min(vrefs)) * 1e3


# ---------------------------------------------------------------- ngspice output

def parse_points(text, key, fields, expect):
    """The point lines that the benches' decks echo:
        pt <key> <k> <field> <value> <field> <value> ...
    e.g. 'pt code 12 vref 5.931e-01 vg 2.05'.  Returns {k: {field: float}}
    (k as the deck printed it, e.g. '12').  Every k in expect must appear
    exactly once, with every field a finite number; anything else fails."""
    want = [str(k) for k in expect]
    got = {}
    for line in text.splitlines():
        toks = line.split()
        if not toks or toks[0] != "pt":
            continue
        if len(toks) % 2 != 1 or len(toks) < 3 or toks[1] != key:
            raise MeasureError("garbled point line: %r" % line)
        pairs = dict(zip(toks[1::2], toks[2::2]))
        if len(pairs) != (len(toks) - 1) // 2:
            raise MeasureError("a field twice in: %r" % line)
        k = pairs.pop(key)
        if k in got:
            raise MeasureError("%s %s printed twice" % (key, k))
        if k not in want:
            raise MeasureError("unexpected %s %s in: %r" % (key, k, line))
        missing = [f for f in fields if f not in pairs]
        if missing:
            raise MeasureError("%s %s lacks %s: %r" % (key, k, ", ".join(missing), line))
        got[k] = {f: _finite(pairs[f], "%s at %s %s" % (f, key, k)) for f in pairs}
    missing = [k for k in want if k not in got]
    if missing:
        raise MeasureError("no result for %s %s" % (key, ", ".join(missing)))
    return got


def check_op(point, vbat, nodes, vref_min=VREF_MIN_V, vref_max=VREF_MAX_V, margin=0.01,
             regulation=REGULATION_V):
    """Sanity of one operating point: VREF within vref_min..vref_max V (not
    the zero-current state, not a false op of the behavioural resistor), the
    loop in regulation (vb within `regulation` of vbe, where both are given),
    and each node of `nodes` within the rails 0..vbat (+- margin V)."""
    vref = _finite(point.get("vref"), "VREF")
    if not vref_min <= vref <= vref_max:
        raise MeasureError("VREF = %g V, outside %g..%g V (zero-current state or false op?)"
                           % (vref, vref_min, vref_max))
    if "vb" in point and "vbe" in point:
        error = _finite(point["vb"], "vb") - _finite(point["vbe"], "vbe")
        if abs(error) > regulation:
            raise MeasureError("vb - vbe = %g V: the loop is out of regulation (gate %g V)"
                               % (error, regulation))
    for n in nodes:
        v = _finite(point.get(n), "node %s" % n)
        if not -margin <= v <= vbat + margin:
            raise MeasureError("node %s = %g V, outside the rails 0..%g V" % (n, v, vbat))
    return True


# ---------------------------------------------------------------- bench plumbing

TOP_PORTS = ("vbat vdd18 vss vref atest trim5 trim4 trim3 trim2 trim1 trim0 "
             "tsel1 tsel0")
INNER = ("vg", "vbe", "vb", "vptat")  # the top's inner nets, probed as xdut.<net>
NODES = ("vref",) + INNER + ("vdd18",)  # printed, and checked within the rails
TOP_SPICE = os.path.join("ip", "lauvref.spice")  # relative to the project root
TRIM_BITS = 6
RESET_CODE = 38
TARGET_MV = 600.0
# The tester trims on atest with tsel 1, and its 1 GOhm input pulls VREF down
# while it reads, so it aims the pin below 600 mV by the drop that the model
# bench prints as tester_drop_mv at tt
TESTER_DROP_MV = 0.89
TESTER_TARGET_MV = TARGET_MV - TESTER_DROP_MV
# the tester's input on atest
TESTER_OHM = 1e9
TESTER_FARAD = 30e-12

# "singular matrix" and "iteration limit reached" are left out: ngspice prints
# them while gmin stepping recovers an operating point, and a point that does
# not recover has no vectors (destroy all), so its line fails to parse.
_FATAL = re.compile(r"(?im)^[ \t]*error\b|simulation\(s\) aborted|simulation interrupted"
                    r"|no such vector|timestep too small|fatal")
# The kit's res_xhigh_po body is a behavioural source (a square, a sqrt).  A
# Newton iterate that diverges inside gmin stepping makes ngspice print this
# pair of lines and carry on with the next gmin step; the op that follows is
# judged by check_op like any other, so the pair alone is no failure.
_BENIGN = re.compile(r"(?im)^[ \t]*error: [-+0-9.einf]+, [-+0-9.einf]+ out of range for "
                     r"[-+*/^][ \t]*\n[ \t]*in line b\.[\w.]*\.brbody[ \t]*$")
# An op try of the ladder that fails outright prints these, and its lets then
# fail; the ladder goes on, and its last gate quits with 1 unless a later try
# reached the running point, so they are no verdict on the run.
_OP_TRY_FAILED = re.compile(
    r"(?im)^[ \t]*(error: transient op failed, timestep too small"
    r"|error: the operating point could not be simulated successfully\."
    r"|doanalyses: op:  timestep too small;.*"
    r"|op simulation\(s\) aborted"
    r"|error: rhs \"(v\([\w.#]+\)|opv_\w+ - opv_\w+)\" invalid)[ \t]*$")


def fatal_line(out):
    """The first line of ngspice output that voids a run, or None."""
    text = _OP_TRY_FAILED.sub("", _BENIGN.sub("", out))
    bad = _FATAL.search(text)
    if not bad:
        return None
    start = text.rfind("\n", 0, bad.start()) + 1
    end = text.find("\n", bad.start())
    return text[start:end if end >= 0 else len(text)].strip()


class BenchEnv:
    """What signoff hands a command bench, read and checked."""

    def __init__(self, environ=None):
        e = os.environ if environ is None else environ

        def need(name):
            v = e.get(name)
            if v is None or v == "":
                raise MeasureError("%s is not set" % name)
            return v

        self.header = os.path.abspath(need("SIGNOFF_HEADER"))
        self.netlist = os.path.abspath(need("SIGNOFF_NETLIST"))
        self.dir = os.path.abspath(need("SIGNOFF_DIR"))
        self.corner = e.get("SIGNOFF_CORNER", "")
        self.process = e.get("SIGNOFF_PROCESS", "")
        self.res = e.get("SIGNOFF_RES", "")
        self.seed = e.get("SIGNOFF_SEED", "")
        self.temp = _finite(need("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
        self.vdd = _finite(need("SIGNOFF_VDD"), "SIGNOFF_VDD")
        self.vdd18 = _finite(need("SIGNOFF_VDD18"), "SIGNOFF_VDD18")
        self.root = os.getcwd()
        self.top = os.path.join(self.root, TOP_SPICE)
        self.kit_root = default_kit_root()
        for p in (self.header, self.netlist, self.top):
            if not os.path.isfile(p):
                raise MeasureError("missing file %s" % p)
        os.makedirs(self.dir, exist_ok=True)
        # the header's resistor parameter file must be the corner's
        res = res_file_name(self.res)
        used = re.findall(r"parameters_res_(\w+)\.spice", _read(self.header))
        if used and set(used) != {res}:
            raise MeasureError("SIGNOFF_RES=%r but the header includes parameters_res_%s"
                               % (self.res, "/".join(sorted(set(used)))))
        self.tc = read_poly_tc(self.kit_root, self.res)
        # a mismatch sample: the header switches the kit's mismatch on
        self.mismatch = bool(re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\b",
                                       _read(self.header)))
        self.regulation = REGULATION_SAMPLE_V if self.mismatch else REGULATION_V

    def polytc(self, temp):
        return poly_scale(temp, self.tc.tc1, self.tc.tc2, self.tc.tnom)

    def cells(self, temp, netlist=None, name="cells"):
        """The rewritten copy of SIGNOFF_NETLIST, or of another netlist
        (includes inlined), with polytc fixed for temp, written to
        SIGNOFF_DIR as NAME_polytc_TEMP.spice; returns its path.

        polytc is set once a deck and never by alterparam: under the kit's
        ngbehavior=hsa, alterparam then reset left some res_xhigh_po
        instances at their old length (VREF 38 mV low at -30 C)."""
        netlist = self.netlist if netlist is None else netlist
        text = expand_includes(netlist, skip_under=(self.kit_root,))
        new, count = rewrite_netlist(text, self.polytc(temp))
        if count == 0:
            raise MeasureError("no res_xhigh_po instance in %s: nothing follows polytc"
                               % netlist)
        path = os.path.join(self.dir, "%s_polytc_%g.spice" % (name, temp))
        with open(path, "w") as f:
            f.write("* %s, res_xhigh_po lengths scaled by polytc at %g C (%d instances)\n"
                    % (netlist, temp, count))
            f.write(new)
        return path


def compile_verilog(sources, image, top=None):
    """Icarus (-g2012) image of sources at image, with top as the root
    module if given: the image path."""
    command = ["iverilog", "-g2012"] + (["-s", top] if top else []) + ["-o", image] + list(sources)
    try:
        build = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise MeasureError("iverilog did not run: %s" % e)
    if build.returncode != 0 or not os.path.isfile(image):
        raise MeasureError("iverilog failed: %s" % (build.stdout + build.stderr).strip())
    return image


def run_vvp(image, plusargs=(), log=None):
    """An Icarus image's run, with its output also written to log if given:
    the output.  A non-zero exit fails."""
    try:
        done = subprocess.run(["vvp", "-n", image] + list(plusargs), capture_output=True,
                              text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise MeasureError("vvp did not run: %s" % e)
    out = done.stdout + done.stderr
    if log is not None:
        with open(log, "w") as f:
            f.write(out)
    if done.returncode != 0:
        raise MeasureError("vvp exited %d: %s" % (done.returncode, out.strip()[-500:]))
    return out


# VREF's load ends, shared with the decks
VREF_LOAD = os.path.join("bench", "vref_load.spice")


# running levels at 27 C and their slopes per C, read off the running points
# of the startup deck at tt, slow_cold and fast_hot
RUNNING_LEVELS = {
    "vbe": (0.64, -1.9e-3),
    "vptat": (0.59, -2.1e-3),
    "gate": (1.25, -1.35e-3),    # VBAT - vg
    "x": (0.84, -1.3e-3),
}
# the amplifier's tail sits one 1.8 V PMOS gate drive over vbe
TAIL_OVER_VBE = 0.91


def running_level(name, temp):
    at_27, slope = RUNNING_LEVELS[name]
    return "%.3g" % (at_27 + slope * (temp - 27.0))


def running_nodesets(prefix, supply, temp=27.0):
    """.nodeset lines near the running point: the top's inner nets under
    prefix ('xdut.', or '' where a deck wires the leaves itself), with vg
    and the start-up's nodes near VBAT following the supply parameter and
    the pnp and amplifier levels following temp (C)."""
    p = prefix
    vbe, vptat = running_level("vbe", temp), running_level("vptat", temp)
    x = running_level("x", temp)
    tail = "%.3g" % (float(vbe) + TAIL_OVER_VBE)
    return [
        ".nodeset v(%svg)={%s-%s} v(%svbe)=%s v(%svb)=%s v(%svptat)=%s v(vref)=0.6"
        % (p, supply, running_level("gate", temp), p, vbe, p, vbe, p, vptat),
        ".nodeset v(%sx)=%s v(%sd)=%s v(%sxota.tail)=%s" % (p, x, p, x, p, tail),
        "* the start-up at rest, with the sense copy near VBAT and the seed and its",
        "* clamp off: from 0 V on these nodes the op at tt took 20 to 40 s of gmin",
        "* and source stepping, and many codes needed a retry",
        ".nodeset v(%sxstartup.k)={%s-0.5} v(%sxstartup.s)={%s-0.1}" % (p, supply, p, supply),
        ".nodeset v(%sxstartup.n)=0 v(%sxstartup.ng)=0 v(%sxstartup.rt)=0 v(%sxstartup.r)=0.2"
        % (p, p, p, p),
    ]


def bench_circuit(env, cells, vbat, temp=27.0):
    """Deck head: models, cells, top, and the bench's own sources, with the
    running nodesets at temp (C).  VBAT is
    {vbat_bench}, set to vbat, so that vg's nodeset follows VBAT;
    each trim bit is a source 'vtrim<k>' behind 1 kOhm; tsel = 0 behind
    1 kOhm; tester 1 GOhm // 30 pF on atest.  Probes: v(tprobe) reads the
    circuit temperature, v(pprobe) the applied polytc."""
    lines = [
        "* lauvref command bench (written by bench/lauvref_measure.py)",
        ".include %s" % env.header,
        ".include %s" % cells,
        ".include %s" % env.top,
        "* VREF steps are 1.3 mV, so the default reltol (0.6 mV at VREF) is too coarse",
        ".options %s" % OP_OPTIONS,
        ".param vbat_bench=%r" % float(vbat),
        "VBAT vbat 0 {vbat_bench}",
        "VDD18 vdd18 0 {vdd18}",
        "VSS vss 0 0",
        "XDUT vbat vdd18 vss vref atest trim5 trim4 trim3 trim2 trim1 trim0 "
        "tsel1 tsel0 lauvref",
    ]
    for k in range(TRIM_BITS):
        lines += ["Vtrim%d dtrim%d 0 0" % (k, k), "Rtrim%d dtrim%d trim%d 1k" % (k, k, k)]
    for k in range(2):
        lines += ["Vtsel%d dtsel%d 0 0" % (k, k), "Rtsel%d dtsel%d tsel%d 1k" % (k, k, k)]
    lines += [
        "Rtester atest 0 %r" % TESTER_OHM,
        "Ctester atest 0 %r" % TESTER_FARAD,
        "* VREF at its light load, the datasheet's gates only",
        ".include %s" % os.path.join(env.root, VREF_LOAD),
        "Rload vref 0 {rload_light}",
        "Cload vref 0 {cload_light}",
        "Btprobe tprobe 0 V={temper}",
        "Rtprobe tprobe 0 1k",
        "Bpprobe pprobe 0 V={%s}" % POLY_PARAM,
        "Rpprobe pprobe 0 1k",
    ] + running_nodesets("xdut.", "vbat_bench", temp)
    return "\n".join(lines) + "\n"


def set_code_lines(code, vdd18):
    if not 0 <= code < 2 ** TRIM_BITS:
        raise MeasureError("trim code %r out of range" % code)
    return ["alter vtrim%d dc = %s" % (k, repr(vdd18) if code >> k & 1 else "0")
            for k in range(TRIM_BITS)]


def set_tsel_lines(state, vdd18):
    if state not in range(4):
        raise MeasureError("tsel state %r out of range" % state)
    return ["alter vtsel%d dc = %s" % (k, repr(vdd18) if state >> k & 1 else "0")
            for k in range(2)]


def _point_fields():
    nets = _PRINTED + tuple("xdut." + i for i in INNER)
    return [(n.split(".")[-1], n.replace(".", "_"), n) for n in nets]


def op_ladder(setup, vb="xdut.vb", vbe="xdut.vbe", what="operating point",
              transient=False, keep=(), regulation=REGULATION_V, uic=True):
    """Control lines that bring the circuit to its running operating point,
    shared by every deck and command bench.

    setup: the control lines that put the circuit at this point (alters,
    temperature).  The kit's behavioural poly resistor now and then lets an
    op converge to a false point (VREF below zero, or vb and vbe far apart),
    and a second op starts from that point and stays there.  Such an op is
    run again after a reset, which drops both the solution and the alters,
    so setup is replayed, with each of RETRY_OPTIONS in turn.  With
    transient, a last try runs a transient from the nodesets (uic), or
    without uic from the deck's own state at time zero (a power-up), into the
    running point; its last point then stands for the op, once VREF has
    moved less than SETTLED_V over the last fifth, and the try is
    FALLBACK_TRY, which the command benches reject.  The final gate echoes
    what failed and quits with 1 unless VREF lies within VREF_MIN_V to
    VREF_MAX_V and vb within regulation of vbe; otherwise it echoes the try
    that reached the point.

    After every try the vectors opv_vref, opv_error (vb - vbe), opv_try and
    opv_transient (1 for the transient), and each (name, net) of keep as a
    vector of that name, hold the try's values, so that a transient's last
    point reads like an op."""
    values = [("opv_vref", "vref"), ("opv_b", vb), ("opv_be", vbe)] + list(keep)

    def take(index, attempt):
        # an op that failed leaves no vectors, so its lets fail: the
        # defaults then stand and fail the gate
        form = "v(%s)[length(v(%s))-1]" if index else "v(%s)"
        lets = ["let opv_vref = -1", "let opv_b = 1", "let opv_be = 0",
                "let opv_try = %d" % attempt, "let opv_transient = %d" % bool(index)]
        lets += ["let %s = %s" % (name, form % ((net, net) if index else net))
                 for name, net in values]
        return lets + ["let opv_error = opv_b - opv_be"]

    bad = ("abs(opv_error) > %g or opv_vref < %g or opv_vref > %g"
           % (regulation, VREF_MIN_V, VREF_MAX_V))
    lines = list(setup) + ["option %s" % OP_OPTIONS, "destroy all", "op"] + take(False, 0)
    for attempt, options in enumerate(RETRY_OPTIONS, 1):
        lines += ["if %s" % bad, "reset"] + list(setup) + [
            "option %s" % options, "destroy all", "op"] + take(False, attempt) + ["end"]
    if transient:
        step, stop, check = SETTLE_TRAN
        lines += ["if %s" % bad, "reset"] + list(setup) + [
            "option %s" % OP_OPTIONS, "destroy all",
            "tran %s %s%s" % (step, stop, " uic" if uic else ""),
            "meas tran opv_check find v(vref) at=%s" % check] + take(True, FALLBACK_TRY) + [
            "if abs(opv_vref - opv_check) > %g" % SETTLED_V,
            "let opv_vref = -1",
            "end",
            "end"]
    # The options of the try that passed stay set, so that an analysis after
    # the ladder (ac, tran) that computes its own op finds the same point.
    lines += ["if %s" % bad,
              'echo "%s failed: vref $&opv_vref V, vb - vbe $&opv_error V"' % what,
              "quit 1",
              "end",
              'echo "%s: reached on try $&opv_try"' % what]
    return lines


def op_lines(key, k, setup, regulation):
    """setup (the control lines that put the circuit at this point), then
    the op ladder with its transient fallback and the given vb - vbe gate,
    then echo one point line with the try that reached it; 'destroy all'
    ahead of each try leaves no stale vectors (the echo then fails to
    parse).  check_point still judges the printed point."""
    fields = _point_fields()
    keep = [("pv_%s" % var, net) for _, var, net in fields]
    echo = " ".join("%s $&pv_%s" % (name, var) for name, var, _ in fields)
    lines = op_ladder(setup, what="%s %s" % (key, k), transient=True, keep=keep,
                      regulation=regulation)
    return lines + ['echo "pt %s %s %s try $&opv_try"' % (key, k, echo)]


def temp_lines(temp):
    return ["option temp=%r" % float(temp)]


def run_points(env, temp, vbat, body, name, key, expect):
    """One ngspice run with polytc fixed for temp: the bench circuit, then
    body (control lines that set the temperature and print point lines),
    parsed into {id: point}."""
    cells = env.cells(temp)
    ctl = [".control", "set num_threads=1"] + body
    ctl += [".endc", ".end"]
    out = run_ngspice(bench_circuit(env, cells, vbat, temp) + "\n".join(ctl) + "\n", env, name)
    points = parse_points(out, key, LADDER_FIELDS, expect)
    print("%s: %s" % (name, try_summary(points)), file=sys.stderr)
    return points


def try_summary(points):
    """Which ladder try reached the points: 'N ops on try K, ...'."""
    counts = {}
    for p in points.values():
        attempt = int(p["try"])
        counts[attempt] = counts.get(attempt, 0) + 1
    return ", ".join("%d op%s on try %d%s" % (n, "" if n == 1 else "s", t,
                                            " (transient fallback)" if t == FALLBACK_TRY else "")
                     for t, n in sorted(counts.items()))


_PRINTED = ("vref", "atest", "vbat", "vdd18", "tprobe", "pprobe") + tuple(
    "dtrim%d" % k for k in range(TRIM_BITS)) + ("dtsel0", "dtsel1")
POINT_FIELDS = _PRINTED + INNER
LADDER_FIELDS = POINT_FIELDS + ("try",)


def run_ngspice(deck_text, env, name):
    """Write SIGNOFF_DIR/<name>.sp, run ngspice in batch, return its output.
    Fails on a non-zero exit or an error line."""
    deck = os.path.join(env.dir, name + ".sp")
    log = os.path.join(env.dir, name + ".log")
    with open(deck, "w") as f:
        f.write(deck_text)
    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=env.dir, capture_output=True,
                           text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise MeasureError("ngspice did not run: %s" % e)
    out = p.stdout + "\n" + p.stderr
    with open(log, "w") as f:
        f.write(out)
    if p.returncode != 0:
        raise MeasureError("ngspice exited %d on %s (see %s)" % (p.returncode, deck, log))
    line = fatal_line(out)
    if line is not None:
        raise MeasureError("ngspice reported %r in %s" % (line, log))
    return out


def check_point(p, env, temp, vbat, polytc, code, what, tsel=0, ladder=True):
    """check_op at the bench's vb - vbe gate, plus: the circuit ran at the
    asked temperature, VBAT and polytc, with the trim and tsel inputs at the
    asked code and state (catches an alter or alterparam that did not
    apply).  A point of the op ladder (ladder) must carry its try, and one
    that only the transient fallback reached fails."""
    try:
        check_op(p, vbat, NODES, regulation=env.regulation)
    except MeasureError as e:
        raise MeasureError("%s: %s" % (what, e))
    if ladder:
        if "try" not in p:
            raise MeasureError("%s: the point does not say which op try reached it" % what)
        if p["try"] == FALLBACK_TRY:
            raise MeasureError("%s: no op try reached the running point; the transient "
                               "fallback ended at VREF %g V, which gives no figure"
                               % (what, p["vref"]))
        if p["try"] not in range(FALLBACK_TRY):
            raise MeasureError("%s: op try %r is not one of the ladder's" % (what, p["try"]))
    if abs(p["tprobe"] - temp) > 1e-3:
        raise MeasureError("%s: circuit at %g C, not %g C" % (what, p["tprobe"], temp))
    if abs(p["vbat"] - vbat) > 1e-4:
        raise MeasureError("%s: VBAT %g V, not %g V" % (what, p["vbat"], vbat))
    if abs(p["pprobe"] - polytc) > 1e-5:
        raise MeasureError("%s: polytc %g, not %g" % (what, p["pprobe"], polytc))
    if code is not None:
        seen = sum(1 << k for k in range(TRIM_BITS) if p["dtrim%d" % k] > env.vdd18 / 2)
        if seen != code:
            raise MeasureError("%s: trim inputs show code %d, not %d" % (what, seen, code))
    state = sum(1 << k for k in range(2) if p["dtsel%d" % k] > env.vdd18 / 2)
    if state != tsel:
        raise MeasureError("%s: tsel inputs show state %d, not %d" % (what, state, tsel))


def fmt(x):
    return "%.4f" % x
