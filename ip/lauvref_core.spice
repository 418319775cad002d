* lauvref_core: Banba core, typed out by ip/gen_core.py from ip/core_units.py; edit those, not this file
.subckt lauvref_core vbat vss vg vbe vb vptat vref t6 t5 t4 t3 t2 t1

* pnp array, 3x3, Q1 in the centre
XQ1 vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter, 0.19 uA
XQ2_0 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 gives VT ln 8 across R0
XQ2_1 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 gives VT ln 8 across R0
XQ2_2 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 gives VT ln 8 across R0
XQ2_3 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 gives VT ln 8 across R0
XQ2_4 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 gives VT ln 8 across R0
XQ2_5 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 gives VT ln 8 across R0
XQ2_6 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 gives VT ln 8 across R0
XQ2_7 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8:1 gives VT ln 8 across R0

* mirror: M1 to vbe, M2 to vb, M3 to vref, two strings of two fingers each
XM1_0a m1_s0 vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ Vov 0.25 V, 640 um2 a device
XM1_0b vbe vg m1_s0 vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM1_1a m1_s1 vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM1_1b vbe vg m1_s1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2_0a m2_s0 vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ Vov 0.25 V, 640 um2 a device
XM2_0b vb vg m2_s0 vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2_1a m2_s1 vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2_1b vb vg m2_s1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM3_0a m3_s0 vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ Vov 0.25 V, 640 um2 a device
XM3_0b vref vg m3_s0 vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM3_1a m3_s1 vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM3_1b vref vg m3_s1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58
XMD0 vbat vbat vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ end dummy
XMD1 vbat vbat vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ end dummy
XMD2 vbat vbat vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ end dummy
XMD3 vbat vbat vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ end dummy

* R1a, vbe to ground
XR1A_0 vbe r1a_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0      $ 3.03 MOhm, VBE over the CTAT half
XR1A_1 r1a_1 r1a_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_2 r1a_2 r1a_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_3 r1a_3 r1a_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_4 r1a_4 r1a_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_5 r1a_5 r1a_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_6 r1a_6 r1a_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_7 r1a_7 r1a_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_8 r1a_8 r1a_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_9 r1a_9 r1a_10 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_10 r1a_10 r1a_11 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_11 r1a_11 r1a_12 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_12 r1a_12 r1a_13 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_13 r1a_13 r1a_14 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_14 r1a_14 r1a_15 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_15 r1a_15 r1a_16 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_16 r1a_16 r1a_17 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_17 r1a_17 r1a_18 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_18 r1a_18 r1a_19 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1A_19 r1a_19 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0

* R1b, vb to ground
XR1B_0 vb r1b_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0       $ matches R1a unit for unit
XR1B_1 r1b_1 r1b_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_2 r1b_2 r1b_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_3 r1b_3 r1b_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_4 r1b_4 r1b_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_5 r1b_5 r1b_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_6 r1b_6 r1b_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_7 r1b_7 r1b_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_8 r1b_8 r1b_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_9 r1b_9 r1b_10 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_10 r1b_10 r1b_11 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_11 r1b_11 r1b_12 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_12 r1b_12 r1b_13 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_13 r1b_13 r1b_14 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_14 r1b_14 r1b_15 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_15 r1b_15 r1b_16 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_16 r1b_16 r1b_17 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_17 r1b_17 r1b_18 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_18 r1b_18 r1b_19 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR1B_19 r1b_19 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=19.2    $ short tail unit, R1b 3% low

* R2, vref to ground
XR2_0 vref r2_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0       $ R2/R1 sets the zero of the TC
XR2_1 r2_1 r2_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR2_2 r2_2 r2_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR2_3 r2_3 r2_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR2_4 r2_4 r2_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR2_5 r2_5 r2_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR2_6 r2_6 r2_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR2_7 r2_7 r2_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR2_8 r2_8 r2_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XR2_9 r2_9 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=18.51       $ short tail unit tunes R2/R1

* R0 fixed part, vb to t6
XR0_0 vb r0_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=35.01        $ R0max 364 kOhm less 63 LSB
XR0_1 r0_1 t6 vss sky130_fd_pr__res_xhigh_po_0p69 l=35.01

* R0 switched segments, t6 down to vptat, segment k is 2^k LSB of 2.04 kOhm
XRS0_0 t1 vptat vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28       $ LSB as two units in parallel
XRS0_1 t1 vptat vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS1_0 t2 t1 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28          $ 2 LSB
XRS2_0 t3 s2_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28        $ 4 LSB
XRS2_1 s2_1 t2 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS3_0 t4 s3_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28        $ 8 LSB
XRS3_1 s3_1 s3_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS3_2 s3_2 s3_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS3_3 s3_3 t3 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS4_0 t5 s4_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28        $ 16 LSB
XRS4_1 s4_1 s4_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS4_2 s4_2 s4_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS4_3 s4_3 s4_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS4_4 s4_4 s4_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS4_5 s4_5 s4_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS4_6 s4_6 s4_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS4_7 s4_7 t4 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_0 t6 s5_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28        $ 32 LSB
XRS5_1 s5_1 s5_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_2 s5_2 s5_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_3 s5_3 s5_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_4 s5_4 s5_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_5 s5_5 s5_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_6 s5_6 s5_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_7 s5_7 s5_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_8 s5_8 s5_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_9 s5_9 s5_10 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_10 s5_10 s5_11 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_11 s5_11 s5_12 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_12 s5_12 s5_13 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_13 s5_13 s5_14 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_14 s5_14 s5_15 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
XRS5_15 s5_15 t5 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28

* vref to ground: supply rejection at 1 MHz, 1.4 to 1.8 us more start-up time
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=20.0 l=24.63 $ top plate on vref

* resistor dummies
XRD0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0          $ array end dummy
XRD1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XRD2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XRD3 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XRDN0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0         $ full-length neighbour of a short unit
XRDN1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XRDN2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XRDN3 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XRDN4 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XRDN5 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XRDN6 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
XRDS0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28         $ segment array end dummy
XRDS1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.28
.ends lauvref_core
