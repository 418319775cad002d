* pnp instances of a core, for the model bench's emitter count
.subckt lauvref_ota vbat vss inp inn out cz hold
XQ9 vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends lauvref_ota
.subckt lauvref_core vbat vss vg vbe vb vptat vref t6 t5 t4 t3 t2 t1
X9 vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40
X10 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40 $ comment
X19 vss vss
+ vptat sky130_fd_pr__pnp_05v5_W3p40L3p40
X28 vss vss vptat sky130_fd_pr__pnp_05v5_W3p40L3p40
X59 vbe net_18 vss sky130_fd_pr__res_xhigh_po_0p69 l=48.0
.ends lauvref_core
