* lauvref_ota: the core loop's amplifier, a differential pair into a current output
.subckt lauvref_ota vbat vss inp inn out x d

* tail: one mirror string off vg
XMT_a tail out mt1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ 0.2 uA, half a branch, from the first microamp of start-up on
XMT_b mt1 out vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58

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

* output stage: x drives a copy of the load, whose current a diode on vg
* returns to the mirror. vg stays a diode's drop under VBAT at every frequency,
* so the mirror's gate-source voltage carries no VBAT ripple.
XM2N_0a out x m2n0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ 8 strings, four load sides: 0.4 uA with x at d, at every temperature and VBAT
XM2N_0b m2n0_1 x m2n0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_0c m2n0_2 x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_1a out x m2n1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_1b m2n1_1 x m2n1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_1c m2n1_2 x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_2a out x m2n2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_2b m2n2_1 x m2n2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_2c m2n2_2 x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_3a out x m2n3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_3b m2n3_1 x m2n3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_3c m2n3_2 x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_4a out x m2n4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_4b m2n4_1 x m2n4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_4c m2n4_2 x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_5a out x m2n5_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_5b m2n5_1 x m2n5_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_5c m2n5_2 x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_6a out x m2n6_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_6b m2n6_1 x m2n6_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_6c m2n6_2 x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_7a out x m2n7_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_7b m2n7_1 x m2n7_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2N_7c m2n7_2 x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2D_0a out out m2d0_1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ one mirror device, 1:1 with each branch: at 0.1 uA vg's pole left 24 deg of phase margin
XM2D_0b m2d0_1 out vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2D_1a out out m2d1_1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XM2D_1b m2d1_1 out vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58

* compensation: the dominant pole on x, to ground
XCX_0 x vss sky130_fd_pr__cap_mim_m3_1 w=87 l=87 $ 2 x 15 pF: crossover 10 to 12 kHz, 65 deg and more
XCX_1 x vss sky130_fd_pr__cap_mim_m3_1 w=87 l=87

* estimated wire loads
Cw_tail tail vss 5f
Cw_x x vss 5f
Cw_d d vss 3f
Cw_out out vss 8f
.ends lauvref_ota
