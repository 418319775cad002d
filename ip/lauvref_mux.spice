* lauvref_mux: test multiplexer and tsel decoder, typed out by ip/gen_mux.py
.subckt lauvref_mux vdd18 vss tsel1 tsel0 vref vbe vptat atest
* input filters
XRF0 tsel0 f0 vss sky130_fd_pr__res_xhigh_po_0p35 l=440 $ 2.5 MOhm with 0.8 pF: 2 us tsel edges
XMCF0 vss f0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRF1 tsel1 f1 vss sky130_fd_pr__res_xhigh_po_0p35 l=440 $ 2.5 MOhm with 0.8 pF: 2 us tsel edges
XMCF1 vss f1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* select phases
XMP_i0 s0b f0 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, PMOS twice the NMOS
XMN_i0 s0b f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_i1 s1b f1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_i1 s1b f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC_s0b vss s0b vss vss sky130_fd_pr__nfet_01v8 w=7.76 l=7.76 ad=2.25 as=2.25 pd=16.1 ps=16.1 $ 500 fF: slows the edges on s0b
XMC_s1b vss s1b vss vss sky130_fd_pr__nfet_01v8 w=7.76 l=7.76 ad=2.25 as=2.25 pd=16.1 ps=16.1 $ 500 fF: slows the edges on s1b
XMP_j0 s0 s0b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L0.5 into 2 pF: true phase after the complement
XMN_j0 s0 s0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_j1 s1 s1b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_j1 s1 s1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC_s0 vss s0 vss vss sky130_fd_pr__nfet_01v8 w=15.52 l=15.52 ad=4.501 as=4.501 pd=31.62 ps=31.62 $ 2 pF: slows the edges on s0
XMC_s1 vss s1 vss vss sky130_fd_pr__nfet_01v8 w=15.52 l=15.52 ad=4.501 as=4.501 pd=31.62 ps=31.62 $ 2 pF: slows the edges on s1
* decoder
XMPA_n1 enb1 s1b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, PMOS twice the NMOS
XMPB_n1 enb1 s0 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA_n1 enb1 s1b n_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB_n1 n_n1 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L1: spreads the discharge of a charged stack node
XMPA_n2 enb2 s0b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, PMOS twice the NMOS
XMPB_n2 enb2 s1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA_n2 enb2 s0b n_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB_n2 n_n2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L1: spreads the discharge of a charged stack node
XMPA_n3 enb3 s1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, PMOS twice the NMOS
XMPB_n3 enb3 s0 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA_n3 enb3 s1 n_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB_n3 n_n3 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L1: spreads the discharge of a charged stack node
XMC_enb1 vss enb1 vss vss sky130_fd_pr__nfet_01v8 w=7.76 l=7.76 ad=2.25 as=2.25 pd=16.1 ps=16.1 $ 500 fF: slows the edges on enb1
XMP_e1 en1 enb1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: holds the NMOS gate at the full VDD18
XMN_e1 en1 enb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC_en1 vss en1 vss vss sky130_fd_pr__nfet_01v8 w=7.76 l=7.76 ad=2.25 as=2.25 pd=16.1 ps=16.1 $ 500 fF: slows the edges on en1
XMC_enb2 vss enb2 vss vss sky130_fd_pr__nfet_01v8 w=7.76 l=7.76 ad=2.25 as=2.25 pd=16.1 ps=16.1 $ 500 fF: slows the edges on enb2
XMP_e2 en2 enb2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: holds the NMOS gate at the full VDD18
XMN_e2 en2 enb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC_en2 vss en2 vss vss sky130_fd_pr__nfet_01v8 w=7.76 l=7.76 ad=2.25 as=2.25 pd=16.1 ps=16.1 $ 500 fF: slows the edges on en2
XMC_enb3 vss enb3 vss vss sky130_fd_pr__nfet_01v8 w=7.76 l=7.76 ad=2.25 as=2.25 pd=16.1 ps=16.1 $ 500 fF: slows the edges on enb3
XMP_e3 en3 enb3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: holds the NMOS gate at the full VDD18
XMN_e3 en3 enb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC_en3 vss en3 vss vss sky130_fd_pr__nfet_01v8 w=7.76 l=7.76 ad=2.25 as=2.25 pd=16.1 ps=16.1 $ 500 fF: slows the edges on en3
* PMOS well rail and gate drivers
XMD vpw vpw vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ thick-oxide diode: vpw a few hundred mV under VDD18
XMP_g1 pg1 en1 vpw vpw sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on vpw: PMOS gate off level below VDD18
XMN_g1 pg1 en1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC_pg1 vss pg1 vss vss sky130_fd_pr__nfet_01v8 w=7.76 l=7.76 ad=2.25 as=2.25 pd=16.1 ps=16.1 $ 500 fF: slows the edges on pg1
XMP_g2 pg2 en2 vpw vpw sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on vpw: PMOS gate off level below VDD18
XMN_g2 pg2 en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC_pg2 vss pg2 vss vss sky130_fd_pr__nfet_01v8 w=7.76 l=7.76 ad=2.25 as=2.25 pd=16.1 ps=16.1 $ 500 fF: slows the edges on pg2
XMP_g3 pg3 en3 vpw vpw sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on vpw: PMOS gate off level below VDD18
XMN_g3 pg3 en3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC_pg3 vss pg3 vss vss sky130_fd_pr__nfet_01v8 w=7.76 l=7.76 ad=2.25 as=2.25 pd=16.1 ps=16.1 $ 500 fF: slows the edges on pg3
* path 1, vref
XMH1 vref vdd18 x1 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native: passes vbe at slow_cold, keeps x under VDD18
XMTN1 x1 en1 atest vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ under 1 MOhm at slow_cold against the 1 GOhm tester
XMTP1 x1 pg1 atest vpw sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same size as the NMOS; well and gate-off level at vpw
* path 2, vbe
XMH2 vbe vdd18 x2 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native: passes vbe at slow_cold, keeps x under VDD18
XMTN2 x2 en2 atest vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ under 1 MOhm at slow_cold against the 1 GOhm tester
XMTP2 x2 pg2 atest vpw sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same size as the NMOS; well and gate-off level at vpw
* path 3, vptat
XMH3 vptat vdd18 x3 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native: passes vbe at slow_cold, keeps x under VDD18
XML3 y3 vss x3 x3 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W1 L4: 0.06 to 0.18 uA into the pin, about 0.7 MOhm settled
XMTN3 y3 en3 atest vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ under 1 MOhm at slow_cold against the 1 GOhm tester
XMTP3 y3 pg3 atest vpw sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same size as the NMOS; well and gate-off level at vpw
* estimated wire loads
Cw_atest atest vss 30f
Cw_vref vref vss 5f
Cw_vbe vbe vss 5f
Cw_vptat vptat vss 5f
Cw_x1 x1 vss 1f
Cw_x2 x2 vss 1f
Cw_x3 x3 vss 1f
Cw_y3 y3 vss 1f
Cw_f0 f0 vss 1f
Cw_f1 f1 vss 1f
Cw_s0b s0b vss 1f
Cw_s1b s1b vss 1f
Cw_s0 s0 vss 1f
Cw_s1 s1 vss 1f
Cw_vpw vpw vss 1f
Cw_enb1 enb1 vss 1f
Cw_enb2 enb2 vss 1f
Cw_enb3 enb3 vss 1f
Cw_en1 en1 vss 1f
Cw_en2 en2 vss 1f
Cw_en3 en3 vss 1f
Cw_pg1 pg1 vss 1f
Cw_pg2 pg2 vss 1f
Cw_pg3 pg3 vss 1f
.ends lauvref_mux
