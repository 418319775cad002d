#!/usr/bin/env python3
"""Types out ip/lauvref_mux.spice: per path a native 5 V NMOS, gate at VDD18,
ahead of a 1.8 V transmission gate (on path 3 through a PMOS current limiter),
and a static CMOS tsel decoder."""
import sys

E = 0.29
COX = 8.3e-15  # nfet_01v8 gate capacitance per um2


def dio(w):  # unshared contacted diffusion on both sides
    return f"ad={w*E:.4g} as={w*E:.4g} pd={2*(w+E):.4g} ps={2*(w+E):.4g}"


# The native passes vbe (0.77 V) at slow_cold, where a g5v0d10v5 NMOS does
# not, and with L = 8 it holds the gate side under 1.93 V with 3.6 V on the node.
WN_NAT, L_NAT = 1, 8
# The NMOS carries vbe at slow_cold (0.77 V, VDD18 1.62 V), a few hundred
# kOhm at most against the 1 GOhm tester, so its gate swings to the full VDD18.
WTN, LTN = 0.84, 0.5
WTP, LTP = 0.84, 0.5
WLN, WLP, LL = 0.42, 0.84, 0.15
# The true-phase selects switch one slow stage after the complements, so the
# NAND outputs of the paths being left do not glitch low on entry to tsel 3,
# and they turn the NAND bottom devices on over about 1 us.
LTRUE, CTRUE = 0.5, 2e-12
# 500 fF on every select, NAND, enable and PMOS gate node holds each edge to
# tens of ns. Faster edges kicked the static nodes up to 30 mV past a rail,
# which at fast_hot (VDD18 = 1.98 V) is over the 1.98 V stress limit.
CNODE = 500e-15
LGATE = 0.5
# A NAND stack node left charged near 1.5 V was emptied in a few ns by its
# bottom device and read 0.1 mV below ground; L = 1 spreads that discharge.
LBOT = 1
# Input filter, about 2 us: a 1 ns tsel edge fed straight to the first
# inverters kicked their outputs and the NAND stack nodes past the rails.
L_FILTER = 440  # res_xhigh_po_0p35, about 2.5 MOhm
W_FILTER = 10   # MOS capacitor, about 0.8 pF
# The PMOS wells and gate-off level sit one thick-oxide PMOS drop under VDD18.
# With them at VDD18, a path node dipping a few mV below ground during a VBAT
# ramp or on state entry put more than 1.98 V across the PMOS at fast_hot.
WD, LD = 0.42, 1
# Path 3 charges the pin through an lvt PMOS with its gate at vss, so Vsg is
# vptat itself. Unlimited, a pin at 0 V pulled vptat to 50 mV and the loop ran
# the mirror at four times its current (VREF 2.5 V). The vbe path is left
# without a limiter because a limited one held the core at part current for
# hundreds of us while the pin charged.
WLIM, LLIM = 1, 4

L = []
a = L.append


def note(why):
    return f" $ {why}" if why else ""


def inv(name, i, o, rail="vdd18", l=LL, why=""):
    a(f"XMP_{name} {o} {i} {rail} {rail} sky130_fd_pr__pfet_01v8 w={WLP} l={l} {dio(WLP)}{note(why)}")
    a(f"XMN_{name} {o} {i} vss vss sky130_fd_pr__nfet_01v8 w={WLN} l={l} {dio(WLN)}")


def nand(name, top, bottom, o):
    a(f"XMPA_{name} {o} {top} vdd18 vdd18 sky130_fd_pr__pfet_01v8 w={WLP} l={LL} {dio(WLP)}"
      " $ minimum logic, PMOS twice the NMOS")
    a(f"XMPB_{name} {o} {bottom} vdd18 vdd18 sky130_fd_pr__pfet_01v8 w={WLP} l={LL} {dio(WLP)}")
    a(f"XMNA_{name} {o} {top} n_{name} vss sky130_fd_pr__nfet_01v8 w={WLN} l={LL} {dio(WLN)}")
    a(f"XMNB_{name} n_{name} {bottom} vss vss sky130_fd_pr__nfet_01v8 w={WLN} l={LBOT} {dio(WLN)}"
      " $ L1: spreads the discharge of a charged stack node")


def cap(node, c):
    side = round((c / COX) ** 0.5, 2)
    size = f"{c*1e12:g} pF" if c >= 1e-12 else f"{c*1e15:g} fF"
    a(f"XMC_{node} vss {node} vss vss sky130_fd_pr__nfet_01v8 w={side} l={side} {dio(side)}"
      f" $ {size}: slows the edges on {node}")


a("* lauvref_mux: test multiplexer and tsel decoder, typed out by ip/gen_mux.py")
a(".subckt lauvref_mux vdd18 vss tsel1 tsel0 vref vbe vptat atest")

a("* input filters")
for k in (0, 1):
    a(f"XRF{k} tsel{k} f{k} vss sky130_fd_pr__res_xhigh_po_0p35 l={L_FILTER} $ 2.5 MOhm with 0.8 pF: 2 us tsel edges")
    a(f"XMCF{k} vss f{k} vss vss sky130_fd_pr__nfet_01v8 w={W_FILTER} l={W_FILTER} {dio(W_FILTER)}")

a("* select phases")
inv("i0", "f0", "s0b", why="minimum logic, PMOS twice the NMOS")
inv("i1", "f1", "s1b")
cap("s0b", CNODE)
cap("s1b", CNODE)
inv("j0", "s0b", "s0", l=LTRUE, why="L0.5 into 2 pF: true phase after the complement")
inv("j1", "s1b", "s1", l=LTRUE)
cap("s0", CTRUE)
cap("s1", CTRUE)

a("* decoder")
# the bottom inputs only rise on entry from idle, so no stack node is left
# floating while its bottom device turns off
nand("n1", "s1b", "s0", "enb1")
nand("n2", "s0b", "s1", "enb2")
nand("n3", "s1", "s0", "enb3")
for k in (1, 2, 3):
    cap(f"enb{k}", CNODE)
    inv(f"e{k}", f"enb{k}", f"en{k}", why="minimum: holds the NMOS gate at the full VDD18")
    cap(f"en{k}", CNODE)

a("* PMOS well rail and gate drivers")
a(f"XMD vpw vpw vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w={WD} l={LD} {dio(WD)}"
  " $ thick-oxide diode: vpw a few hundred mV under VDD18")
for k in (1, 2, 3):
    inv(f"g{k}", f"en{k}", f"pg{k}", rail="vpw", l=LGATE, why="on vpw: PMOS gate off level below VDD18")
    cap(f"pg{k}", CNODE)

for k, src in [(1, "vref"), (2, "vbe"), (3, "vptat")]:
    a(f"* path {k}, {src}")
    a(f"XMH{k} {src} vdd18 x{k} vss sky130_fd_pr__nfet_05v0_nvt w={WN_NAT} l={L_NAT} {dio(WN_NAT)}"
      " $ native: passes vbe at slow_cold, keeps x under VDD18")
    side = f"x{k}"
    if k == 3:
        side = "y3"
        a(f"XML3 y3 vss x3 x3 sky130_fd_pr__pfet_01v8_lvt w={WLIM} l={LLIM} {dio(WLIM)}"
          " $ W1 L4: 0.06 to 0.18 uA into the pin, about 0.7 MOhm settled")
    a(f"XMTN{k} {side} en{k} atest vss sky130_fd_pr__nfet_01v8 w={WTN} l={LTN} {dio(WTN)}"
      " $ under 1 MOhm at slow_cold against the 1 GOhm tester")
    a(f"XMTP{k} {side} pg{k} atest vpw sky130_fd_pr__pfet_01v8 w={WTP} l={LTP} {dio(WTP)}"
      " $ same size as the NMOS; well and gate-off level at vpw")

a("* estimated wire loads")
a("Cw_atest atest vss 30f")
for s in ["vref", "vbe", "vptat"]:
    a(f"Cw_{s} {s} vss 5f")
for k in (1, 2, 3):
    a(f"Cw_x{k} x{k} vss 1f")
a("Cw_y3 y3 vss 1f")
for n in ["f0", "f1", "s0b", "s1b", "s0", "s1", "vpw"] + [f"{p}{k}" for p in ("enb", "en", "pg") for k in (1, 2, 3)]:
    a(f"Cw_{n} {n} vss 1f")
a(".ends lauvref_mux")
open(sys.argv[1] if len(sys.argv) > 1 else "ip/lauvref_mux.spice", "w").write("\n".join(L) + "\n")
