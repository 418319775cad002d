* lauvref_startup: sense-and-release start-up, typed out by ip/gen_startup.py
.subckt lauvref_startup vbat vss vg seed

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

* detector against a poly pull-up: seed falls as the copy lifts s
XMD seed s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ aimed to release near 70% of the running current at tt, later at slow_cold
XRN_0 vbat rn1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ 20 MOhm, 0.1 to 0.2 uA only while the detector holds seed low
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
XRN_29 rn29 seed vss sky130_fd_pr__res_xhigh_po_0p35 l=90

* seed pull-down on vg, tapered by seed; seed also sets the amplifier's floor on x
XMP_0 vg seed p1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: a gentle seed, three in series
XMP_1 p1 seed p2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP_2 p2 seed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* delay on seed: with the amplifier still slewing, seed and amplifier pull-up
* made a 6 us relaxation oscillation at ss, -40 C, 3.6 V; 20 MOhm x 1 pF
* holds the seed off for about 20 us after a release
XCN seed vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* power-up hold of vg
XCH vbat vg sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* power-up pull-up on vg: on while its gate lags a fast VBAT ramp
* The amplifier's Miller capacitor ties vg to its first-stage output near
* ground, so on a 10 us ramp vg fell 2 V behind VBAT and the mirror drove
* VREF to 3.4 V. 10 MOhm x 1 pF lets go 5 to 10 us after the ramp and
* leaves the device off on a 1 ms ramp.
XMU vg h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ sources the Miller capacitor's 5 uA on a 10 us ramp to 3.6 V
XRH_0 vbat rh1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ gate lag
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
XRH_14 rh14 h vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XCG h vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated wire loads
Cw_s s vss 5f
Cw_seed seed vss 3f
Cw_h h vss 3f
.ends lauvref_startup
