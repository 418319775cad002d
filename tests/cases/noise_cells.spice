* cells for the stand-in test: five res_xhigh_po instances in three sizes, other devices left alone
.subckt leg top bot vss
XR1 top m1 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0 $ first unit
XR2 m1 m2 vss sky130_fd_pr__res_xhigh_po_0p69
+ l=48
XR3 m2 m3 vss sky130_fd_pr__res_xhigh_po_0p35 l = 90 mult=1
XM1 top gate bot bot sky130_fd_pr__pfet_g5v0d10v5 w=8.0 l=20.0
XR4 m3 bot vss sky130_fd_pr__res_high_po_0p35 l=10
R5 m3 bot 1meg
.ends leg
.subckt ext a b VSUBS
X0 a n1 VSUBS sky130_fd_pr__res_xhigh_po_0p69 l=1.28
X1 n1 b VSUBS sky130_fd_pr__res_xhigh_po_0p69 l=48
C0 n1 VSUBS 1f
.ends ext
