"""The decks that wire the leaves themselves, against the top cell: probes
aside, the same leaf instances of the same cells on the same nets."""

import glob
import os
import re

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TOP = os.path.join(ROOT, "ip", "lauvref.spice")
TWO_NODE = "rclvibd"
FOUR_NODE = "eg"


class WiringError(Exception):
    pass


# Each deck's renaming of the top's ports and its probes. A series probe is
# a voltage source that splits one net, with exactly the given leaf pin on
# one side; it is merged. A shunt probe is a current source from the given
# pin's net to ground; it is dropped.
DECKS = {
    "bench/startup.sp": {
        "rename": {"vss": "0"},
        "series": {"vcorebat": "xcore.vbat", "voffset": "xota.inp",
                   "vsense": "xstartup.vg", "vseed": "xstartup.x",
                   "vjoin": "xstartup.d"},
        "shunt": {},
    },
    "bench/loop.sp": {
        "rename": {"vss": "0"},
        "series": {"vinject": "xota.out"},
        "shunt": {"iinject": "xcore.vg"},
    },
    "bench/vbat_step.sp": {
        "rename": {"vss": "0"},
        "series": {"vcorebat": "xcore.vbat"},
        "shunt": {},
    },
    "bench/restart.sp": {
        "rename": {"vss": "0"},
        "series": {"vcorebat": "xcore.vbat"},
        "shunt": {"bpull": "xcore.vg"},
    },
    "bench/vdd18_absent.sp": {
        "rename": {"vss": "0"},
        "series": {"vcorebat": "xcore.vbat"},
        "shunt": {},
    },
}


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise WiringError("cannot read %s: %s" % (path, err))


def logical_lines(text):
    """Statements with continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = re.split(r"\s\$(?:\s|$)|;", raw, 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise WiringError("continuation with nothing to continue")
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def node(name):
    return "0" if name == "gnd" else name


def element(line):
    """(name, kind, nets, cell) of one element line."""
    words = re.sub(r"\s*=\s*", "=", line.lower()).split()
    name, kind = words[0], words[0][0]
    if kind == "x":
        plain = [w for w in words[1:] if "=" not in w and w != "params:"]
        if len(plain) < 2:
            raise WiringError("instance without nets or cell: %r" % line)
        return name, kind, [node(n) for n in plain[:-1]], plain[-1]
    count = 2 if kind in TWO_NODE else 4 if kind in FOUR_NODE else None
    if count is None or len(words) < count + 1:
        raise WiringError("element not read: %r" % line)
    return name, kind, [node(n) for n in words[1:count + 1]], None


def cell_ports():
    """Port names of every subcircuit defined in ip/."""
    ports = {}
    for path in sorted(glob.glob(os.path.join(ROOT, "ip", "*.spice"))):
        for line in logical_lines(read(path)):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports[words[1]] = [w for w in words[2:] if "=" not in w]
    return ports


def parse_top(text, name="lauvref"):
    """(ports, {instance: (cell, nets)}) of the top subcircuit."""
    ports, instances, inside = None, {}, False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            ports, inside = [node(w) for w in words[2:]], True
        elif words[0] == ".ends" and inside:
            return ports, instances
        elif inside:
            label, kind, nets, cell = element(line)
            if kind != "x":
                raise WiringError("top cell holds more than instances: %r" % line)
            instances[label] = (cell, nets)
    raise WiringError("no complete .subckt %s" % name)


def parse_deck(text, include_root=ROOT):
    """({instance: (cell, nets)}, [(name, kind, nets)]) of a deck's top level;
    includes under $ROOT are read in, the top cell's own include is left out."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise WiringError("the deck has no title line")
    instances, others, in_control = {}, [], False
    for line in logical_lines("\n".join(lines[1:])):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word in (".include", ".inc"):
            path = line.split(None, 1)[1].strip("'\" ").replace("$ROOT", include_root)
            if os.path.abspath(path) == os.path.abspath(TOP):
                continue
            more_instances, more_others = parse_deck("included\n" + read(path), include_root)
            instances.update(more_instances)
            others += more_others
        elif word.startswith(".subckt"):
            raise WiringError("a deck defines its own subcircuit: %r" % line)
        elif word.startswith("."):
            continue
        else:
            label, kind, nets, cell = element(line)
            if label in instances or any(label == o[0] for o in others):
                raise WiringError("%s appears twice" % label)
            if kind == "x":
                instances[label] = (cell, nets)
            else:
                others.append((label, kind, nets))
    if in_control:
        raise WiringError(".control with no .endc")
    return instances, others


class Nets:
    """Union of nets joined by series probes."""

    def __init__(self):
        self.parent = {}

    def root(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, a, b):
        self.parent[self.root(b)] = self.root(a)


def check(deck_text, top_text, rename, series, shunt):
    """Raise WiringError where the deck's wiring, probes aside, is not the top's."""
    ports = cell_ports()
    top_ports, top = parse_top(top_text)
    instances, others = parse_deck(deck_text)

    if sorted(instances) != sorted(top):
        raise WiringError("leaf instances %s, the top has %s" % (sorted(instances), sorted(top)))
    pins = {}
    for label, (cell, nets) in instances.items():
        if cell != top[label][0]:
            raise WiringError("%s is a %s, the top's is a %s" % (label, cell, top[label][0]))
        if cell not in ports or len(ports[cell]) != len(nets):
            raise WiringError("%s: %d nets for cell %s" % (label, len(nets), cell))
        for port, net in zip(ports[cell], nets):
            pins["%s.%s" % (label, port)] = net

    probes = dict((name, nets) for name, kind, nets in others if name in series or name in shunt)
    for name in list(series) + list(shunt):
        if name not in probes:
            raise WiringError("probe %s is missing" % name)
    drivers = [(name, nets) for name, kind, nets in others if name not in probes]

    # each series probe against the others merged
    for name, pin in series.items():
        merged = Nets()
        for other in series:
            if other != name:
                merged.join(*probes[other])
        sides = [merged.root(n) for n in probes[name]]
        if sides[0] == sides[1]:
            raise WiringError("probe %s is shorted" % name)
        held = [sorted(p for p, n in pins.items() if merged.root(n) == side) for side in sides]
        loaded = [any(merged.root(n) == side for _, d in drivers for n in d) for side in sides]
        if not any(held[i] == [pin] and not loaded[i] and held[1 - i] for i in (0, 1)):
            raise WiringError("probe %s is not in series with %s alone: %s | %s"
                              % (name, pin, held[0], held[1]))

    joined = Nets()
    for name in series:
        joined.join(*probes[name])
    for name, pin in shunt.items():
        ends = sorted(joined.root(n) for n in probes[name])
        if ends != sorted([joined.root(pins[pin]), joined.root("0")]):
            raise WiringError("probe %s is not from %s to ground" % (name, pin))

    # one to one between the top's nets and the deck's, ports renamed
    forward, back = {}, {}
    for port in top_ports:
        forward[port] = joined.root(rename.get(port, port))
    for label, (cell, top_nets) in top.items():
        for port, top_net in zip(ports[cell], top_nets):
            deck_net = joined.root(pins["%s.%s" % (label, port)])
            if forward.setdefault(top_net, deck_net) != deck_net:
                raise WiringError("%s.%s is on %s, where the top's %s is on %s"
                                  % (label, port, deck_net, top_net, forward[top_net]))
    for top_net, deck_net in forward.items():
        if back.setdefault(deck_net, top_net) != top_net:
            raise WiringError("the top's %s and %s are both the deck's %s"
                              % (back[deck_net], top_net, deck_net))

    inner = set(back) - set(forward[p] for p in top_ports)
    for name, terminals in drivers:
        touched = sorted(set(joined.root(n) for n in terminals) & inner)
        if touched:
            raise WiringError("%s touches the top's inner net %s" % (name, ", ".join(touched)))


def check_deck(path, deck_text=None, top_text=None):
    spec = DECKS[path]
    deck_text = read(os.path.join(ROOT, path)) if deck_text is None else deck_text
    top_text = read(TOP) if top_text is None else top_text
    check(deck_text, top_text, spec["rename"], spec["series"], spec["shunt"])


def edited(text, old, new):
    """text with old replaced once; old must be there."""
    assert text.count(old) == 1, "the case expects %r once" % old
    return text.replace(old, new)


def deck(path):
    return read(os.path.join(ROOT, path))


@pytest.mark.parametrize("path", sorted(DECKS))
def test_deck_is_wired_as_the_top(path):
    check_deck(path)


STARTUP_FAULTS = [
    ("swapped nets at one leaf",
     "Xmux vdd18 0 tsel1 tsel0 vref vbe vptat atest",
     "Xmux vdd18 0 tsel1 tsel0 vref vptat vbe atest", "xmux"),
    ("leaf missing",
     "Xtrim t6 t5 t4 t3 t2 t1 vptat trim5 trim4 trim3 trim2 trim1 trim0 0 lauvref_trim\n",
     "", "leaf instances"),
    ("leaf added",
     "Xmux vdd18 0 tsel1 tsel0 vref vbe vptat atest lauvref_mux\n",
     "Xmux vdd18 0 tsel1 tsel0 vref vbe vptat atest lauvref_mux\n"
     "Xmux2 vdd18 0 tsel1 tsel0 vref vbe vptat atest lauvref_mux\n", "leaf instances"),
    ("ammeter beside the pin, not in series",
     "Xstartup vbat 0 vg_startup x_startup d_startup",
     "Xstartup vbat 0 vg x_startup d_startup", "vsense is not in series"),
    ("ammeter on the wrong side",
     "Xota vbat 0 inp vbe vg x d",
     "Xota vbat 0 inp vbe vg x_startup d", "vseed is not in series"),
    ("ammeter across two nets",
     "Vseed x x_startup 0", "Vseed d x_startup 0", "xstartup.x is on d"),
    ("probe missing",
     "Vseed x x_startup 0\n", "Rseed x x_startup 1\n", "probe vseed is missing"),
    ("load on an inner net",
     "Vtsel0 tsel0 0 0\n", "Vtsel0 tsel0 0 0\nRleak vg 0 1g\n", "inner net vg"),
    ("port on another net",
     "Xmux vdd18 0 tsel1 tsel0 vref vbe vptat atest",
     "Xmux vdd18 0 tsel1 tsel0 vref vbe vptat atest2", "xmux.atest"),
    ("cell swapped",
     "Xmux vdd18 0 tsel1 tsel0 vref vbe vptat atest lauvref_mux",
     "Xmux vdd18 0 tsel1 tsel0 vref vbe vptat atest lauvref_mux2", "lauvref_mux2"),
    ("net missing at a leaf",
     "Xtrim t6 t5 t4 t3 t2 t1 vptat", "Xtrim t6 t5 t4 t3 t2 vptat", "13 nets"),
]


@pytest.mark.parametrize("what, old, new, says", STARTUP_FAULTS, ids=[f[0] for f in STARTUP_FAULTS])
def test_startup_deck_changed_fails(what, old, new, says):
    text = edited(deck("bench/startup.sp"), old, new)
    with pytest.raises(WiringError, match=says):
        check_deck("bench/startup.sp", deck_text=text)


LOOP_FAULTS = [
    ("break on the wrong side",
     "Xota vbat 0 vb vbe vg_ota x d", "Xota vbat 0 vb vbe vg x d", "vinject is not in series"),
    ("injection into another net",
     "Iinject 0 vg", "Iinject 0 vbe", "iinject is not from"),
    ("injection as a voltage source",
     "Iinject 0 vg DC 0 AC 0", "Vinject2 0 vg DC 0 AC 0", "probe iinject is missing"),
    ("swapped nets at one leaf",
     "Xcore vbat 0 vg vbe vb vptat", "Xcore vbat 0 vg vb vbe vptat", "top.s vb is on vbe"),
]


@pytest.mark.parametrize("what, old, new, says", LOOP_FAULTS, ids=[f[0] for f in LOOP_FAULTS])
def test_loop_deck_changed_fails(what, old, new, says):
    text = edited(deck("bench/loop.sp"), old, new)
    with pytest.raises(WiringError, match=says):
        check_deck("bench/loop.sp", deck_text=text)


OTHER_DECK_FAULTS = [
    ("step deck, ammeter on the amplifier's supply", "bench/vbat_step.sp",
     "Xota vbat 0 vb vbe vg x d", "Xota vbat_core 0 vb vbe vg x d", "vcorebat is not in series"),
    ("step deck, load on an inner net", "bench/vbat_step.sp",
     "Rload vref 0", "Rload vb 0", "inner net vb"),
    ("restart deck, pull on another net", "bench/restart.sp",
     "Bpull 0 vg", "Bpull 0 vbe", "bpull is not from"),
    ("restart deck, pull from the supply", "bench/restart.sp",
     "Bpull 0 vg", "Bpull vbat vg", "bpull is not from"),
    ("absent deck, mux on the supply side of the rail's resistor", "bench/vdd18_absent.sp",
     "Xmux vdd18 0 tsel1 tsel0", "Xmux vdd18_source 0 tsel1 tsel0", "xmux.vdd18 is on vdd18_source"),
    ("absent deck, trim bits swapped", "bench/vdd18_absent.sp",
     "trim5 trim4 trim3 trim2 trim1 trim0 0 lauvref_trim",
     "trim4 trim5 trim3 trim2 trim1 trim0 0 lauvref_trim", "xtrim.trim5"),
]


@pytest.mark.parametrize("what, path, old, new, says", OTHER_DECK_FAULTS,
                         ids=[f[0] for f in OTHER_DECK_FAULTS])
def test_other_deck_changed_fails(what, path, old, new, says):
    text = edited(deck(path), old, new)
    with pytest.raises(WiringError, match=says):
        check_deck(path, deck_text=text)


def test_two_nets_joined_at_every_leaf_fails():
    text = edited(deck("bench/startup.sp"), "vref t6 t5 t4 t3 t2 t1 lauvref_core",
                  "vref t6 t5 t4 t3 t2 t2 lauvref_core")
    text = edited(text, "Xtrim t6 t5 t4 t3 t2 t1 vptat", "Xtrim t6 t5 t4 t3 t2 t2 vptat")
    with pytest.raises(WiringError, match="t2 and t1 are both the deck.s t2"):
        check_deck("bench/startup.sp", deck_text=text)


@pytest.mark.parametrize("path", sorted(DECKS))
def test_top_changed_under_the_decks_fails(path):
    top = edited(read(TOP), "Xmux vdd18 vss tsel1 tsel0 vref vbe vptat atest",
                 "Xmux vdd18 vss tsel1 tsel0 vref vptat vbe atest")
    with pytest.raises(WiringError, match="xmux"):
        check_deck(path, top_text=top)


@pytest.mark.parametrize("what, text, says", [
    ("no title", "", "title"),
    ("unread element", "title\nQ1 c b e npn\n", "not read"),
    ("open control", "title\n.control\nop\n", "no .endc"),
    ("missing include", "title\n.include $ROOT/bench/no_such_fixture.spice\n", "cannot read"),
    ("no leaves", "title\nVBAT vbat 0 3.3\n", "leaf instances"),
])
def test_garbled_deck_fails(what, text, says):
    with pytest.raises(WiringError, match=says):
        check_deck("bench/startup.sp", deck_text=text)


def test_top_without_its_subcircuit_fails():
    with pytest.raises(WiringError, match="no complete"):
        check_deck("bench/loop.sp", top_text="* lauvref\n.subckt lauvref vbat vss\n")
