* lauvref_startup: sense-and-release start-up, typed out by ip/gen_startup.py
.subckt lauvref_startup vbat vss vg cz hold

* sense: half a mirror string, 0.1 uA when running
XMS_a sa vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMS_b s vg sa vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58
XRS_0 s rs1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ 16 MOhm tracks R2, so s is 1.6 V at the running current, twice the detector's threshold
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
XRS_14 rs14 rs15 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_15 rs15 rs16 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_16 rs16 rs17 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_17 rs17 rs18 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_18 rs18 rs19 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_19 rs19 rs20 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_20 rs20 rs21 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_21 rs21 rs22 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_22 rs22 rs23 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_23 rs23 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=90

* detector against a poly pull-up: n falls as the copy lifts s
XMD n s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lets go near half the running current at tt, later at slow_cold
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

* seed: n is clamped at two thresholds, so the degenerated seed carries about
* one threshold over 3.3 MOhm at every VBAT; a PMOS mirror feeds it into cz
XMC_0 n n c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMC_1 c1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMP k ng sd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58
* the seed's gate follows n through 3.3 MOhm x 1 pF, so that a release hands
* over in a few us: a step of the seed current moved x by the seed times RZ
XRG_0 n rg1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ gate lag
XRG_1 rg1 rg2 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRG_2 rg2 rg3 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRG_3 rg3 rg4 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRG_4 rg4 ng vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XCS ng vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRSD_0 sd rsd1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ 0.2 to 0.3 uA while seeding
XRSD_1 rsd1 rsd2 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRSD_2 rsd2 rsd3 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRSD_3 rsd3 rsd4 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRSD_4 rsd4 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XMK k k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_0 cz k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_1 cz k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58

* power-up hold of vg
XCH vbat vg sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* power-up pull-up on vg and hold of the amplifier's first stage, both on while h
* lags a fast VBAT ramp: 10 MOhm x 1 pF lets go 5 to 20 us after a 10 us ramp
* and leaves both off on a 1 ms ramp
XMU vg h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ sources the Miller capacitor's current, 5 uA on a 10 us ramp to 3.6 V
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
XMF hold h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ hold follows VBAT while h lags it
XRF_0 hold rf1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ 10 MOhm pull-down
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
XRF_14 rf14 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=90

* estimated wire loads
Cw_s s vss 5f
Cw_n n vss 3f
Cw_k k vss 2f
Cw_sd sd vss 2f
Cw_ng ng vss 2f
Cw_h h vss 3f
Cw_hold hold vss 3f
.ends lauvref_startup
