lauvref supply: VBAT current at idle, reset code, mux idle
.include $ROOT/ip/lauvref.spice
.include $ROOT/bench/fixture.spice

VBAT vbat 0 {vdd}
VDD18 vdd18 0 {vdd18}
Vtsel1 tsel1 0 0
Vtsel0 tsel0 0 0
XDUT vbat vdd18 0 vref atest trim5 trim4 trim3 trim2 trim1 trim0 tsel1 tsel0 lauvref
.nodeset v(xdut.vg)={vdd-1.25} v(xdut.vbe)=0.64 v(xdut.vb)=0.64 v(xdut.vptat)=0.59 v(vref)=0.6
.nodeset v(xdut.cz)=0.9 v(xdut.xota.x)=0.9 v(xdut.xota.d)=0.88 v(xdut.xota.tail)=1.6 v(xdut.xota.pbias)={vdd-1.15}
.nodeset v(xdut.xstartup.h)={vdd} v(xdut.xstartup.k)={vdd-0.8} v(xdut.hold)=0

.control
set num_threads=1
save vref xdut.vb xdut.vbe i(VBAT)
checked_op xdut.vb xdut.vbe

* idle current from a transient that starts at the running op
tran 1u 200u
meas tran ibat avg i(VBAT) from=100u to=200u
meas tran vref_end find v(vref) at=200u
let ibat_ua = -ibat*1e6
echo "ibat_ua = $&ibat_ua"
let vref_idle_mv = vref_end*1e3
echo "vref_idle_mv = $&vref_idle_mv"
.endc
.end
