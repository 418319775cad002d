lauvref supply: VBAT current at idle, reset code, mux idle
.include $ROOT/ip/lauvref.spice
.include $ROOT/bench/fixture.spice

VBAT vbat 0 {vdd}
VDD18 vdd18 0 {vdd18}
Vtsel1 tsel1 0 0
Vtsel0 tsel0 0 0
XDUT vbat vdd18 0 vref atest trim5 trim4 trim3 trim2 trim1 trim0 tsel1 tsel0 lauvref
.running_nodesets xdut.

.control
set num_threads=1
save vref xdut.vb xdut.vbe i(VBAT)
checked_op xdut.vb xdut.vbe
let vref_op = v(vref)
set vref_op = "$&vref_op"

* idle current from a transient that starts at the running op
tran 1u 200u
meas tran ibat avg i(VBAT) from=100u to=200u
meas tran vref_end find v(vref) at=200u
let vref_idle_mv = vref_end*1e3
echo "vref_idle_mv = $&vref_idle_mv"

* The current counts only where VREF ends at its running value: a core that
* fell into its zero-current state during the transient draws less.
let vref_moved = abs(vref_end - $vref_op)
if vref_moved > 1m
  echo "supply: VREF ended $&vref_moved V away from its running value, no current taken"
  quit 1
end
let ibat_ua = -ibat*1e6
echo "ibat_ua = $&ibat_ua"
.endc
.end
