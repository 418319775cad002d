* lauvref_ota: two-stage Miller OTA for the Banba core loop
.subckt lauvref_ota vbat vss inp inn out cz hold

* bias from a copy of the branch current
XMC_a cp out vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ half a mirror string: a copy of the branch current, 0.1 uA
XMC_b nbias out cp vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNB_0 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ two units in, one out: pbias carries half the copy
XMNB_1 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMNM_0 pbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPB pbias pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ W10 L4: the tail and the output source copy it 4 and 6 times

* bias floor: the amplifier keeps a bias while the core's copy is still small,
* which also turns the output pull-up on and holds vg up while VBAT ramps
XRF_0 vbat rf1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ 30 MOhm: about 30 to 130 nA over VBAT and the corners, 80 nA at tt and 3.3 V
XRF_1 rf1 rf2 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_2 rf2 rf3 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_3 rf3 rf4 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_4 rf4 rf5 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_5 rf5 rf6 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_6 rf6 rf7 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_7 rf7 rf8 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_8 rf8 rf9 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_9 rf9 rf10 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_10 rf10 rf11 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_11 rf11 rf12 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_12 rf12 rf13 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_13 rf13 rf14 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_14 rf14 rf15 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_15 rf15 rf16 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_16 rf16 rf17 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_17 rf17 rf18 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_18 rf18 rf19 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_19 rf19 rf20 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_20 rf20 rf21 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_21 rf21 rf22 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_22 rf22 rf23 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_23 rf23 rf24 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_24 rf24 rf25 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_25 rf25 rf26 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_26 rf26 rf27 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_27 rf27 rf28 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_28 rf28 rf29 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_29 rf29 rf30 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_30 rf30 rf31 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_31 rf31 rf32 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_32 rf32 rf33 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_33 rf33 rf34 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_34 rf34 rf35 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_35 rf35 rf36 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_36 rf36 rf37 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_37 rf37 rf38 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_38 rf38 rf39 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_39 rf39 rf40 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_40 rf40 rf41 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_41 rf41 rf42 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_42 rf42 rf43 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_43 rf43 rf44 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRF_44 rf44 nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=90

* tail
XMT_0 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ 4 units: 0.2 uA of tail at the running current
XMT_1 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58
XMT_2 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58
XMT_3 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58

* input pair, well at the tail, not degenerated
XMIP_0 x inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58 $ 4 x W20 L10 a side in weak inversion, for 0.3 mV of offset sigma; 1.8 V device
XMIP_1 x inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58
XMIP_2 x inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58
XMIP_3 x inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58
XMIN_0 d inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58
XMIN_1 d inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58
XMIN_2 d inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58
XMIN_3 d inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.800 as=5.800 pd=40.58 ps=40.58

* first-stage load
XML_d0a d d ld0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ 2 strings of 3 x W8 L20 a side (L20 is the model's longest), for 0.3 mV at the input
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

* Miller capacitor with nulling resistor
XRZ x cz vss sky130_fd_pr__res_xhigh_po_0p69 l=160 $ about 500 kOhm, above 1/gm2: its zero adds phase near crossover
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=87 l=87 $ 15 pF: the undegenerated pair's gm, crossover 20 to 29 kHz

* ramp cancellation
* While VBAT ramps, vg follows it and CC pushes CC dVBAT/dt into x, which the
* first stage can only answer with an input error (18 mV on a 1 ms ramp to
* 3.6 V). The same capacitance from VBAT into the diode side makes the load
* mirror take that current back out of x.
XCD vbat d sky130_fd_pr__cap_mim_m3_1 w=87 l=87

* first-stage hold while VBAT ramps fast
* CC and XCD pump a few uA into x and d during a 10 us ramp. Left alone, x and d
* rose to 1.3 V, the tail followed them through the pair, and the pair's gate
* capacitance carried the tail's fall afterwards into vb, vbe and the R0 ladder,
* 0.1 V below ground. While hold is high, x and d share one diode near their
* running level, so that the tail stays below it and they let go where they run.
XMQX x hold q vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMQD d hold q vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMQ q q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ about 0.9 V at the 10 uA that CC and XCD pump together

* estimated wire loads
Cw_tail tail vss 5f
Cw_x x vss 3f
Cw_d d vss 3f
Cw_cz cz vss 2f
Cw_out out vss 5f
Cw_pbias pbias vss 5f
Cw_nbias nbias vss 3f
Cw_cp cp vss 1f
Cw_q q vss 1f
.ends lauvref_ota
