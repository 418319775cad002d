#!/usr/bin/env python3
"""Types out ip/lauvref_startup.spice: a copy of the branch current lifts s
across a poly resistor, the detector pulls n down against a poly pull-up, and
n drives a seed current into the amplifier's Miller node cz."""

import sys

SENSE_UNITS = 24      # res_xhigh_po_0p35 l=90, 0.66 MOhm each: 16 MOhm, 1.6 V at 0.1 uA
PULLUP_UNITS = 30     # 20 MOhm from VBAT to n
SEED_UNITS = 5        # 3.3 MOhm of seed degeneration
SEED_LAG_UNITS = 5    # 3.3 MOhm from n to the seed's gate
LAG_UNITS = 15        # 10 MOhm from VBAT to the pull-up's gate
HOLD_UNITS = 15       # 10 MOhm from hold to ground


def chain(name, top, bottom, count, prefix, reason):
    nodes = [top] + [f"{prefix}{i}" for i in range(1, count)] + [bottom]
    lines = []
    for i in range(count):
        line = f"X{name}_{i} {nodes[i]} {nodes[i + 1]} vss sky130_fd_pr__res_xhigh_po_0p35 l=90"
        lines.append(f"{line} $ {reason}" if i == 0 else line)
    return lines


def main():
    out = ["* lauvref_startup: sense-and-release start-up, typed out by ip/gen_startup.py",
           ".subckt lauvref_startup vbat vss vg cz hold", ""]

    out.append("* sense: half a mirror string, 0.1 uA when running")
    out.append("XMS_a sa vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 "
               "ad=1.160 as=1.160 pd=8.58 ps=8.58")
    out.append("XMS_b s vg sa vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 "
               "ad=1.160 as=1.160 pd=8.58 ps=8.58")
    out += chain("RS", "s", "vss", SENSE_UNITS, "rs",
                 "16 MOhm tracks R2, so s is 1.6 V at the running current, twice the detector's threshold")
    out.append("")

    out.append("* detector against a poly pull-up: n falls as the copy lifts s")
    out.append("XMD n s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 "
               "ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lets go near half the running current at tt, later at slow_cold")
    out += chain("RN", "vbat", "n", PULLUP_UNITS, "rn",
                 "20 MOhm, 0.1 to 0.2 uA only while the detector holds n low")
    out.append("")

    out.append("* seed: n is clamped at two thresholds, so the degenerated seed carries about")
    out.append("* one threshold over 3.3 MOhm at every VBAT; a PMOS mirror feeds it into cz")
    out.append("XMC_0 n n c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58")
    out.append("XMC_1 c1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58")
    out.append("XMP k ng sd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58")
    out.append("* the seed's gate follows n through 3.3 MOhm x 1 pF, so that a release hands")
    out.append("* over in a few us: a step of the seed current moved x by the seed times RZ")
    out += chain("RG", "n", "ng", SEED_LAG_UNITS, "rg", "gate lag")
    out.append("XCS ng vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22")
    out += chain("RSD", "sd", "vss", SEED_UNITS, "rsd", "0.2 to 0.3 uA while seeding")
    out.append("XMK k k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58")
    for i in range(2):
        out.append(f"XMX_{i} cz k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58")
    out.append("")

    out.append("* power-up hold of vg")
    out.append("XCH vbat vg sky130_fd_pr__cap_mim_m3_1 w=20 l=20")
    out.append("")
    out.append("* power-up pull-up on vg and hold of the amplifier's first stage, both on while h")
    out.append("* lags a fast VBAT ramp: 10 MOhm x 1 pF lets go 5 to 20 us after a 10 us ramp")
    out.append("* and leaves both off on a 1 ms ramp")
    out.append("XMU vg h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 "
               "ad=2.900 as=2.900 pd=20.58 ps=20.58 $ sources the Miller capacitor's current, 5 uA on a 10 us ramp to 3.6 V")
    out += chain("RH", "vbat", "h", LAG_UNITS, "rh", "gate lag")
    out.append("XCG h vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22")
    out.append("XMF hold h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 "
               "ad=0.580 as=0.580 pd=4.58 ps=4.58 $ hold follows VBAT while h lags it")
    out += chain("RF", "hold", "vss", HOLD_UNITS, "rf", "10 MOhm pull-down")
    out.append("")
    out.append("* estimated wire loads")
    out.append("Cw_s s vss 5f")
    out.append("Cw_n n vss 3f")
    out.append("Cw_k k vss 2f")
    out.append("Cw_sd sd vss 2f")
    out.append("Cw_ng ng vss 2f")
    out.append("Cw_h h vss 3f")
    out.append("Cw_hold hold vss 3f")
    out.append(".ends lauvref_startup")

    path = sys.argv[1] if len(sys.argv) > 1 else "ip/lauvref_startup.spice"
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
