lauvref loop: core loop gain broken at the amplifier output, tester on the test pin
* The leaves are wired here as in ip/lauvref.spice, with the loop broken between
* the amplifier's output and vg. Both a series voltage and a shunt current are
* injected there, and the two runs give the loop gain without loading error.
.include $ROOT/bench/fixture.spice

VBAT vbat 0 {vdd}
VDD18 vdd18 0 {vdd18}
Vtsel1 dtsel1 0 {vdd18*floor(tsel/2)}
Vtsel0 dtsel0 0 {vdd18*(tsel-2*floor(tsel/2))}
Rtsel1 dtsel1 tsel1 1k
Rtsel0 dtsel0 tsel0 1k

Xcore vbat 0 vg vbe vb vptat vref t6 t5 t4 t3 t2 t1 lauvref_core
Xota vbat 0 vb vbe vg_ota x d lauvref_ota
Xstartup vbat 0 vg x d lauvref_startup
Xtrim t6 t5 t4 t3 t2 t1 vptat trim5 trim4 trim3 trim2 trim1 trim0 0 lauvref_trim
Xmux vdd18 0 tsel1 tsel0 vref vbe vptat atest lauvref_mux
Vinject vg_ota vg DC 0 AC 1
Iinject 0 vg DC 0 AC 0
.running_nodesets
.nodeset v(vg_ota)={vdd-1.25}

.control
set num_threads=1
checked_op vb vbe

* voltage injection
ac dec 20 0.1 100meg
let tv = -v(vg_ota)/v(vg)
* the plot's name depends on how many retries reset the circuit
set vplot = $curplot

* current injection
alter Vinject ac = 0
alter Iinject ac = 1
ac dec 20 0.1 100meg
let ix = i(Vinject)
let ti = -ix/(ix + 1)

let gain = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let gain_db = db(gain)
let phase_deg = cph(gain)*180/pi
* the loop gain's curve, for the datasheet
wrdata loop_gain.txt gain_db phase_deg
meas ac crossover_hz when gain_db=0 fall=1
meas ac phase_at_crossover find phase_deg at=crossover_hz
let phase_margin_deg = 180 + phase_at_crossover
echo "phase_margin_deg = $&phase_margin_deg"
let crossover_khz = crossover_hz/1e3
echo "crossover_khz = $&crossover_khz"
* Where the phase never reaches -180 deg below 100 MHz, the largest gain past
* the crossover stands in as a lower bound of the gain margin.
let phase180_hz = -1
meas ac phase180_hz when phase_deg=-180 cross=1
if phase180_hz > 0
  meas ac gain_at_phase180 find gain_db at=phase180_hz
  let gain_margin_db = -gain_at_phase180
else
  let above = frequency > crossover_hz
  let gain_margin_db = -vecmax(gain_db*above - 1000*(1 - above))
end
echo "gain_margin_db = $&gain_margin_db"
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
