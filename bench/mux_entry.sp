lauvref mux entry: each mux state entered from a test pin at 0 V, after power-up
.include $ROOT/ip/lauvref.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/vref_load.spice

* The transient powers up from its own op with VBAT at 0 V, which puts the test
* pin at 0 V, and enters the state under test at 400 us.
VBAT vbat 0 DC {vdd} PWL(0 0 10u {vdd})
VDD18 vdd18 0 {vdd18}
* tsel from standard-cell outputs, idle until 400 us, then the state under test
Vtsel1 dtsel1 0 DC {vdd18*floor(tsel/2)} PWL(0 0 400u 0 400.001u {vdd18*floor(tsel/2)})
Vtsel0 dtsel0 0 DC {vdd18*(tsel-2*floor(tsel/2))} PWL(0 0 400u 0 400.001u {vdd18*(tsel-2*floor(tsel/2))})
Rtsel1 dtsel1 tsel1 1k
Rtsel0 dtsel0 tsel0 1k
Ctsel1 tsel1 0 2f
Ctsel0 tsel0 0 2f
Vstate state 0 {tsel}
XDUT vbat vdd18 0 vref atest trim5 trim4 trim3 trim2 trim1 trim0 tsel1 tsel0 lauvref
* VREF's peak is the row this transient is for, so VREF carries its light load
Rload vref 0 {rload_light}
Cload vref 0 {cload_light}
.running_nodesets xdut.
* No .ic: ngspice holds .ic nodes in the running op as well, which then landed
* on the zero-current state at ss, -40 C, 2.2 V with low passives (design notes).

.control
set num_threads=1
set filetype=binary

* settled state under test with the tester
checked_op xdut.vb xdut.vbe
let vref_loaded = v(vref)
set vref_loaded = "$&vref_loaded"

* power-up, then the state under test from a pin at 0 V; the raw files hold
* VREF and, written out by bench/deck.py, the 1.8 V devices' terminals
save_stress vref
option reltol=1e-4 vntol=1e-7
* Steps of at most 1 us in place of 0.2 us. Run both ways at the three corners
* and every tsel, settle_mv moved by at most 2.2 uV and vref_peak_mv by 0.2 mV,
* each under 0.3% of its limit, and stress18_v (the worst of both transients
* below) by 0.2 mV upwards.
tran 0.2u 2.4m 0 1u
write stress.raw
let vref_settled = v(vref)[length(v(vref))-1]
let settle_mv = abs(vref_settled - $vref_loaded)*1e3
echo "settle_mv = $&settle_mv"
meas tran vref_peak_run max v(vref) from=400u
set vref_peak_run = "$&vref_peak_run"

* The first 30 us after entry again, in steps of at most 0.2 us: the 1.8 V
* devices peak within 2 us of the tsel edge, which steps of 1 us under-sample
* (1.8011 V against 1.8058 V at tt, tsel 3).
tran 0.2u 430u
write stress_entry.raw
meas tran vref_peak max v(vref) from=400u
if $vref_peak_run > vref_peak
  let vref_peak = $vref_peak_run
end
let vref_peak_mv = vref_peak*1e3
echo "vref_peak_mv = $&vref_peak_mv"
.endc
.end
