"""Draws the lauvref_core layout into build/layout/lauvref_core.gds from ip/core_units.py."""

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "ip"))
import core_units as units  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PNP_GDS = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp",
                       "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")
OUT = os.path.join(ROOT, "build/layout/lauvref_core.gds")

# kit layers, sky130A.lyp
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "hvi": (75, 20), "poly": (66, 20), "polyres": (66, 13), "urpm": (79, 20), "npc": (95, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "boundary": (235, 4),
}

GRID = 0.005
CHANNEL_NETS = ["vss", "vbat", "vg", "vbe", "vb", "vref", "vptat", "t6", "t5", "t4", "t3", "t2", "t1"]
CHANNEL_PITCH = 1.0
CHANNEL_WIDTH = 0.5
BLOCK_X = len(CHANNEL_NETS) * CHANNEL_PITCH + 3.0
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
RES_PITCH = 1.2
HEAD = 2.08          # poly past the body at each end, as the kit draws res_xhigh_po_0p69
MOS_GAP = 4.0        # room for a vg contact and an n-tap between columns
MOS_END = 0.6        # source, drain and middle diffusion, gate to gate
PNP_PITCH = 6.44     # collector taps of neighbours touch, wells 1.27 apart
PNP_SIZE = 6.7
RING_WIDTH = 0.6     # p-tap rings on vss
RING_GAP = 0.5       # inner edge past a row's tracks or urpm, so the psdm edges are 0.38 apart
WELL_GAP = 0.6       # p-tap to the 5 V well
WELL_MARGIN = 2.0    # every well this far inside the boundary
CAP_SURROUND = 0.14  # met3 past capm
CAP_VIA_PITCH = 2.0  # via3 grid on capm
RING_X = BLOCK_X - 0.4 - WELL_GAP - RING_WIDTH


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.read(PNP_GDS)
        self.pnp = self.layout.cell("sky130_fd_pr__pnp_05v5_W3p40L3p40")
        self.top = self.layout.create_cell("lauvref_core")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        # (net, y, x_end): met2 tracks that run to the net's channel line
        self.exports = []

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cut(self, x, y, cut, size, lower, upper, pad):
        self.square(cut, x, y, size)
        self.square(lower, x, y, pad)
        self.square(upper, x, y, pad)

    def mcon(self, x, y):
        self.cut(x, y, "mcon", 0.17, "li", "met1", 0.33)

    def via(self, x, y):
        self.cut(x, y, "via", 0.15, "met1", "met2", 0.32)

    def via2(self, x, y):
        self.cut(x, y, "via2", 0.2, "met2", "met3", 0.4)

    def via3(self, x, y):
        self.cut(x, y, "via3", 0.2, "met3", "met4", 0.4)

    def poly_contact(self, x, y):
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.mcon(x, y)

    def licon_row(self, x1, x2, y, pitch=0.5):
        count = int((x2 - x1 - 0.17) / pitch) + 1
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.square("licon", start + k * pitch, y, 0.17)

    def mcon_row(self, x1, x2, y, pitch=0.5):
        count = int((x2 - x1 - 0.17) / pitch) + 1
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.square("mcon", start + k * pitch, y, 0.17)

    def track(self, x1, x2, y):
        self.box("met2", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)

    def export(self, net, x, y, via=True):
        if via:
            self.via(x, y)
        self.exports.append((net, y, x))

    def tap_rings(self, rings):
        """p-tap rings, RING_WIDTH inside each outer box, strapped to vss at the left end of each side.

        Contacts sit on a fixed 0.5 um grid along each side's centre line, so
        rings that share a side put their contacts in the same places."""
        dbu = self.layout.dbu
        region = db.Region()
        for x1, y1, x2, y2 in rings:
            outer = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
            inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
            region += db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
        region.merge()
        for layer in ("tap", "li", "met1"):
            self.top.shapes(self.index[layer]).insert(region)
        self.top.shapes(self.index["psdm"]).insert(region.sized(int(round(0.125 / dbu))))

        candidates, straps = [], set()
        for x1, y1, x2, y2 in rings:
            for y in (y1 + RING_WIDTH / 2, y2 - RING_WIDTH / 2):
                candidates += [(0.5 * k, y) for k in range(int(x1 / 0.5), int(x2 / 0.5) + 2)]
                straps.add((snap(x1 + RING_WIDTH / 2), snap(y)))
            for x in (x1 + RING_WIDTH / 2, x2 - RING_WIDTH / 2):
                candidates += [(x, 0.5 * k) for k in range(int(y1 / 0.5), int(y2 / 0.5) + 2)]
        placed = []
        for x, y in candidates:
            enclosure = db.DBox(x - 0.205, y - 0.205, x + 0.205, y + 0.205).to_itype(dbu)
            if not (db.Region(enclosure) - region).is_empty():
                continue
            if any(max(abs(x - a), abs(y - b)) < 0.45 for a, b in placed):
                continue
            placed.append((x, y))
            self.square("licon", x, y, 0.17)
            self.square("mcon", x, y, 0.17)
        for x, y in sorted(straps):
            self.export("vss", x, y)

    # resistor units

    def resistor(self, x, top, length):
        """One res_xhigh_po_0p69 unit centred on x, body from top down by length."""
        half = units.RES_WIDTH / 2
        bottom = top - length
        self.box("poly", x - half, bottom - HEAD, x + half, top + HEAD)
        self.box("polyres", x - half, bottom, x + half, top)
        for sign, edge in ((1, top), (-1, bottom)):
            self.box("licon", x - 0.095, edge, x + 0.095, edge + sign * 2.0)
            self.box("li", x - half, edge - sign * 0.08, x + half, edge + sign * HEAD)
            self.box("met1", x - 0.295, edge - sign * 0.055, x + 0.295, edge + sign * 2.05)
            for row in range(4):
                for column in (-0.18, 0.18):
                    self.square("mcon", x + column, edge + sign * (0.3 + 0.46 * row), 0.17)

    def resistor_row(self, x0, top, row):
        """row: [chain, unit, length, top net, bottom net] a unit, left to right.

        Each end goes up or down on a met1 stub to a met2 track: one track a
        side for each chain's links (nets link:CHAIN:K), one for each net that
        leaves for the channel. Returns the y span of the row and its tracks."""
        lowest = top - max(item[2] for item in row)
        columns = [x0 + RES_PITCH * (k + 0.5) for k in range(len(row))]
        for x, (_, _, length, _, _) in zip(columns, row):
            self.resistor(x, top, length)

        # implants over the whole row
        left, right = columns[0] - 0.345, columns[-1] + 0.345
        self.box("psdm", left - 0.11, lowest - HEAD - 0.11, right + 0.11, top + HEAD + 0.11)
        self.box("npc", left - 0.095, lowest - HEAD - 0.095, right + 0.095, top + HEAD + 0.095)
        self.box("urpm", left - 0.29, lowest - HEAD - 0.2, right + 0.29, top + HEAD + 0.2)

        ends = {"top": [], "bottom": []}
        for x, (_, _, length, top_net, bottom_net) in zip(columns, row):
            ends["top"].append((x, top + HEAD - 0.1, top_net))
            ends["bottom"].append((x, top - length - HEAD + 0.1, bottom_net))

        spans = {}
        for side, sign, edge in (("top", 1, top + HEAD), ("bottom", -1, lowest - HEAD)):
            links = sorted({net for _, _, net in ends[side] if net.startswith("link:")})
            chains = sorted({net.split(":")[1] for net in links})
            leaving = [net for net in CHANNEL_NETS if any(n == net for _, _, n in ends[side])]
            levels = {net: edge + sign * (0.9 + TRACK_PITCH * k) for k, net in enumerate(chains + leaving)}
            for net in links:
                levels[net] = levels[net.split(":")[1]]
            for x, y, net in ends[side]:
                if net == "dummy":
                    continue
                level = levels[net]
                self.box("met1", x - 0.15, y, x + 0.15, level)
                if net in links:
                    self.via(x, level)
                else:
                    self.export(net, x, level)
            for net in links:
                xs = [x for x, _, n in ends[side] if n == net]
                self.track(min(xs), max(xs), levels[net])
            spans[side] = edge + sign * (0.9 + TRACK_PITCH * len(chains + leaving))

        # dummies: both heads on one met1 strip, the top one on vss
        for x, (chain, _, length, _, _) in zip(columns, row):
            if chain == "dummy":
                self.box("met1", x - 0.295, top - length - HEAD + 0.03, x + 0.295, top + HEAD - 0.03)
        return spans["bottom"], spans["top"]


def interleave(counts):
    """Common-centroid order: each kind spread evenly over a half row, the
    other half its mirror, a kind's odd unit in the middle."""
    half = []
    for kind, count in counts:
        half += [((k + 0.5) / (count // 2), kind) for k in range(count // 2)]
    half = [kind for _, kind in sorted(half, key=lambda item: item[0])]
    middle = [kind for kind, count in counts if count % 2]
    return half + middle + half[::-1]


def chain_units(name, lengths, start, end):
    """Units of a series chain with their end nets; links alternate bottom, top."""
    out = []
    count = len(lengths)
    for unit, length in enumerate(lengths):
        nets = {"top": None, "bottom": None}
        if unit > 0:
            nets["bottom" if (unit - 1) % 2 == 0 else "top"] = f"link:{name}:{unit - 1}"
        if unit < count - 1:
            nets["bottom" if unit % 2 == 0 else "top"] = f"link:{name}:{unit}"
        if unit == 0:
            nets["top"] = start
        if unit == count - 1:
            nets["bottom" if nets["top"] else "top"] = end
        out.append([name, unit, length, nets["top"], nets["bottom"]])
    return out


def place(order, chains, dummy_length, dummies):
    """Row of units: dummies at both ends, chains in the interleaved order,
    and a full-length dummy on each side of a short unit."""
    queues = {name: list(items) for name, items in chains.items()}
    dummy = lambda: ["dummy", 0, dummy_length, "vss", "dummy"]  # noqa: E731
    row = [dummy() for _ in range(dummies // 2)]
    for kind in order:
        row.append(queues[kind].pop(0))
    row += [dummy() for _ in range(dummies - dummies // 2)]
    assert not any(queues.values())

    placed = []
    for k, item in enumerate(row):
        short = item[0] != "dummy" and item[2] < dummy_length
        if short and placed[-1][0] != "dummy":
            placed.append(dummy())
        placed.append(item)
        if short and row[k + 1][0] != "dummy":
            placed.append(dummy())
    return placed


def main_row():
    chains = {
        "R1A": chain_units("R1A", units.R1A, "vbe", "vss"),
        "R1B": chain_units("R1B", units.R1B, "vb", "vss"),
        "R2": chain_units("R2", units.R2, "vref", "vss"),
        "R0": chain_units("R0", units.R0_FIXED, "vb", "t6"),
    }
    order = interleave([(name, len(items)) for name, items in chains.items()])
    row = place(order, chains, units.BIG_UNIT, units.RES_DUMMIES)
    assert sum(chain == "dummy" for chain, *_ in row) == units.RES_DUMMIES + units.SIDE_DUMMIES

    # bodies are top-aligned, so a neighbour at least as long covers a unit's whole side
    for k, (chain, _, length, _, _) in enumerate(row):
        if chain != "dummy":
            assert row[k - 1][2] >= length and row[k + 1][2] >= length, (chain, k)
    return row


def trim_row():
    taps = ["vptat", "t1", "t2", "t3", "t4", "t5", "t6"]
    chains = {"RS0": []}
    for unit in range(units.TRIM_PARALLEL):
        chains["RS0"] += chain_units(f"RS0_{unit}", [units.TRIM_UNIT], "t1", "vptat")
    for segment, count in enumerate(units.TRIM_SERIES, start=1):
        chains[f"RS{segment}"] = chain_units(f"RS{segment}", [units.TRIM_UNIT] * count,
                                             taps[segment + 1], taps[segment])
    order = interleave([(name, len(items)) for name, items in chains.items()])
    return place(order, chains, units.TRIM_UNIT, units.TRIM_DUMMIES)


# pnp array

def pnp_block(drawing, x0, y0, track_floor):
    """3x3 pnp cells, Q1 (vbe) in the centre, in a p-tap ring. Returns (right, top)."""
    assert units.Q2_UNITS == 8
    origin = lambda i, j: (x0 + i * PNP_PITCH, y0 + j * PNP_PITCH)  # noqa: E731
    for i in range(3):
        for j in range(3):
            x, y = origin(i, j)
            drawing.top.insert(db.DCellInstArray(drawing.pnp.cell_index(), db.DTrans(db.DVector(x, y))))
            # base ring to collector ring
            drawing.box("li", x + 0.5, y + 3.15, x + 1.1, y + 3.55)

    # vptat: the eight outer emitters in a C, open between (2,0) and (2,1)
    emitter = lambda i, j: (origin(i, j)[0] + 3.35, origin(i, j)[1] + 3.35)  # noqa: E731
    for a, b in (((0, 0), (1, 0)), ((1, 0), (2, 0)), ((0, 0), (0, 1)), ((0, 1), (0, 2)),
                 ((0, 2), (1, 2)), ((1, 2), (2, 2)), ((2, 2), (2, 1))):
        (xa, ya), (xb, yb) = emitter(*a), emitter(*b)
        drawing.box("met1", xa - 0.5, ya - 0.5, xb + 0.5, yb + 0.5)

    size = 2 * PNP_PITCH + PNP_SIZE
    right, top = x0 + size, y0 + size

    # p-tap ring over the outer collector taps
    for x1, y1, x2, y2 in ((x0 - 0.6, y0 - 0.6, right + 0.6, y0 + 0.4), (x0 - 0.6, top - 0.4, right + 0.6, top + 0.6),
                           (x0 - 0.6, y0 - 0.6, x0 + 0.4, top + 0.6), (right - 0.4, y0 - 0.6, right + 0.6, top + 0.6)):
        drawing.box("tap", x1, y1, x2, y2)
        drawing.box("li", x1, y1, x2, y2)
        drawing.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    for k in range(1, 18):
        for x, y in ((x0 - 0.2 + k * 1.1, y0 - 0.2), (x0 - 0.2 + k * 1.1, top + 0.2),
                     (x0 - 0.2, y0 - 0.2 + k * 1.1), (right + 0.2, y0 - 0.2 + k * 1.1)):
            drawing.square("licon", x, y, 0.17)

    first = max(top + 2.0, track_floor)
    tracks = {"vss": first, "vptat": first + TRACK_PITCH, "vbe": first + 2 * TRACK_PITCH}

    # vss from the ring's top side
    xs, _ = emitter(1, 2)
    drawing.mcon_row(xs - 2.0, xs + 2.0, top + 0.2)
    drawing.box("met1", xs - 2.0, top + 0.05, xs + 2.0, top + 0.35)
    drawing.box("met1", xs - 0.15, top + 0.05, xs + 0.15, tracks["vss"])
    drawing.export("vss", xs, tracks["vss"])

    # vptat up from the top-left emitter
    xv, yv = emitter(0, 2)
    drawing.box("met1", xv - 0.25, yv, xv + 0.25, tracks["vptat"])
    drawing.export("vptat", xv, tracks["vptat"])

    # vbe from the centre emitter, out between (2,0) and (2,1), then up outside the ring
    xq, yq = emitter(1, 1)
    yb = y0 + PNP_PITCH
    xo = right + 1.6
    drawing.box("met1", xq - 0.4, yb - 0.4, xq + 0.4, yq)
    drawing.box("met1", xq - 0.4, yb - 0.4, xo + 0.4, yb + 0.4)
    drawing.box("met1", xo - 0.4, yb - 0.4, xo + 0.4, tracks["vbe"])
    drawing.export("vbe", xo, tracks["vbe"])
    return xo + 0.4, tracks["vbe"] + 0.5


# mirror

def mirror_block(drawing, x0, y0):
    """PMOS strings as columns, M1 M2 M3 M3 M2 M1 between dummy columns. Returns (right, top)."""
    width, length = units.FINGER_W, units.FINGER_L
    order = []
    for string in range(units.STRINGS):
        devices = units.MIRROR_DEVICES if string % 2 == 0 else units.MIRROR_DEVICES[::-1]
        order += [drain for _, drain in devices]
    assert units.MOS_DUMMIES == 4
    order = ["dummy"] + order + ["dummy"]

    drain_nets = [net for _, net in units.MIRROR_DEVICES]
    tracks = {net: y0 + TRACK_PITCH * k for k, net in enumerate(["vg"] + drain_nets[::-1])}
    bottom = y0 + TRACK_PITCH * len(tracks) + 1.5

    # diffusion levels, drain at the bottom
    drain = bottom
    gate_b = drain + MOS_END
    middle = gate_b + length
    gate_a = middle + MOS_END
    source = gate_a + length
    diff_top = source + MOS_END
    levels = {"drain": drain + MOS_END / 2, "middle": middle + MOS_END / 2, "source": source + MOS_END / 2}

    pitch = width + MOS_GAP
    lefts = [x0 + 1.6 + k * pitch for k in range(len(order))]
    right = lefts[-1] + width

    tap_bottom = diff_top + 1.0
    tap_top = tap_bottom + 0.5
    bar = (tap_bottom - 0.05, tap_top + 0.05)

    for left, net in zip(lefts, order):
        drawing.box("diff", left, drain, left + width, diff_top)
        for name, y in levels.items():
            drawing.licon_row(left + 0.2, left + width - 0.2, y)
            drawing.box("li", left + 0.2, y - 0.165, left + width - 0.2, y + 0.165)
            if name != "middle" or net == "dummy":
                drawing.mcon_row(left + 0.2, left + width - 0.2, y)
                drawing.box("met1", left + 0.2, y - 0.15, left + width - 0.2, y + 0.15)
        drawing.box("met1", left + 0.2, levels["source"] - 0.15, left + width - 0.2, bar[1])
        if net != "dummy":
            xd = left + width / 2
            drawing.box("met1", xd - 0.5, tracks[net], xd + 0.5, levels["drain"] + 0.15)
            drawing.via(xd, tracks[net])

    # dummy gates and strips, all on vbat
    for left, outward in ((lefts[0], -1), (lefts[-1], 1)):
        xc = left - 0.7 if outward < 0 else left + width + 0.7
        x_inner = left + width + 0.3 if outward < 0 else left - 0.3
        for gate in (gate_b, gate_a):
            drawing.box("poly", xc + 0.3 * outward, gate, x_inner, gate + length)
            drawing.poly_contact(xc, gate + length / 2)
        x1, x2 = (xc - 0.165, left + width - 0.2) if outward < 0 else (left + 0.2, xc + 0.165)
        for y in levels.values():
            drawing.box("met1", x1, y - 0.15, x2, y + 0.15)
        drawing.box("met1", xc - 0.165, levels["drain"] - 0.15, xc + 0.165, bar[1])

    # gates: poly a column and row, necks to contacts in the gaps, vg down the gaps
    for left in lefts:
        for gate in (gate_b, gate_a):
            drawing.box("poly", left - 0.3, gate, left + width + 0.3, gate + length)
    gates_x = [lefts[k] + width + 1.0 for k in range(1, len(order) - 2)]
    for k, xg in zip(range(1, len(order) - 2), gates_x):
        for gate in (gate_b, gate_a):
            drawing.box("poly", lefts[k] + width, gate + length / 2 - 0.3, lefts[k + 1], gate + length / 2 + 0.3)
            drawing.poly_contact(xg, gate + length / 2)
        drawing.box("met1", xg - 0.165, tracks["vg"], xg + 0.165, gate_a + length / 2 + 0.165)
        drawing.via(xg, tracks["vg"])

    # n-taps in every gap, clear of the necks: no p-diffusion is 15 um from a tap (LU.3)
    tap_low, tap_high = drain + 13.0, drain + 2 * MOS_END + 2 * length - 13.0
    for right_column in lefts[1:]:
        xt = right_column - 1.2
        drawing.box("tap", xt - 0.25, tap_low, xt + 0.25, tap_high)
        drawing.box("nsdm", xt - 0.375, tap_low - 0.125, xt + 0.375, tap_high + 0.125)
        drawing.box("li", xt - 0.25, tap_low, xt + 0.25, tap_high)
        drawing.box("met1", xt - 0.2, tap_low + 0.05, xt + 0.2, tap_high - 0.05)
        for k in range(int((tap_high - tap_low - 0.4) / 0.5) + 1):
            drawing.square("licon", xt, tap_low + 0.3 + 0.5 * k, 0.17)
            drawing.square("mcon", xt, tap_low + 0.3 + 0.5 * k, 0.17)
        drawing.via(xt, tap_high - 0.3)
        drawing.via(xt, (bar[0] + bar[1]) / 2)
        drawing.box("met2", xt - 0.15, tap_high - 0.3, xt + 0.15, (bar[0] + bar[1]) / 2)

    for net, y in tracks.items():
        xs = [lefts[k] + width / 2 for k, n in enumerate(order) if n == net]
        if net == "vg":
            xs = gates_x
        drawing.export(net, max(xs), y, via=False)

    # n-tap and vbat bar
    drawing.box("tap", lefts[0] - 1.0, tap_bottom, right + 1.0, tap_top)
    drawing.box("nsdm", lefts[0] - 1.125, tap_bottom - 0.125, right + 1.125, tap_top + 0.125)
    drawing.licon_row(lefts[0] - 0.9, right + 0.9, (tap_bottom + tap_top) / 2)
    drawing.box("li", lefts[0] - 1.0, tap_bottom, right + 1.0, tap_top)
    drawing.mcon_row(lefts[0] - 0.9, right + 0.9, (tap_bottom + tap_top) / 2)
    drawing.box("met1", lefts[0] - 1.0, bar[0], right + 1.0, bar[1])
    drawing.export("vbat", lefts[0] - 0.5, (bar[0] + bar[1]) / 2)

    # implants and wells
    for left in lefts:
        drawing.box("psdm", left - 0.2, drain - 0.2, left + width + 0.2, diff_top + 0.2)
    nwell = (lefts[0] - 2.0, drain - 1.2, right + 2.0, tap_top + 1.0)
    drawing.box("nwell", *nwell)
    drawing.box("hvi", *nwell)
    return nwell[2], nwell[3], tracks["vref"]


# vref capacitor

def vref_cap(drawing, ring, vref_track):
    """MIM capacitor right of the main row, just below the mirror's ring.

    ring is the main row's ring box. Nothing lies under the capacitor but its
    met3 bottom plate, which reaches over the ring's right side and is strapped
    down to it. The met4 top plate goes up over the ring to the mirror's vref track."""
    width, length = units.VREF_CAP_W, units.VREF_CAP_L
    left = ring[2]
    top = ring[3] - RING_WIDTH - CAP_SURROUND
    right, bottom = left + width, top - length
    drawing.box("capm", left, bottom, right, top)
    drawing.box("met4", left, bottom, right, top)
    drawing.box("met3", ring[2] - RING_WIDTH, bottom - CAP_SURROUND, right + CAP_SURROUND, top + CAP_SURROUND)

    # top plate contacts, on a grid centred in the capm
    columns, rows = int(width / CAP_VIA_PITCH), int(length / CAP_VIA_PITCH)
    for i in range(columns):
        for j in range(rows):
            x = (left + right) / 2 + (i - (columns - 1) / 2) * CAP_VIA_PITCH
            y = (bottom + top) / 2 + (j - (rows - 1) / 2) * CAP_VIA_PITCH
            drawing.square("via3", x, y, 0.2)

    # bottom plate down to the ring's right side
    x_ring = ring[2] - RING_WIDTH / 2
    for k in range(5):
        y = bottom + length * (k + 0.5) / 5
        drawing.via(x_ring, y)
        drawing.via2(x_ring, y)

    # top plate up to the vref track, via2 and via3 side by side
    x_via = left + 1.0
    drawing.box("met4", left, top, left + 2.0, vref_track + 0.3)
    drawing.box("met3", x_via - 0.7, vref_track - 0.2, x_via + 0.7, vref_track + 0.2)
    drawing.via2(x_via - 0.45, vref_track)
    drawing.via3(x_via + 0.45, vref_track)
    drawing.export("vref", x_via - 0.45, vref_track, via=False)
    return right + CAP_SURROUND


def channel(drawing):
    """A met3 line for each net at the left edge, met2 tracks in from the blocks."""
    spans = {}
    for net, y, x in drawing.exports:
        line = CHANNEL_PITCH * (CHANNEL_NETS.index(net) + 0.5)
        drawing.track(line, x, y)
        drawing.via2(line, y)
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    for net, (low, high) in spans.items():
        line = CHANNEL_PITCH * (CHANNEL_NETS.index(net) + 0.5)
        drawing.box("met3", line - CHANNEL_WIDTH / 2, low - 0.5, line + CHANNEL_WIDTH / 2, high + 1.5)
        drawing.label("met3_label", net, line, high + 1.0)


def row_ring(count, low, high):
    """Outer box of the p-tap ring round a row of count units at BLOCK_X, tracks included."""
    implant_right = BLOCK_X + RES_PITCH * count + 0.035
    return (RING_X, low - RING_GAP - RING_WIDTH, implant_right + RING_GAP + RING_WIDTH, high + RING_GAP + RING_WIDTH)


def outline(drawing):
    """Draws the boundary around everything, with every well WELL_MARGIN inside
    it, and moves its lower left corner to the origin. Returns the boundary and
    each well's margins (left, bottom, right, top) with its hvi flag."""
    dbu = drawing.layout.dbu
    wells = db.Region(drawing.top.begin_shapes_rec(drawing.index["nwell"])).merged()
    high_voltage = db.Region(drawing.top.begin_shapes_rec(drawing.index["hvi"]))
    margin = int(round(WELL_MARGIN / dbu))
    box = drawing.top.bbox()
    for well in wells.each():
        box += well.bbox().enlarged(margin, margin)
    step = int(round(GRID / dbu))
    box = db.Box(box.left // step * step, box.bottom // step * step,
                 -(-box.right // step) * step, -(-box.top // step) * step)
    drawing.top.shapes(drawing.index["boundary"]).insert(box)
    drawing.top.transform(db.Trans(db.Vector(-box.left, -box.bottom)))

    margins = []
    for well in wells.each():
        edges = well.bbox()
        gaps = [gap * dbu for gap in (edges.left - box.left, edges.bottom - box.bottom,
                                      box.right - edges.right, box.top - edges.top)]
        assert min(gaps) >= WELL_MARGIN - 1e-6
        margins.append((not high_voltage.interacting(db.Region(well)).is_empty(), gaps))
    return box.to_dtype(dbu), margins


def main():
    drawing = Drawing()

    # trim row and pnp array side by side at the bottom, the row in its own ring
    trim = trim_row()
    trim_body_top = 10.0
    trim_low, trim_high = drawing.resistor_row(BLOCK_X, trim_body_top, trim)
    trim_ring = row_ring(len(trim), trim_low, trim_high)
    pnp_x = trim_ring[2] + 1.6
    _, pnp_top = pnp_block(drawing, pnp_x, trim_low, trim_ring[3] + TRACK_PITCH)

    # main row above, in a ring
    row = main_row()
    lowest_offset = max(item[2] for item in row) + HEAD + 0.9 + TRACK_PITCH * 4
    main_ring_bottom = pnp_top + 0.5
    main_top = main_ring_bottom + RING_WIDTH + RING_GAP + lowest_offset
    main_low, main_high = drawing.resistor_row(BLOCK_X, main_top, row)
    main_ring = row_ring(len(row), main_low, main_high)

    # mirror on top, its ring sharing a side with the main row's
    well_right, well_top, vref_track = mirror_block(drawing, BLOCK_X, main_ring[3] + 0.7)
    mirror_ring = (RING_X, main_ring[3] - RING_WIDTH,
                   well_right + WELL_GAP + RING_WIDTH, well_top + WELL_GAP + RING_WIDTH)

    # vref capacitor in the corner that the mirror's width leaves
    cap_right = vref_cap(drawing, main_ring, vref_track)
    assert cap_right <= well_right + WELL_MARGIN - 0.5, "vref capacitor past the boundary"

    drawing.tap_rings([trim_ring, main_ring, mirror_ring])
    channel(drawing)
    box, margins = outline(drawing)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_libname = "lauvref_core, layout/lauvref_core.py"
    drawing.layout.write(OUT, options)
    print(f"lauvref_core: {box.width():.2f} x {box.height():.2f} um inside its boundary, {box.area():.0f} um2 "
          f"({box.area() / 1e6:.4f} mm2), written to {os.path.relpath(OUT, ROOT)}")
    for high_voltage, gaps in margins:
        if high_voltage:
            print("  5 V well inside the boundary by %.2f, %.2f, %.2f and %.2f um (left, bottom, right, top)" % tuple(gaps))
    low = [min(gaps) for high_voltage, gaps in margins if not high_voltage]
    print(f"  {len(low)} pnp wells inside the boundary by {min(low):.2f} um or more")


if __name__ == "__main__":
    main()
