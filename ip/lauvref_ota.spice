* lauvref_ota: two-stage Miller OTA for the Banba core loop
.subckt lauvref_ota vbat vss inp inn out

* bias from a copy of the branch current
XMC_a cp out vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ half a mirror string: a copy of the branch current, 0.1 uA
XMC_b nbias out cp vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMNB_0 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ two units in, one out: pbias carries half the copy
XMNB_1 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMNM_0 pbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMPB pbias pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ W10 L4: the tail and the output source copy it 4 and 6 times

* tail
XMT_0 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ 4 units: 0.2 uA of tail at the running current
XMT_1 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58
XMT_2 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58
XMT_3 tail pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58

* input pair, well at the tail, degenerated
* Degeneration is res_high_po: the res_xhigh_po body let ngspice find a
* false op with the pair's sources thousands of volts below ground.
XRP_0 tail rp0 vss sky130_fd_pr__res_high_po_0p35 l=78.5 $ 316 kOhm a side, gm near 1 uS
XRP_1 rp0 rp1 vss sky130_fd_pr__res_high_po_0p35 l=78.5
XRP_2 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 l=78.5
XRP_3 rp2 sp vss sky130_fd_pr__res_high_po_0p35 l=78.5
XMIP_0 x inp sp tail sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58 $ 80 um2 a side, aimed at 1.5 mV of offset at 3 sigma; 1.8 V device
XMIP_1 x inp sp tail sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58
XRN_0 tail rn0 vss sky130_fd_pr__res_high_po_0p35 l=78.5
XRN_1 rn0 rn1 vss sky130_fd_pr__res_high_po_0p35 l=78.5
XRN_2 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 l=78.5
XRN_3 rn2 sn vss sky130_fd_pr__res_high_po_0p35 l=78.5
XMIN_0 d inn sn tail sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58
XMIN_1 d inn sn tail sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.900 as=2.900 pd=20.58 ps=20.58

* first-stage load
XML_d0 d d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ W2 L10 mirror load; its mismatch sets most of the offset (design notes)
XML_x0 x d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.580 as=0.580 pd=4.58 ps=4.58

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
XRZ x cz vss sky130_fd_pr__res_xhigh_po_0p69 l=38 $ nulling resistor near 1/gm2, moves the Miller zero past crossover
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF: crossover 15 to 22 kHz with 75 deg or more

* power-up hold of the tail: on a 10 us ramp to 3.6 V at slow_cold the tail
* followed VBAT to 2.1 V above the grounded inputs; about 4 pF to ground keeps
* every input-pair terminal pair under 1.72 V and leaves the differential path
XCT tail vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* estimated wire loads
Cw_tail tail vss 5f
Cw_sp sp vss 2f
Cw_sn sn vss 2f
Cw_x x vss 3f
Cw_d d vss 3f
Cw_cz cz vss 2f
Cw_out out vss 5f
Cw_pbias pbias vss 5f
Cw_nbias nbias vss 3f
Cw_cp cp vss 1f
.ends lauvref_ota
