"""Unit sizes of the core, read by ip/gen_core.py and layout/lauvref_core.py."""

# res_xhigh_po at w = 0.69, tt: 3154.6 Ohm/um of body past 0.0592 um, 184 Ohm of heads
RES_WIDTH = 0.69

# resistor branches as unit body lengths (um), top of the chain first
BIG_UNIT = 48.0        # R1a, R1b, R2: 151.4 kOhm a unit
TRIM_UNIT = 1.28       # 4.03 kOhm, two LSB of 2.02 kOhm

R1A = [BIG_UNIT] * 20
# R1b's last unit is short, so R1b is 3% below R1a: below pnp turn-on vb then
# sits under vbe and the amplifier pulls vg down instead of holding the
# zero-current state. In regulation it only moves the PTAT part, which the trim takes.
R1B = [BIG_UNIT] * 19 + [19.2]
R2 = [BIG_UNIT] * 9 + [18.51]     # short tail unit tunes R2/R1
R0_FIXED = [35.01, 35.01]         # R0 at code 63 less the switches

# trim segments, t6 down to vptat: segment 0 is two units in parallel, segment k > 0 has 2^(k-1) in series
TRIM_PARALLEL = 2
TRIM_SERIES = [1, 2, 4, 8, 16]

RES_DUMMIES = 4        # BIG_UNIT long, two at each end of the main row
SIDE_DUMMIES = 7       # BIG_UNIT long, on both sides of R0's units and of the R2 and R1b tails
TRIM_DUMMIES = 2       # TRIM_UNIT long, one at each end of the trim row

# mirror finger, pfet_g5v0d10v5: two in series make W/L 0.4 at 0.2 uA a string
FINGER_W = 8.0
FINGER_L = 20.0
MIRROR_DEVICES = (("M1", "vbe"), ("M2", "vb"), ("M3", "vref"))
STRINGS = 2            # strings of two series fingers a device
MOS_DUMMIES = 4

# pnp array, 3x3, Q1 in the centre
Q2_UNITS = 8

# vref to vss, sky130_fd_pr__cap_mim_m3_1: at tt 2.00 fF/um2 and 0.19 fF/um of edge,
# each side 0.025 um short, so 20.0 x 24.63 um is 1.000 pF (1.12 at cap high, 0.88 at cap low)
VREF_CAP_W = 20.0
VREF_CAP_L = 24.63
