lauvref startup: VBAT ramp from zero node voltages, reset code, mux idle
* The leaves are wired here as in ip/lauvref.spice, with five bench probes and VREF's load added:
* ammeters on the start-up's vg, x and d pins, an ammeter on the core's VBAT pin and
* an input offset source ahead of the amplifier's non-inverting input.
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/vref_load.spice
.param ramp_us=10
.param offset_mv=0
* VREF's load end, heavy unless the row's condition says light
.param load=heavy
.param heavy=0 light=1

VBAT vbat 0 DC {vdd} PWL(0 0 {ramp_us*1u} {vdd})
VDD18 vdd18 0 {vdd18}
Vramp ramp_us 0 {ramp_us}
Vtsel1 tsel1 0 0
Vtsel0 tsel0 0 0

Vcorebat vbat vbat_core 0
Xcore vbat_core 0 vg vbe vb vptat vref t6 t5 t4 t3 t2 t1 lauvref_core
Voffset vb inp {offset_mv*1m}
Xota vbat 0 inp vbe vg x d lauvref_ota
Vsense vg vg_startup 0
Vseed x x_startup 0
Vjoin d d_startup 0
Xstartup vbat 0 vg_startup x_startup d_startup lauvref_startup
Xtrim t6 t5 t4 t3 t2 t1 vptat trim5 trim4 trim3 trim2 trim1 trim0 0 lauvref_trim
Xmux vdd18 0 tsel1 tsel0 vref vbe vptat atest lauvref_mux
Rload vref 0 {load == light ? rload_light : rload_heavy}
Cload vref 0 {load == light ? cload_light : cload_heavy}
.running_nodesets
* The transient starts from its own op with VBAT at 0 V, VDD18 and the trim
* inputs already up. With uic every node started at 0 V under VDD18 at its full
* value, and the first nanoseconds kicked VREF to 0.3 V through the trim
* switches, a bench step no supply makes. The deck sets no .ic: ngspice held
* the .ic nodes during the running op too, which then landed on the zero-current
* state or a false point at 2.1 V.

.control
set num_threads=1
set filetype=binary

* running operating point: the final value and the residual, the start-up's
* currents into vg, x and d, each taken as a magnitude. With the amplifier's
* offset at slow_cold every op try can land on the unstable point where the
* offset cancels R1b's 3% below pnp turn-on, so the ladder ends in a 1 ms
* power-up, and its last point stands for the op once settled.
checked_op inp vbe settled
let vref_op = opv_vref
let vref_op_mv = vref_op*1e3
echo "vref_op_mv = $&vref_op_mv"
* a transient's capacitive currents would swamp the residual, so it comes
* from a true op only
if opv_transient = 0
  let branch = i(Vcorebat)/3
  let residual_pct = (abs(i(Vsense)) + abs(i(Vseed)) + abs(i(Vjoin)))/branch*100
  echo "residual_pct = $&residual_pct"
else
  echo "startup: the running point is a transient's last point, residual_pct not taken"
end

* each analysis starts a new plot, so results are carried on as variables
set vref_op = "$&vref_op"
let tstop = (vecmax(v(ramp_us)) + 600)*1u
let tcheck = (vecmax(v(ramp_us)) + 290)*1u
set tstop = "$&tstop"
set tcheck = "$&tcheck"

* power-up from VBAT at 0 V; the raw file holds the nodes of the power-up
* figures and, written out by bench/deck.py, the 1.8 V devices' terminals
save_stress vbat vref vbe vptat
option reltol=1e-4 vntol=1e-7 abstol=1e-13
* Steps of at most 1 us in place of 0.1 us take a fifth of the CPU time. Run
* both ways at slow_cold and fast_hot in every condition, settle_us moved by at
* most 0.72 us, peak_v by 2.0 mV, stress18_v by 0.19 mV and the other figures
* by 1 uV at most, each under 0.5% of its limit.
tran 0.1u $tstop 0 1u
write stress.raw
* VBAT is at 0 V at the first point, so every node must be near 0 V there. After
* an op retry the transient's own op once landed on a false point of the kit's
* behavioural resistor (vptat at -1.44 V, slow_cold, -6.5 mV of offset), and the
* power-up that followed said nothing of the circuit.
let start_off = abs(v(vref)[0]) + abs(v(vbe)[0]) + abs(v(vptat)[0])
if start_off > 0.1
  echo "startup: the power-up starts $&start_off V off 0 V on vref, vbe and vptat"
  quit 1
end
meas tran vref_check find v(vref) at=$tcheck
let error_300us_mv = abs(vref_check - $vref_op)*1e3
echo "error_300us_mv = $&error_300us_mv"
let vref_end_mv = v(vref)[length(v(vref))-1]*1e3
echo "vref_end_mv = $&vref_end_mv"
.endc
.end
