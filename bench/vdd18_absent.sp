lauvref vdd18 absent: VBAT up with VDD18 unpowered, then VDD18 up with the reset code
* The leaves are wired here as in ip/lauvref.spice, with an ammeter on the core's
* VBAT pin. The trim drivers are standard-cell outputs on VDD18, so each one
* follows the VDD18 pin at its bit of the reset code and is low while VDD18 is
* absent. The fixture's drivers hold their level whatever VDD18 does, so the deck
* has its own drivers and repeats the fixture's tester load.
.include $ROOT/bench/vref_load.spice
.param code=38

VBAT vbat 0 DC {vdd} PWL(0 0 10u {vdd})
* unpowered through 1 kOhm until 1 ms, then up in 10 us
VDD18 vdd18_source 0 DC {vdd18} PWL(0 0 1m 0 1.01m {vdd18})
Rvdd18 vdd18_source vdd18 1k
Vtsel1 tsel1 0 0
Vtsel0 tsel0 0 0

* trim drivers on VDD18, 1 kOhm and a few fF as in the fixture
Btrim5 dtrim5 0 V=({floor(code/32)-2*floor(code/64)})*v(vdd18)
Btrim4 dtrim4 0 V=({floor(code/16)-2*floor(code/32)})*v(vdd18)
Btrim3 dtrim3 0 V=({floor(code/8)-2*floor(code/16)})*v(vdd18)
Btrim2 dtrim2 0 V=({floor(code/4)-2*floor(code/8)})*v(vdd18)
Btrim1 dtrim1 0 V=({floor(code/2)-2*floor(code/4)})*v(vdd18)
Btrim0 dtrim0 0 V=({code-2*floor(code/2)})*v(vdd18)
Rtrim5 dtrim5 trim5 1k
Rtrim4 dtrim4 trim4 1k
Rtrim3 dtrim3 trim3 1k
Rtrim2 dtrim2 trim2 1k
Rtrim1 dtrim1 trim1 1k
Rtrim0 dtrim0 trim0 1k
Ctrim5 trim5 0 2f
Ctrim4 trim4 0 2f
Ctrim3 trim3 0 2f
Ctrim2 trim2 0 2f
Ctrim1 trim1 0 2f
Ctrim0 trim0 0 2f

* tester: 1 GOhm parallel 30 pF
Rtester atest 0 1G
Ctester atest 0 30p

Vcorebat vbat vbat_core 0
Xcore vbat_core 0 vg vbe vb vptat vref t6 t5 t4 t3 t2 t1 lauvref_core
Xota vbat 0 vb vbe vg x d lauvref_ota
Xstartup vbat 0 vg x d lauvref_startup
Xtrim t6 t5 t4 t3 t2 t1 vptat trim5 trim4 trim3 trim2 trim1 trim0 0 lauvref_trim
Xmux vdd18 0 tsel1 tsel0 vref vbe vptat atest lauvref_mux
Rload vref 0 {rload_heavy}
Cload vref 0 {cload_heavy}
.running_nodesets
* The transient starts from its own op with VBAT and VDD18 at 0 V, as the
* startup deck's does.

.control
set num_threads=1
set filetype=ascii

* VDD18 absent and every logic input low: code 0
op_setup
alter VDD18 dc = 0
checked_op vb vbe
let vref_absent = v(vref)
set vref_absent = "$&vref_absent"
let vref_absent_mv = vref_absent*1e3
echo "vref_absent_mv = $&vref_absent_mv"
let absent_current_pa = -i(VDD18)*1e12
echo "absent_current_pa = $&absent_current_pa"

* VDD18 up at the reset code: the running point
reset
checked_op vb vbe
let vref_op = v(vref)
set vref_op = "$&vref_op"
let vref_op_mv = vref_op*1e3
echo "vref_op_mv = $&vref_op_mv"

* VBAT up from 0 V with VDD18 absent, VDD18 up at 1 ms. A 5 us step limit gave
* the errors of a 0.2 us one to within 1 uV at tt and fast_hot and the stress to
* within 50 uV, in a ninth of the time at tt.
save all
option reltol=1e-4 vntol=1e-7 abstol=1e-13
tran 5u 1.31m 0 5u
write stress.raw

meas tran vref_300us find v(vref) at=300u
let vref_300us_mv = vref_300us*1e3
echo "vref_300us_mv = $&vref_300us_mv"
let absent_error_mv = abs(vref_300us - $vref_absent)*1e3
echo "absent_error_mv = $&absent_error_mv"

* 300 us after VDD18's ramp ends
meas tran vref_arrival find v(vref) at=1.31m
let arrival_error_mv = abs(vref_arrival - $vref_op)*1e3
echo "arrival_error_mv = $&arrival_error_mv"
.endc
.end
