#!/usr/bin/env python3
"""Types out ip/lauvref_startup.spice: a copy of the branch current lifts s
across a poly resistor, the detector pulls n down against a poly pull-up, and
n drives a long seed pull-down on vg."""

import sys

SENSE_UNITS = 15      # res_xhigh_po_0p35 l=90, 0.66 MOhm each: 10 MOhm, 1 V at 0.1 uA
PULLUP_UNITS = 30     # 20 MOhm from VBAT to n
SEED_FINGERS = 5      # W=0.42 L=20 in series, L = 100 in all


def chain(name, top, bottom, count, prefix, reason):
    nodes = [top] + [f"{prefix}{i}" for i in range(1, count)] + [bottom]
    lines = []
    for i in range(count):
        line = f"X{name}_{i} {nodes[i]} {nodes[i + 1]} vss sky130_fd_pr__res_xhigh_po_0p35 l=90"
        lines.append(f"{line} $ {reason}" if i == 0 else line)
    return lines


def main():
    out = ["* lauvref_startup: sense-and-release start-up, typed out by ip/gen_startup.py",
           ".subckt lauvref_startup vbat vss vg", ""]

    out.append("* sense: half a mirror string, 0.1 uA when running")
    out.append("XMS_a sa vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 "
               "ad=1.160 as=1.160 pd=8.58 ps=8.58")
    out.append("XMS_b s vg sa vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 "
               "ad=1.160 as=1.160 pd=8.58 ps=8.58")
    out += chain("RS", "s", "vss", SENSE_UNITS, "rs",
                 "10 MOhm tracks R2, so s is 1 V at the running current at every corner")
    out.append("")

    out.append("* detector against a poly pull-up: n falls as the copy lifts s")
    out.append("XMD n s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 "
               "ad=0.580 as=0.580 pd=4.58 ps=4.58 $ aimed to release near 70% of the running current at tt, later at slow_cold")
    out += chain("RN", "vbat", "n", PULLUP_UNITS, "rn",
                 "20 MOhm, 0.1 to 0.2 uA only while the detector holds n low")
    out.append("")

    out.append("* seed pull-down on vg, tapered by n")
    nodes = ["vg"] + [f"p{i}" for i in range(1, SEED_FINGERS)] + ["vss"]
    for i in range(SEED_FINGERS):
        line = (f"XMP_{i} {nodes[i]} n {nodes[i + 1]} vss sky130_fd_pr__nfet_g5v0d10v5 "
                f"w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42")
        out.append(f"{line} $ long, 0.3 to 0.7 uA at most" if i == 0 else line)
    out.append("")

    out.append("* delay on n: with the amplifier still slewing, seed and amplifier pull-up")
    out.append("* made a 6 us relaxation oscillation at ss, -40 C, 3.6 V; 20 MOhm x 1 pF")
    out.append("* holds the seed off for about 20 us after a release")
    out.append("XCN n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22")
    out.append("")
    out.append("* power-up hold of vg")
    out.append("XCH vbat vg sky130_fd_pr__cap_mim_m3_1 w=20 l=20")
    out.append("")
    out.append("* estimated wire loads")
    out.append("Cw_s s vss 5f")
    out.append("Cw_n n vss 3f")
    out.append(".ends lauvref_startup")

    path = sys.argv[1] if len(sys.argv) > 1 else "ip/lauvref_startup.spice"
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
