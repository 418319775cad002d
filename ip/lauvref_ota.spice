* lauvref_ota: two-stage Miller OTA for the Banba core loop
.subckt lauvref_ota vbat vss inp inn out seed

* bias from a copy of the branch current
XMC_a cp out vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ half a mirror string: a copy of the branch current, 0.1 uA
XMC_b nbias out cp vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNB_0 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ two units in, two out: pbias carries the whole copy
XMNB_1 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMNM_0 pbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMNM_1 pbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPB_0 pbias pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.450 as=1.450 pd=10.58 ps=10.58 $ W5 L2 units keep pbias quick: it must follow the core's copy within a few us of release
XMPB_1 pbias pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.450 as=1.450 pd=10.58 ps=10.58

* tail
XMT_0 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.450 as=1.450 pd=10.58 ps=10.58 $ 4 units: 0.2 uA of tail at the running current
XMT_1 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.450 as=1.450 pd=10.58 ps=10.58
XMT_2 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.450 as=1.450 pd=10.58 ps=10.58
XMT_3 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.450 as=1.450 pd=10.58 ps=10.58

* input pair, well at the tail, not degenerated
* Without degeneration the load's current mismatch reaches the input through
* n VT rather than through I/gm, which was near 0.1 V.
XMIP_0 x inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58 $ 4 x W20 L10, 800 um2 a side: 0.3 mV of the 0.5 mV offset sigma; 1.8 V device
XMIP_1 x inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58
XMIP_2 x inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58
XMIP_3 x inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58
XMIN_0 d inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58
XMIN_1 d inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58
XMIN_2 d inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58
XMIN_3 d inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58

* first-stage load
XML_d0a d d ld0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ 2 strings of 3 x W8 L20 (L20 is the model's longest), 960 um2 a side, for 0.3 mV at the input
XML_d0b ld0_1 d ld0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XML_d0c ld0_2 d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XML_d1a d d ld1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XML_d1b ld1_1 d ld1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XML_d1c ld1_2 d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XML_x0a x d lx0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XML_x0b lx0_1 d lx0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XML_x0c lx0_2 d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XML_x1a x d lx1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XML_x1b lx1_1 d lx1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XML_x1c lx1_2 d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58

* second stage
XM2N_0 out x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ 3 units, L10: sink the pull-up with x near one threshold
XM2N_1 out x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.580 as=0.580 pd=4.58 ps=4.58
XM2N_2 out x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.580 as=0.580 pd=4.58 ps=4.58
XM2P_0 out pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.450 as=1.450 pd=10.58 ps=10.58 $ 6 units: output pull-up, about 0.3 uA
XM2P_1 out pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.450 as=1.450 pd=10.58 ps=10.58
XM2P_2 out pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.450 as=1.450 pd=10.58 ps=10.58
XM2P_3 out pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.450 as=1.450 pd=10.58 ps=10.58
XM2P_4 out pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.450 as=1.450 pd=10.58 ps=10.58
XM2P_5 out pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.450 as=1.450 pd=10.58 ps=10.58

* floor on x while the start-up seeds
* The seed drags vg down and the Miller capacitor drags x to ground with it.
* Released there, the amplifier lifted vg by a threshold before x came back at
* the tail current, and the core collapsed. While hold is high a follower from
* a replica of the output sink holds x a little below its running level. The
* replica takes its current from VBAT, since the core's copy is still small
* while the seed acts.
XRR_0 vbat rr1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ 10 MOhm, 50 to 190 nA over VBAT
XRR_1 rr1 rr2 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_2 rr2 rr3 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_3 rr3 rr4 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_4 rr4 rr5 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_5 rr5 rr6 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_6 rr6 rr7 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_7 rr7 rr8 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_8 rr8 rr9 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_9 rr9 rr10 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_10 rr10 rr11 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_11 rr11 rr12 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_12 rr12 rr13 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_13 rr13 rr14 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRR_14 rr14 xr2 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XMR_a xr2 xr2 xr1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ twice the W/L of an M2N unit, so M2N sinks 1.5 times the replica current at the floor
XMR_b xr1 xr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMF fd xr2 x vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ five times the replica's W/L, so x stays near xr1 while it sources
XMSW fd hold vbat vss sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ native: leaves the follower its headroom at 2.2 V; off once the core runs, so the follower adds nothing to the offset
XMFT fd fd x vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ties fd to x while the switch is off, so the op has no floating node

* hold: seed delayed by 20 MOhm x 0.5 pF
* The detector lets go as the copy passes 70%, a few us before pbias has
* followed the copy, so the floor stays on for about 10 us after seed falls.
XRH_0 seed rh1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_1 rh1 rh2 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_2 rh2 rh3 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_3 rh3 rh4 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_4 rh4 rh5 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_5 rh5 rh6 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_6 rh6 rh7 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_7 rh7 rh8 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_8 rh8 rh9 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_9 rh9 rh10 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_10 rh10 rh11 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_11 rh11 rh12 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_12 rh12 rh13 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_13 rh13 rh14 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_14 rh14 rh15 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_15 rh15 rh16 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_16 rh16 rh17 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_17 rh17 rh18 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_18 rh18 rh19 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_19 rh19 rh20 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_20 rh20 rh21 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_21 rh21 rh22 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_22 rh22 rh23 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_23 rh23 rh24 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_24 rh24 rh25 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_25 rh25 rh26 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_26 rh26 rh27 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_27 rh27 rh28 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_28 rh28 rh29 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRH_29 rh29 hold vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XCH hold vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Miller capacitor with nulling resistor
XRZ x cz vss sky130_fd_pr__res_xhigh_po_0p69 l=160 $ about 460 kOhm, near 1/gm2: moves the Miller zero past crossover
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=87 l=87 $ 15 pF: the undegenerated pair has three times the gm, crossover 12 to 15 kHz

* ramp cancellation
* While VBAT ramps, vg follows it and the Miller capacitor pushes Cc dVBAT/dt
* into x, which the first stage can only answer with an input error (18 mV
* on a 1 ms ramp to 3.6 V). The same capacitance from VBAT into the diode
* side makes the load mirror take that current back out of x.
XCD vbat d sky130_fd_pr__cap_mim_m3_1 w=87 l=87 $ equal to XCC

* estimated wire loads
Cw_tail tail vss 5f
Cw_x x vss 3f
Cw_d d vss 3f
Cw_cz cz vss 2f
Cw_out out vss 5f
Cw_pbias pbias vss 5f
Cw_nbias nbias vss 3f
Cw_cp cp vss 1f
Cw_xr2 xr2 vss 2f
Cw_fd fd vss 1f
Cw_hold hold vss 2f
.ends lauvref_ota
