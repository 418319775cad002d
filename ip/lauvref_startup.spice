* lauvref_startup: sense-and-release start-up, typed out by ip/gen_startup.py
.subckt lauvref_startup vbat vss vg x d

* sense: half a mirror string, 0.1 uA when running
* 48 MOhm puts s above VBAT's top at the running current, so the copy runs
* in triode with s about 0.1 V under VBAT and the pull-up switch off
XMS_a sa vg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMS_b s vg sa vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58
XRS_0 s rs1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ VBAT/48 MOhm when running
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
XRS_23 rs23 rs24 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_24 rs24 rs25 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_25 rs25 rs26 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_26 rs26 rs27 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_27 rs27 rs28 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_28 rs28 rs29 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_29 rs29 rs30 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_30 rs30 rs31 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_31 rs31 rs32 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_32 rs32 rs33 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_33 rs33 rs34 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_34 rs34 rs35 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_35 rs35 rs36 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_36 rs36 rs37 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_37 rs37 rs38 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_38 rs38 rs39 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_39 rs39 rs40 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_40 rs40 rs41 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_41 rs41 rs42 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_42 rs42 rs43 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_43 rs43 rs44 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_44 rs44 rs45 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_45 rs45 rs46 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_46 rs46 rs47 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_47 rs47 rs48 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_48 rs48 rs49 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_49 rs49 rs50 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_50 rs50 rs51 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_51 rs51 rs52 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_52 rs52 rs53 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_53 rs53 rs54 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_54 rs54 rs55 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_55 rs55 rs56 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_56 rs56 rs57 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_57 rs57 rs58 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_58 rs58 rs59 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_59 rs59 rs60 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_60 rs60 rs61 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_61 rs61 rs62 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_62 rs62 rs63 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_63 rs63 rs64 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_64 rs64 rs65 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_65 rs65 rs66 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_66 rs66 rs67 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_67 rs67 rs68 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_68 rs68 rs69 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_69 rs69 rs70 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_70 rs70 rs71 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRS_71 rs71 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=90

* detector on s: n falls once the copy lifts s far enough for this long, narrow
* device to outpull RN. It conducts from one threshold on, before the pull-up's
* switch turns off at VBAT less one threshold, so n is never left floating.
* A W2 L2 detector let go at a fifth of the running copy, and so took a core
* held low by 30 pF on vbe (tsel 2 from a pin at 0 V) for a running one
XMD n s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak against RN: lets go near half the running copy
* pull-up on n, switched off by s once the core runs
XMRS rt s vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ on only while s is low
XRN_0 rt rn1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ 5.3 MOhm, up to 0.4 uA while seeding only
XRN_1 rn1 rn2 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_2 rn2 rn3 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_3 rn3 rn4 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_4 rn4 rn5 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_5 rn5 rn6 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_6 rn6 rn7 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRN_7 rn7 n vss sky130_fd_pr__res_xhigh_po_0p35 l=90

* seed: n is clamped at two thresholds, so the degenerated seed carries about
* one threshold over 3.3 MOhm at every VBAT; a PMOS mirror feeds 18 times that into r
XMC_0 n n c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMC_1 c1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMP k ng sd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.580 as=0.580 pd=4.58 ps=4.58
* the seed's gate follows n through 3.3 MOhm x 1 pF, so that a release hands
* over in a few us
XRG_0 n rg1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ gate lag
XRG_1 rg1 rg2 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRG_2 rg2 rg3 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRG_3 rg3 rg4 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRG_4 rg4 ng vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XCS ng vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRSD_0 sd rsd1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90 $ one threshold over 3.3 MOhm in the seed
XRSD_1 rsd1 rsd2 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRSD_2 rsd2 rsd3 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRSD_3 rsd3 rsd4 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XRSD_4 rsd4 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XMK k k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_0 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ 18 copies of the seed into the clamp
XMX_1 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_2 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_3 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_4 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_5 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_6 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_7 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_8 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_9 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_10 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_11 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_12 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_13 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_14 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_15 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_16 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMX_17 r k vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.580 as=0.580 pd=4.58 ps=4.58

* replica clamp: the seed flows into a diode of the output stage's own L20
* devices, and x follows it through XMQ while seeding. x then sits 45 to 60 mV
* over its running level, so the mirror carries 1.5 to 2 times its running
* current and a 10 pF load on vref charges in time. XMQ cuts the seed off x
* as it opens the clamp: with the seed into x itself, the seed's tail went on
* charging x after the clamp let go, and VREF rose above 1 V at its light load
XMQ x ng r vss sky130_fd_pr__nfet_05v0_nvt w=10 l=8 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ native like XMJ; the clamp and the seed let go of x together
XMR_0 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ 12 x W8 L20 against 18 seed copies
XMR_1 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XMR_2 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XMR_3 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XMR_4 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XMR_5 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XMR_6 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XMR_7 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XMR_8 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XMR_9 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XMR_10 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
XMR_11 r r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.320 as=2.320 pd=16.58 ps=16.58
* d joins x while seeding, so that the load's diode side starts at its running
* level too: charged from zero by the tail, it lagged x by 30 us and x rose
XMJ x ng d vss sky130_fd_pr__nfet_05v0_nvt w=10 l=8 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ native, threshold near 0 V: on with ng 0.75 V over x and d, off with ng at 0 V under them

* estimated wire loads
Cw_s s vss 5f
Cw_n n vss 3f
Cw_rt rt vss 2f
Cw_k k vss 2f
Cw_sd sd vss 2f
Cw_ng ng vss 2f
Cw_r r vss 3f
.ends lauvref_startup
