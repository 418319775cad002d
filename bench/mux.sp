lauvref mux: settled VREF and test pin with the tester on the pin, each mux state
.include $ROOT/ip/lauvref.spice
.include $ROOT/bench/fixture.spice

VBAT vbat 0 {vdd}
VDD18 vdd18 0 {vdd18}
* tsel from standard-cell outputs
Vtsel1 dtsel1 0 {vdd18*floor(tsel/2)}
Vtsel0 dtsel0 0 {vdd18*(tsel-2*floor(tsel/2))}
Rtsel1 dtsel1 tsel1 1k
Rtsel0 dtsel0 tsel0 1k
Ctsel1 tsel1 0 2f
Ctsel0 tsel0 0 2f
Vstate state 0 {tsel}
XDUT vbat vdd18 0 vref atest trim5 trim4 trim3 trim2 trim1 trim0 tsel1 tsel0 lauvref
.running_nodesets xdut.

.control
set num_threads=1

* unloaded: mux idle, nothing on the pin
op_setup
alter Vtsel1 dc = 0
alter Vtsel0 dc = 0
alter Rtester = 1e18
checked_op xdut.vb xdut.vbe
let vref_unloaded = v(vref)
* each analysis starts a new plot, so results are carried on as variables
set vref_unloaded = "$&vref_unloaded"

* settled state under test with the tester
reset
checked_op xdut.vb xdut.vbe
let state = v(state)
let vref_loaded = v(vref)
let dvref_mv = abs(vref_loaded - $vref_unloaded)*1e3
echo "dvref_mv = $&dvref_mv"
if state > 0.5
  let selected = v(vref)
  if state > 1.5
    let selected = v(xdut.vbe)
  end
  if state > 2.5
    let selected = v(xdut.vptat)
  end
  let atest_error_mv = abs(v(atest) - selected)*1e3
  echo "atest_error_mv = $&atest_error_mv"
end
.endc
.end
