* lauvref: 0.600 V trimmed Banba reference, top level
.subckt lauvref vbat vdd18 vss vref atest trim5 trim4 trim3 trim2 trim1 trim0 tsel1 tsel0
Xcore vbat vss vg vbe vb vptat vref t6 t5 t4 t3 t2 t1 lauvref_core
Xota vbat vss vb vbe vg x d lauvref_ota
Xstartup vbat vss vg x d lauvref_startup
Xtrim t6 t5 t4 t3 t2 t1 vptat trim5 trim4 trim3 trim2 trim1 trim0 vss lauvref_trim
Xmux vdd18 vss tsel1 tsel0 vref vbe vptat atest lauvref_mux
.ends lauvref
