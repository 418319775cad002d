lauvref restart: a running core pushed into its zero-current state, reset code, mux idle
* The leaves are wired here as in ip/lauvref.spice, with an ammeter on the core's
* VBAT pin and a bench pull on vg. The pull is a current into vg in proportion
* to VBAT - vg (10 kOhm while on), so it lifts vg to VBAT and never above it.
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/vref_load.spice

VBAT vbat 0 {vdd}
VDD18 vdd18 0 {vdd18}
Vtsel1 tsel1 0 0
Vtsel0 tsel0 0 0

Vcorebat vbat vbat_core 0
Xcore vbat_core 0 vg vbe vb vptat vref t6 t5 t4 t3 t2 t1 lauvref_core
Xota vbat 0 vb vbe vg x d lauvref_ota
Xstartup vbat 0 vg x d lauvref_startup
Xtrim t6 t5 t4 t3 t2 t1 vptat trim5 trim4 trim3 trim2 trim1 trim0 0 lauvref_trim
Xmux vdd18 0 tsel1 tsel0 vref vbe vptat atest lauvref_mux
Rload vref 0 {rload_heavy}
Cload vref 0 {cload_heavy}
.running_nodesets

* pull on from 10 to 11 us, vg held at VBAT until 31 us, off at 32 us
Vpull pull 0 PWL(0 0 10u 0 11u 1 31u 1 32u 0)
Bpull 0 vg I=v(pull)*(v(vbat) - v(vg))/1e4

.control
set num_threads=1

* running point
checked_op vb vbe
let vref_op = v(vref)
set vref_op = "$&vref_op"
let vref_op_mv = vref_op*1e3
echo "vref_op_mv = $&vref_op_mv"
let current_op = i(Vcorebat)
set current_op = "$&current_op"

* A 5 us step limit gave the error of a 0.2 us one to within 1 uV at tt, in
* three fifths of the time. The tolerances are the startup deck's. The op
* ladder's tighter ones, which stay set, gave the same errors to 1 uV at the
* three corners in 95 s of CPU against 61 s.
save vref vbat vg i(Vcorebat)
option reltol=1e-4 vntol=1e-7 abstol=1e-13
tran 5u 332u 0 5u
let vref_start = v(vref)[0]
let start_moved = abs(vref_start - $vref_op)
if start_moved > 0.5m
  echo "restart: the transient started $&start_moved V away from the running point"
  quit 1
end
wrdata restart.txt v(vref) v(vbat) v(vg) i(Vcorebat)

* core current over the last 10 us of the hold, as a share of the running
* current, which leaves out the few uA that vg's edge drives out of the pin
let held = (time ge 21u) * (time le 31u)
let current_min_pct = vecmin(i(Vcorebat)*held + (1 - held)*$current_op)/$current_op*100
echo "current_min_pct = $&current_min_pct"

* 300 us after the pull has let go
meas tran vref_check find v(vref) at=332u
let error_300us_mv = abs(vref_check - $vref_op)*1e3
echo "error_300us_mv = $&error_300us_mv"
.endc
.end
