* lauvref_ota: two-stage Miller OTA for the Banba core loop
.subckt lauvref_ota vbat vss inp inn out

* bias from a copy of the branch current
XMC_a cp out vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ half a mirror string: a copy of the branch current, 0.1 uA
XMC_b nbias out cp vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNB_0 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ two units in, one out: pbias carries half the copy
XMNB_1 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMNM_0 pbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPB pbias pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ W10 L4: the tail, the output source and the floor reference copy it

* tail
XMT_0 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ 4 units: 0.2 uA of tail at the running current
XMT_1 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58
XMT_2 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58
XMT_3 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58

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
XM2P_0 out pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ 6 units: output pull-up, about 0.3 uA
XM2P_1 out pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58
XM2P_2 out pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58
XM2P_3 out pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58
XM2P_4 out pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58
XM2P_5 out pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58

* floor on x
* The start-up drags vg down and the Miller capacitor drags x with it, and
* x then slews back at the tail current. A follower holds x a few tenths
* of a volt below its running level once the bias is up. It passes about
* 0.1 nA at the running point, 0.04 mV at the input.
XMR_p xr2 pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ one unit of the pbias mirror
XMR_a xr2 xr2 xr1 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=5 ad=4.640 as=4.640 pd=32.58 ps=32.58 $ W16 L5, 16 times the M2N unit: the reference sits about 0.2 V low
XMR_b xr1 xr1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=5 ad=4.640 as=4.640 pd=32.58 ps=32.58
XMF vbat xr2 x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ strong enough to act within two decades of its running current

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
.ends lauvref_ota
