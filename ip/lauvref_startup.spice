* lauvref_startup: sense-and-release start-up, typed out by ip/gen_startup.py
.subckt lauvref_startup vbat vss vg

* sense: half a mirror string, 0.1 uA when running
XMS_a sa vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMS_b s vg sa vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58
XRS_0 s rs1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ 10 MOhm tracks R2, so s is 1 V at the running current at every corner
XRS_1 rs1 rs2 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_2 rs2 rs3 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_3 rs3 rs4 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_4 rs4 rs5 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_5 rs5 rs6 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_6 rs6 rs7 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_7 rs7 rs8 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_8 rs8 rs9 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_9 rs9 rs10 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_10 rs10 rs11 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_11 rs11 rs12 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_12 rs12 rs13 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_13 rs13 rs14 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_14 rs14 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=90

* detector against a poly pull-up: n falls as the copy lifts s
XMD n s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ aimed to release near 70% of the running current at tt, later at slow_cold
XRN_0 vbat rn1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ 20 MOhm, 0.1 to 0.2 uA only while the detector holds n low
XRN_1 rn1 rn2 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_2 rn2 rn3 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_3 rn3 rn4 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_4 rn4 rn5 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_5 rn5 rn6 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_6 rn6 rn7 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_7 rn7 rn8 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_8 rn8 rn9 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_9 rn9 rn10 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_10 rn10 rn11 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_11 rn11 rn12 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_12 rn12 rn13 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_13 rn13 rn14 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_14 rn14 rn15 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_15 rn15 rn16 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_16 rn16 rn17 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_17 rn17 rn18 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_18 rn18 rn19 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_19 rn19 rn20 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_20 rn20 rn21 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_21 rn21 rn22 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_22 rn22 rn23 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_23 rn23 rn24 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_24 rn24 rn25 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_25 rn25 rn26 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_26 rn26 rn27 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_27 rn27 rn28 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_28 rn28 rn29 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_29 rn29 n vss sky130_fd_pr__res_xhigh_po_0p35 l=90

* seed pull-down on vg, tapered by n
XMP_0 vg n p1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, 0.3 to 0.7 uA at most
XMP_1 p1 n p2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP_2 p2 n p3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP_3 p3 n p4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP_4 p4 n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* delay on n: with the amplifier still slewing, seed and amplifier pull-up
* made a 6 us relaxation oscillation at ss, -40 C, 3.6 V; 20 MOhm x 1 pF
* holds the seed off for about 20 us after a release
XCN n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* power-up hold of vg
XCH vbat vg sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire loads
Cw_s s vss 5f
Cw_n n vss 3f
.ends lauvref_startup
