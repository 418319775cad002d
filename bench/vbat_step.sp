lauvref vbat step: VBAT steps 0.3 V inward from the row's end and back, reset code, mux idle
* The leaves are wired here as in ip/lauvref.spice, with an ammeter on the core's
* VBAT pin. The row's vdd is the end of the VBAT range that the steps start from.
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/vref_load.spice
* VREF's load end, heavy unless the row's condition says light
.param load=heavy
.param heavy=0 light=1
.param level={vdd < 2.9 ? vdd+0.3 : vdd-0.3}
.csparam vbat_level={level}

* step in at 10 us, back at 211 us, each in 1 us
VBAT vbat 0 DC {vdd} PWL(0 {vdd} 10u {vdd} 11u {level} 211u {level} 212u {vdd})
VDD18 vdd18 0 {vdd18}
Vtsel1 tsel1 0 0
Vtsel0 tsel0 0 0

Vcorebat vbat vbat_core 0
Xcore vbat_core 0 vg vbe vb vptat vref t6 t5 t4 t3 t2 t1 lauvref_core
Xota vbat 0 vb vbe vg x d lauvref_ota
Xstartup vbat 0 vg x d lauvref_startup
Xtrim t6 t5 t4 t3 t2 t1 vptat trim5 trim4 trim3 trim2 trim1 trim0 0 lauvref_trim
Xmux vdd18 0 tsel1 tsel0 vref vbe vptat atest lauvref_mux
Rload vref 0 {load == light ? rload_light : rload_heavy}
Cload vref 0 {load == light ? cload_light : cload_heavy}
.running_nodesets

.control
set num_threads=1

* running point at the inner level
op_setup
alter vbat dc = vbat_level
checked_op vb vbe
let vref_level = v(vref)
set vref_level = "$&vref_level"

* running point at the row's end, where the transient starts
reset
checked_op vb vbe
let vref_op = v(vref)
set vref_op = "$&vref_op"
let vref_op_mv = vref_op*1e3
echo "vref_op_mv = $&vref_op_mv"

* A 5 us step limit gave the recovery and peak of a 0.2 us one to within 0.05 mV
* at tt, 2.2 V and the heavy load, in half the time. The tolerances are the
* startup deck's. The op ladder's tighter ones, which stay set, moved the
* recovery by at most 0.17 mV over the twelve runs of the rows, and took 490 s
* of CPU against 356 s.
save vref vbat vg
option reltol=1e-4 vntol=1e-7 abstol=1e-13
tran 5u 311u 0 5u
let vref_start = v(vref)[0]
let start_moved = abs(vref_start - $vref_op)
if start_moved > 0.5m
  echo "vbat_step: the transient started $&start_moved V away from the running point"
  quit 1
end
wrdata vbat_step.txt v(vref) v(vbat) v(vg)

* 100 us after each step, against the running point at the level stepped to
meas tran vref_in find v(vref) at=110u
meas tran vref_back find v(vref) at=311u
let recovery_in = abs(vref_in - $vref_level)
let recovery_back = abs(vref_back - $vref_op)
let recovery_mv = recovery_in*1e3
if recovery_back > recovery_in
  let recovery_mv = recovery_back*1e3
end
echo "recovery_mv = $&recovery_mv"

* largest distance from the level's running point, each step up to the next
let inward = (time ge 10u) * (time lt 211u)
let outward = time ge 211u
let distance = inward*abs(v(vref) - $vref_level) + outward*abs(v(vref) - $vref_op)
let peak_mv = vecmax(distance)*1e3
echo "peak_mv = $&peak_mv"
.endc
.end
