#!/usr/bin/env python3
"""Types out ip/lauvref_startup.spice: a copy of the branch current lifts s
across a poly resistor, the detector pulls n down, and while n is high a seed
current into a replica clamp charges the amplifier's first-stage output x
through the clamp's switch."""

import sys

SENSE_UNITS = 72      # res_xhigh_po_0p35 l=90, 0.66 MOhm each: 48 MOhm from s to ground
PULLUP_UNITS = 8      # 5.3 MOhm from the pull-up switch to n
SEED_UNITS = 5        # 3.3 MOhm of seed degeneration
SEED_LAG_UNITS = 5    # 3.3 MOhm from n to the seed's gate
SEED_COPIES = 18      # seed mirror outputs into the replica clamp
CLAMP_FINGERS = 12    # replica clamp, W8 L20 each


def chain(name, top, bottom, count, prefix, reason):
    nodes = [top] + [f"{prefix}{i}" for i in range(1, count)] + [bottom]
    lines = []
    for i in range(count):
        line = f"X{name}_{i} {nodes[i]} {nodes[i + 1]} vss sky130_fd_pr__res_xhigh_po_0p35 l=90"
        lines.append(f"{line} $ {reason}" if i == 0 else line)
    return lines


def main():
    out = ["* lauvref_startup: sense-and-release start-up, typed out by ip/gen_startup.py",
           ".subckt lauvref_startup vbat vss vg x d", ""]

    out.append("* sense: half a mirror string, 0.1 uA when running")
    out.append("* 48 MOhm puts s above VBAT's top at the running current, so the copy runs")
    out.append("* in triode with s about 0.1 V under VBAT and the pull-up switch off")
    out.append("XMS_a sa vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 "
               "ad=1.160 as=1.160 pd=8.58 ps=8.58")
    out.append("XMS_b s vg sa vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 "
               "ad=1.160 as=1.160 pd=8.58 ps=8.58")
    out += chain("RS", "s", "vss", SENSE_UNITS, "rs", "VBAT/48 MOhm when running")
    out.append("")

    out.append("* detector on s: n falls once the copy lifts s far enough for this long, narrow")
    out.append("* device to outpull RN. It conducts from one threshold on, before the pull-up's")
    out.append("* switch turns off at VBAT less one threshold, so n is never left floating.")
    out.append("* A W2 L2 detector let go at a fifth of the running copy, and so took a core")
    out.append("* held low by 30 pF on vbe (tsel 2 from a pin at 0 V) for a running one")
    out.append("XMD n s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 "
               "ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak against RN: lets go near half the running copy")
    out.append("* pull-up on n, switched off by s once the core runs")
    out.append("XMRS rt s vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 "
               "ad=0.580 as=0.580 pd=4.58 ps=4.58 $ on only while s is low")
    out += chain("RN", "rt", "n", PULLUP_UNITS, "rn", "5.3 MOhm, up to 0.4 uA while seeding only")
    out.append("")

    out.append("* seed: n is clamped at two thresholds, so the degenerated seed carries about")
    out.append("* one threshold over 3.3 MOhm at every VBAT; a PMOS mirror feeds 18 times that into r")
    out.append("XMC_0 n n c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58")
    out.append("XMC_1 c1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58")
    out.append("XMP k ng sd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58")
    out.append("* the seed's gate follows n through 3.3 MOhm x 1 pF, so that a release hands")
    out.append("* over in a few us")
    out += chain("RG", "n", "ng", SEED_LAG_UNITS, "rg", "gate lag")
    out.append("XCS ng vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22")
    out += chain("RSD", "sd", "vss", SEED_UNITS, "rsd", "one threshold over 3.3 MOhm in the seed")
    out.append("XMK k k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58")
    for i in range(SEED_COPIES):
        out.append(f"XMX_{i} r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 "
                   "ad=0.580 as=0.580 pd=4.58 ps=4.58" + (" $ 18 copies of the seed into the clamp" if i == 0 else ""))
    out.append("")

    out.append("* replica clamp: the seed flows into a diode of the output stage's own L20")
    out.append("* devices, and x follows it through XMQ while seeding. x then sits 45 to 60 mV")
    out.append("* over its running level, so the mirror carries 1.5 to 2 times its running")
    out.append("* current and a 10 pF load on vref charges in time. XMQ cuts the seed off x")
    out.append("* as it opens the clamp: with the seed into x itself, the seed's tail went on")
    out.append("* charging x after the clamp let go, and VREF rose above 1 V at its light load")
    out.append("XMQ x ng r vss sky130_fd_pr__nfet_05v0_nvt w=10 l=8 ad=2.900 as=2.900 pd=20.58 ps=20.58 "
               "$ native like XMJ; the clamp and the seed let go of x together")
    for i in range(CLAMP_FINGERS):
        out.append(f"XMR_{i} r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 "
                   "ad=2.320 as=2.320 pd=16.58 ps=16.58"
                   + (" $ 12 x W8 L20 against 18 seed copies" if i == 0 else ""))
    out.append("* d joins x while seeding, so that the load's diode side starts at its running")
    out.append("* level too: charged from zero by the tail, it lagged x by 30 us and x rose")
    out.append("XMJ x ng d vss sky130_fd_pr__nfet_05v0_nvt w=10 l=8 ad=2.900 as=2.900 pd=20.58 ps=20.58 "
               "$ native, threshold near 0 V: on with ng 0.75 V over x and d, off with ng at 0 V under them")
    out.append("")
    out.append("* estimated wire loads")
    for node, farad in (("s", 5), ("n", 3), ("rt", 2), ("k", 2), ("sd", 2), ("ng", 2), ("r", 3)):
        out.append(f"Cw_{node} {node} vss {farad}f")
    out.append(".ends lauvref_startup")

    path = sys.argv[1] if len(sys.argv) > 1 else "ip/lauvref_startup.spice"
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
