#!/usr/bin/env python3
"""Post step: the largest terminal-to-terminal voltage of any 1.8 V MOS in a transient."""

import array
import itertools
import math
import os
import re
import sys

DEVICES_18 = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
}
TERMINALS = "dgsb"
GROUNDS = {"0", "gnd"}
KIT_ROOTS = ["/opt/pdk", os.environ.get("PDK_ROOT", "/opt/pdk")]


class StressError(Exception):
    pass


# deck reading

def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = re.sub(r"\$(\s.*)?$", "", line)
    return line.split(";", 1)[0].rstrip()


def in_kit(path):
    real = os.path.realpath(path)
    return any(real.startswith(os.path.realpath(root) + os.sep) for root in KIT_ROOTS)


def read_lines(path, title=False):
    """Logical lines of a deck, lower case, with its includes spliced in."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as err:
        raise StressError("cannot read %s: %s" % (path, err))
    if title:
        raw = raw[1:]

    lines = []
    in_control = False
    for text in raw:
        text = strip_comment(text)
        if not text.strip():
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise StressError("%s: continuation line with nothing to continue" % path)
            lines[-1] += " " + text.lstrip()[1:]
            continue
        word = text.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".end":
            break
        elif word in (".include", ".inc"):
            parts = text.split(None, 1)
            if len(parts) < 2:
                raise StressError("%s: .include without a file" % path)
            name = parts[1].strip().strip("'\"")
            name = os.path.join(os.path.dirname(path), name)
            if not in_kit(name):
                lines += read_lines(name)
        else:
            lines.append(text.lower())
    return lines


def tokens(line):
    """Split a card, keeping param=value and braced or quoted expressions whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda m: re.sub(r"\s+", "", m.group(0)), line)
    return [t for t in line.split() if t != "params:"]


def parse_deck(lines):
    """Subcircuit definitions, top-level instances and .global nodes."""
    cells = {}
    top = []
    globals_ = set(GROUNDS)
    body = None
    for line in lines:
        words = tokens(line)
        card = words[0]
        if card == ".subckt":
            if body is not None:
                raise StressError("nested .subckt is not supported: %s" % line)
            if len(words) < 2:
                raise StressError("unparsed .subckt line: %s" % line)
            ports = [w for w in words[2:] if "=" not in w]
            body = []
            cells[words[1]] = (ports, body)
        elif card == ".ends":
            if body is None:
                raise StressError(".ends without .subckt")
            body = None
        elif card == ".global":
            globals_.update(words[1:])
        elif card.startswith("x"):
            names = [w for w in words if "=" not in w]
            if len(names) < 2:
                raise StressError("unparsed instance line: %s" % line)
            (top if body is None else body).append((names[0], names[1:-1], names[-1]))
    if body is not None:
        raise StressError(".subckt without .ends")
    return cells, top, globals_


def find_devices(cells, top, globals_):
    """[(flat instance name, kit model, [flat node of d, g, s, b])]."""
    found = []

    def walk(instances, prefix, nets, stack):
        for name, nodes, model in instances:
            flat = [n if n in globals_ else nets.get(n, prefix + n) for n in nodes]
            if model in DEVICES_18:
                if len(flat) != 4:
                    raise StressError("%s%s: %s needs 4 terminals, has %d"
                                      % (prefix, name, model, len(flat)))
                found.append((prefix + name, model, flat))
            elif model in cells:
                ports, body = cells[model]
                if len(ports) != len(flat):
                    raise StressError("%s%s: %d nodes for %s, which has %d ports"
                                      % (prefix, name, len(flat), model, len(ports)))
                if model in stack:
                    raise StressError("%s instantiates itself" % model)
                walk(body, prefix + name + ".", dict(zip(ports, flat)), stack + [model])
            elif not model.startswith("sky130_"):
                raise StressError("%s%s: cell %s is not defined" % (prefix, name, model))

    walk(top, "", {}, [])
    return found


# waveform reading

def terminal_nodes(path):
    """Sorted flat nodes at the terminals of every 1.8 V device of a run
    deck, ground left out: the vectors that a stress judgement reads."""
    cells, top, globals_ = parse_deck(read_lines(path, title=True))
    devices = find_devices(cells, top, globals_)
    if not devices:
        raise StressError("no 1.8 V device in %s" % path)
    return sorted({node for _, _, nodes in devices for node in nodes if node not in GROUNDS})


def _binary_values(handle, path, count, points):
    data = handle.read()
    if len(data) != 8 * count * points:
        raise StressError("%s: %d bytes of values, expected %d points of %d variables"
                          % (path, len(data), points, count))
    values = array.array("d")
    values.frombytes(data)
    return values


def _ascii_values(handle, path, count, points):
    """The values of an ASCII raw file, read a line at a time into one array
    so that a long run of many vectors never sits in memory as text."""
    values = array.array("d")
    point, column = 0, 0
    for line in handle:
        for field in line.split():
            if column == 0:
                if field != str(point).encode():
                    raise StressError("%s: point numbers out of sequence at %r"
                                      % (path, field.decode(errors="replace")))
            else:
                try:
                    values.append(float(field))
                except ValueError:
                    raise StressError("%s: garbled value %r"
                                      % (path, field.decode(errors="replace")))
            column += 1
            if column > count:
                point, column = point + 1, 0
    if point != points or column != 0:
        raise StressError("%s: %d values, expected %d points of %d variables"
                          % (path, len(values), points, count))
    return values


def read_raw(path):
    """Node voltages of the transient plot of an ngspice raw file, binary or
    ASCII: ({node: array of volts}, array of seconds)."""
    try:
        handle = open(path, "rb")
    except OSError as err:
        raise StressError("cannot read %s: %s" % (path, err))
    with handle:
        header = {}
        while True:
            line = handle.readline()
            if not line:
                raise StressError("%s: no raw header" % path)
            text = line.decode("ascii", "replace").rstrip("\r\n")
            if text.startswith("Variables:"):
                break
            key, _, value = text.partition(":")
            header[key.strip().lower()] = value.strip()
        try:
            count = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError):
            raise StressError("%s: no raw header" % path)
        if "transient" not in header.get("plotname", "").lower():
            raise StressError("%s: not a transient plot" % path)
        if header.get("flags", "").lower() != "real":
            raise StressError("%s: flags %r, expected real" % (path, header.get("flags")))
        if points < 1:
            raise StressError("%s: empty waveform" % path)

        variables = []
        for _ in range(count):
            fields = handle.readline().decode("ascii", "replace").split()
            if len(fields) < 3:
                raise StressError("%s: unparsed variable line %r" % (path, " ".join(fields)))
            variables.append((fields[1].lower(), fields[2].lower()))
        marker = handle.readline().strip()
        if marker == b"Binary:":
            values = _binary_values(handle, path, count, points)
        elif marker == b"Values:":
            values = _ascii_values(handle, path, count, points)
        else:
            raise StressError("%s: variable list does not match its count" % path)

    columns = {}
    for index, (name, kind) in enumerate(variables):
        if kind == "time":
            columns["time"] = values[index::count]
        elif kind == "voltage":
            match = re.fullmatch(r"v\((.*)\)", name)
            columns[match.group(1) if match else name] = values[index::count]
    if "time" not in columns:
        raise StressError("%s: no time variable" % path)
    times = columns.pop("time")
    if not all(math.isfinite(t) for t in times) or any(
            b <= a for a, b in zip(times, times[1:])):
        raise StressError("%s: the times are not finite and rising" % path)
    return columns, times


# worst pair

def worst_stress(devices, waves, times):
    """(volts, device, model, pair, seconds) of the largest terminal difference."""
    if not devices:
        raise StressError("no 1.8 V device in the deck")
    zero = [0.0] * len(times)

    def wave(node, device):
        if node in GROUNDS:
            return zero
        if node not in waves:
            raise StressError("node %s of %s is not in the waveform data" % (node, device))
        return waves[node]

    worst = None
    for name, model, nodes in devices:
        for (a, node_a), (b, node_b) in itertools.combinations(zip(TERMINALS, nodes), 2):
            diff = [abs(x - y) for x, y in zip(wave(node_a, name), wave(node_b, name))]
            peak = max(diff)
            if worst is None or peak > worst[0]:
                worst = (peak, name, model, a + b, times[diff.index(peak)])
    return worst


def measure(folder, start=0.0, raw=None):
    """Worst stress over the points at or after start (seconds); raw is
    read_raw's result where the caller has read stress.raw already."""
    cells, top, globals_ = parse_deck(read_lines(os.path.join(folder, "run.sp"), title=True))
    waves, times = raw if raw is not None else read_raw(os.path.join(folder, "stress.raw"))
    keep = [i for i, t in enumerate(times) if t >= start]
    if not keep:
        raise StressError("no point at or after %g s" % start)
    first = keep[0]
    waves = {node: wave[first:] for node, wave in waves.items()}
    return worst_stress(find_devices(cells, top, globals_), waves, times[first:])


def parse_args(argv):
    """Optional '--from SECONDS': judge only the points from then on."""
    if not argv:
        return 0.0
    if len(argv) != 2 or argv[0] != "--from":
        raise StressError("usage: stress.py [--from SECONDS]")
    try:
        start = float(argv[1])
    except ValueError:
        raise StressError("--from takes seconds, not %r" % argv[1])
    if not start >= 0:
        raise StressError("--from takes seconds, not %r" % argv[1])
    return start


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stress: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        volts, name, model, pair, time = measure(folder, parse_args(sys.argv[1:]))
    except StressError as err:
        print("stress: %s" % err, file=sys.stderr)
        return 1
    print("stress18_v = %.6g" % volts)
    print("stress: worst %s (%s) %s-%s %.6g V at %.6g s"
          % (name, model, pair[0], pair[1], volts, time), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
