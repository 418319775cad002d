lauvref psrr: VBAT to VREF at the reset code, tsel 0, VREF at its light load
.include $ROOT/ip/lauvref.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/vref_load.spice

VBAT vbat 0 DC {vdd} AC 1
VDD18 vdd18 0 {vdd18}
Vtsel1 tsel1 0 0
Vtsel0 tsel0 0 0
XDUT vbat vdd18 0 vref atest trim5 trim4 trim3 trim2 trim1 trim0 tsel1 tsel0 lauvref
Rload vref 0 {rload_light}
Cload vref 0 {cload_light}
.running_nodesets xdut.

.control
set num_threads=1
checked_op xdut.vb xdut.vbe

* rejection as a positive figure in dB, the curve for the datasheet
ac dec 20 1 20meg
let psrr_db = -db(v(vref))
wrdata psrr_curve.txt psrr_db
meas ac psrr_100hz_db find psrr_db at=100
meas ac psrr_1khz_db find psrr_db at=1k
meas ac psrr_10khz_db find psrr_db at=10k
meas ac psrr_100khz_db find psrr_db at=100k
meas ac psrr_1mhz_db find psrr_db at=1meg
meas ac psrr_10mhz_db find psrr_db at=10meg
meas ac psrr_min_db min psrr_db
echo "psrr_100hz_db = $&psrr_100hz_db"
echo "psrr_1khz_db = $&psrr_1khz_db"
echo "psrr_10khz_db = $&psrr_10khz_db"
echo "psrr_100khz_db = $&psrr_100khz_db"
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_10mhz_db = $&psrr_10mhz_db"
echo "psrr_min_db = $&psrr_min_db"
.endc
.end
