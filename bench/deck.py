#!/usr/bin/env python3
"""Command bench that runs an ngspice deck on the poly-TC-restored cells.

usage: deck.py DECK [--stress FROM_SECONDS] [--powerup] [--cosim]
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lauvref_measure as lm  # noqa: E402
import powerup  # noqa: E402
import stress  # noqa: E402

FIGURE = re.compile(r"(?m)^([a-z][a-z0-9_]*) = (\S+)\s*$")
RAW = "stress.raw"
# control line that saves the named nodes and the 1.8 V devices' terminals
SAVE_STRESS = "save_stress"
# the test controller, compiled for the decks' d_cosim instance
COSIM_TOP = "ctrl_cosim"
COSIM_SOURCES = ("bench/ctrl_cosim.sv", "ip/lauvref_ctrl.sv")


class DeckError(lm.MeasureError):
    pass


def param_names(text):
    """Names set by the .param lines of a SPICE text, lower case."""
    names = set()
    for line in text.splitlines():
        match = re.match(r"(?i)^\s*\.param\s+(.*)", line)
        if match:
            body = re.sub(r"\{[^}]*\}|'[^']*'", "x", match.group(1))
            names.update(n.lower() for n in re.findall(r"(\w+)\s*=", body))
    return names


def expand_ops(control, what, regulation=lm.REGULATION_V):
    """Each 'checked_op VB VBE [settled]' line becomes the shared op ladder,
    gating vb - vbe at regulation; with 'settled' its last try is a
    transient from the deck's own state at time zero into the running point.
    The lines between a preceding 'op_setup' and it are its setup."""
    out, setup = [], None
    for line in control:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == "op_setup":
            if setup is not None:
                raise DeckError("op_setup twice without checked_op")
            setup = []
        elif head == "checked_op":
            if len(words) not in (3, 4) or (len(words) == 4 and words[3].lower() != "settled"):
                raise DeckError("checked_op takes the vb and vbe nets and 'settled': %r" % line)
            out += lm.op_ladder(setup or [], words[1], words[2], what,
                                transient=len(words) == 4, regulation=regulation, uic=False)
            setup = None
        elif setup is not None:
            setup.append(line)
        else:
            out.append(line)
    if setup is not None:
        raise DeckError("op_setup with no checked_op after it")
    return out


def assemble(deck_text, env, cells, name):
    """The run deck: title, the header, the rewritten cells, the top, then
    the deck's own lines, with '.running_nodesets [PREFIX]' written out as
    the running point's nodesets under that prefix (vg following {vdd}, the
    levels following the corner's temperature).  A .param that the header sets (the corner's
    vdd, vdd18 and the row's conditions) is taken from the header, and
    the deck's own include of the top is dropped."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise DeckError("%s: the first line must be a title" % name)
    header_params = param_names(lm._read(env.header))
    body, control, in_control = [], [], False
    for raw in lines[1:]:
        line = raw.replace("$ROOT", env.root)
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            in_control = True
            body.append(line)
            continue
        if word == ".endc":
            in_control = False
            body += expand_ops(control, name, env.regulation)
            control = []
            body.append(line)
            continue
        if in_control:
            control.append(line)
            continue
        if word == ".running_nodesets":
            words = line.split()
            if len(words) > 2:
                raise DeckError("%s: .running_nodesets takes one prefix at most: %r" % (name, line))
            body += lm.running_nodesets(words[1] if len(words) == 2 else "", "vdd", env.temp)
            continue
        if word in (".include", ".inc") and os.path.abspath(line.split(None, 1)[1].strip("'\" ")) == env.top:
            continue
        if word == ".param":
            names = param_names(line)
            if names and names <= header_params:
                continue
            if names & header_params:
                raise DeckError("%s: %r mixes the header's parameters with its own" % (name, line))
        body.append(line)
    if in_control:
        raise DeckError("%s: .control with no .endc" % name)
    head = [lines[0], ".include %s" % env.header, ".include %s" % cells, ".include %s" % env.top]
    return "\n".join(head + body) + "\n"


def save_stress(text, nodes):
    """Each control line 'save_stress NODE...' becomes save commands for
    those nodes and the given ones (the 1.8 V devices' terminals), ten to
    a line."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != SAVE_STRESS:
            out.append(line)
            continue
        if any("(" in word for word in words[1:]):
            raise DeckError("save_stress takes node names, not vectors: %r" % line)
        wanted = list(dict.fromkeys(word.lower() for word in words[1:]))
        wanted += [node for node in nodes if node not in wanted]
        out += ["save " + " ".join("v(%s)" % node for node in wanted[i:i + 10])
                for i in range(0, len(wanted), 10)]
    return "\n".join(out) + "\n"


def written_raws(text):
    """The raw files that the control lines of a deck write, in order."""
    names, in_control = [], False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".control":
            in_control = True
        elif head == ".endc":
            in_control = False
        elif in_control and head == "write" and len(words) > 1:
            names.append(words[1])
    return list(dict.fromkeys(names))


def worst_stress(folder, start, raws):
    """The highest stress over the raw files of a run, each judged from
    start (seconds) on; each file's worst goes to stderr."""
    worst = None
    for raw in raws:
        volts, device, model, pair, when = stress.measure(
            folder, start, stress.read_raw(os.path.join(folder, raw)))
        print("stress: %s, worst %s (%s) %s-%s %.6g V at %.6g s"
              % (raw, device, model, pair[0], pair[1], volts, when), file=sys.stderr)
        worst = volts if worst is None else max(worst, volts)
    return worst


def run(deck_path, env):
    """Run the deck in SIGNOFF_DIR as run.sp; returns ngspice's output."""
    name = os.path.basename(deck_path)
    text = assemble(lm._read(deck_path), env, env.cells(env.temp), name)
    path = os.path.join(env.dir, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    if re.search(r"(?im)^\s*%s\b" % SAVE_STRESS, text):
        # the devices are found in the deck as written, as stress.measure finds them
        text = save_stress(text, stress.terminal_nodes(path))
        with open(path, "w") as handle:
            handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=env.dir, capture_output=True,
                                text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise DeckError("ngspice did not run: %s" % err)
    out = result.stdout + "\n" + result.stderr
    with open(os.path.join(env.dir, "run.log"), "w") as handle:
        handle.write(out)
    if result.returncode != 0:
        raise DeckError("ngspice exited %d on %s (see run.log)" % (result.returncode, path))
    bad = lm.fatal_line(out)
    if bad is not None:
        raise DeckError("ngspice reported %r (see run.log)" % bad)
    return out


def compile_cosim(env):
    """Icarus image of the controller in SIGNOFF_DIR, named as the deck's
    d_cosim model names it (COSIM_TOP.vvp)."""
    sources = [os.path.join(env.root, source) for source in COSIM_SOURCES]
    try:
        return lm.compile_verilog(sources, os.path.join(env.dir, COSIM_TOP + ".vvp"), COSIM_TOP)
    except lm.MeasureError as err:
        raise DeckError("the controller for d_cosim: %s" % err)


def figures(out):
    """The 'name = number' lines that the deck echoed, in order."""
    found = []
    for name, value in FIGURE.findall(out):
        try:
            number = float(value)
        except ValueError:
            raise DeckError("figure %s is not a number: %r" % (name, value))
        found.append((name, number))
    if not found:
        raise DeckError("the deck printed no figure")
    return found


def parse_args(argv):
    if not argv or argv[0].startswith("-"):
        raise DeckError("usage: deck.py DECK [--stress FROM_SECONDS] [--powerup] [--cosim]")
    deck, options = argv[0], {"stress": None, "powerup": False, "cosim": False}
    rest = argv[1:]
    while rest:
        flag = rest.pop(0)
        if flag == "--powerup":
            options["powerup"] = True
        elif flag == "--cosim":
            options["cosim"] = True
        elif flag == "--stress" and rest:
            options["stress"] = stress.parse_args(["--from", rest.pop(0)])
        else:
            raise DeckError("unknown option %r" % flag)
    return deck, options


def main(argv):
    try:
        deck, options = parse_args(argv)
        env = lm.BenchEnv()
        if options["cosim"]:
            compile_cosim(env)
        found = figures(run(deck, env))
        if options["stress"] is not None:
            raws = written_raws(lm._read(os.path.join(env.dir, "run.sp")))
            if not raws:
                raise DeckError("--stress needs a raw file that the deck writes")
            found.append(("stress18_v", worst_stress(env.dir, options["stress"], raws)))
        if options["powerup"]:
            running = dict(found).get("vref_op_mv")
            if running is None:
                raise DeckError("--powerup needs the deck's vref_op_mv")
            waves, times = stress.read_raw(os.path.join(env.dir, RAW))
            more, node = powerup.figures(waves, times, running / 1e3)
            found += more
            print("powerup: peak on %s" % node, file=sys.stderr)
    except (lm.MeasureError, stress.StressError, powerup.PowerupError) as err:
        print("deck bench failed: %s" % err, file=sys.stderr)
        return 1
    for name, value in found:
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
