lauvref serial: a code and a tsel state loaded through the test controller, against the same code set directly
.param code=45 tsel=1
* tester clock 25 MHz, 2 ns edges; the frame starts at t0, well after start-up,
* and both VREFs are read 0.75 ms in
.param period=40n edge=2n t0=150u
.param tcommit={t0+8.5*period}

VBAT vbat 0 DC {vdd} PWL(0 0 10u {vdd})
VDD18 vdd18 0 {vdd18}

* tester: reset low from time zero, then one frame (tsel[1:0], then trim[5:0]
* MSB first) and a commit edge; sen, sdi and commit cross VDD18/2 with the
* falling sclk edge, 20 ns before the rising edge that takes them
.param td={t0-edge/2}
Vrst rst_n 0 PWL(0 0 100u 0 {100u+edge} {vdd18})
Vsclk sclk 0 PULSE(0 {vdd18} {t0+period/2-edge/2} {edge} {edge} {period/2-edge} {period} 9)
Vsen sen 0 PWL(0 0 {td} 0 {td+edge} {vdd18} {td+8*period} {vdd18} {td+8*period+edge} 0)
Vcommit commit 0 PWL(0 0 {td+8*period} 0 {td+8*period+edge} {vdd18} {td+9*period} {vdd18} {td+9*period+edge} 0)
.param b7={floor(tsel/2)} b6={tsel-2*floor(tsel/2)}
.param b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
Vsdi sdi 0 PWL(0 0 {td} 0 {td+edge} {vdd18*b7}
+ {td+period} {vdd18*b7} {td+period+edge} {vdd18*b6}
+ {td+2*period} {vdd18*b6} {td+2*period+edge} {vdd18*b5}
+ {td+3*period} {vdd18*b5} {td+3*period+edge} {vdd18*b4}
+ {td+4*period} {vdd18*b4} {td+4*period+edge} {vdd18*b3}
+ {td+5*period} {vdd18*b3} {td+5*period+edge} {vdd18*b2}
+ {td+6*period} {vdd18*b2} {td+6*period+edge} {vdd18*b1}
+ {td+7*period} {vdd18*b1} {td+7*period+edge} {vdd18*b0}
+ {td+8*period} {vdd18*b0} {td+8*period+edge} 0)

* controller in Icarus through d_cosim
* The inputs switch at VDD18/2 with no undefined band: an edge through an
* undefined band reaches Verilog as 0-x-1, two posedges, and shifted twice.
.model cmos_in adc_bridge in_low={vdd18/2} in_high={vdd18/2}
.model cmos_out dac_bridge out_low=0 out_high={vdd18} out_undef={vdd18/2} t_rise=1n t_fall=1n
.model controller d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"]
Ain [rst_n sclk sen sdi commit] [d_rst_n d_sclk d_sen d_sdi d_commit] cmos_in
Actrl [d_rst_n d_sclk d_sen d_sdi d_commit] [d_sdo d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_tsel1 d_tsel0] controller
Aout [d_sdo d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_tsel1 d_tsel0] [sdo ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 ctsel1 ctsel0] cmos_out
Csdo sdo 0 20f

* macro loaded by the controller, each output a standard-cell driver of 1 kOhm
Rs5 ctrim5 s_trim5 1k
Rs4 ctrim4 s_trim4 1k
Rs3 ctrim3 s_trim3 1k
Rs2 ctrim2 s_trim2 1k
Rs1 ctrim1 s_trim1 1k
Rs0 ctrim0 s_trim0 1k
Rss1 ctsel1 s_tsel1 1k
Rss0 ctsel0 s_tsel0 1k
Cs5 s_trim5 0 2f
Cs4 s_trim4 0 2f
Cs3 s_trim3 0 2f
Cs2 s_trim2 0 2f
Cs1 s_trim1 0 2f
Cs0 s_trim0 0 2f
Css1 s_tsel1 0 2f
Css0 s_tsel0 0 2f
XS vbat vdd18 0 s_vref s_atest s_trim5 s_trim4 s_trim3 s_trim2 s_trim1 s_trim0 s_tsel1 s_tsel0 lauvref
Rs_tester s_atest 0 1G
Cs_tester s_atest 0 30p

* the same macro with the code and state set directly at the commit edge,
* from the reset word (code 38, tsel 0)
.param tset={tcommit-edge/2}
Vd5 dtrim5 0 PWL(0 {vdd18*1} {tset} {vdd18*1} {tset+edge} {vdd18*b5})
Vd4 dtrim4 0 PWL(0 0 {tset} 0 {tset+edge} {vdd18*b4})
Vd3 dtrim3 0 PWL(0 0 {tset} 0 {tset+edge} {vdd18*b3})
Vd2 dtrim2 0 PWL(0 {vdd18*1} {tset} {vdd18*1} {tset+edge} {vdd18*b2})
Vd1 dtrim1 0 PWL(0 {vdd18*1} {tset} {vdd18*1} {tset+edge} {vdd18*b1})
Vd0 dtrim0 0 PWL(0 0 {tset} 0 {tset+edge} {vdd18*b0})
Vds1 dtsel1 0 PWL(0 0 {tset} 0 {tset+edge} {vdd18*b7})
Vds0 dtsel0 0 PWL(0 0 {tset} 0 {tset+edge} {vdd18*b6})
Rd5 dtrim5 d_pin5 1k
Rd4 dtrim4 d_pin4 1k
Rd3 dtrim3 d_pin3 1k
Rd2 dtrim2 d_pin2 1k
Rd1 dtrim1 d_pin1 1k
Rd0 dtrim0 d_pin0 1k
Rds1 dtsel1 d_sel1 1k
Rds0 dtsel0 d_sel0 1k
Cd5 d_pin5 0 2f
Cd4 d_pin4 0 2f
Cd3 d_pin3 0 2f
Cd2 d_pin2 0 2f
Cd1 d_pin1 0 2f
Cd0 d_pin0 0 2f
Cds1 d_sel1 0 2f
Cds0 d_sel0 0 2f
XD vbat vdd18 0 d_vref d_atest d_pin5 d_pin4 d_pin3 d_pin2 d_pin1 d_pin0 d_sel1 d_sel0 lauvref
Rd_tester d_atest 0 1G
Cd_tester d_atest 0 30p

.control
set num_threads=1
save v(s_vref) v(d_vref) v(s_atest) v(d_atest) v(s_trim5) v(s_trim0) v(s_tsel0) v(sdo)
option reltol=1e-4 vntol=1e-7 abstol=1e-13
* Steps of at most 1 us in place of 0.1 us; the frame's edges still set
* breakpoints of their own. Run both ways at the three corners, serial_error_mv
* moved by at most 0.6 uV (0.12% of its limit) and each VREF by 1 uV.
tran 0.1u 0.75m 0 1u
meas tran vref_serial find v(s_vref) at=0.75m
meas tran vref_direct find v(d_vref) at=0.75m
meas tran atest_serial find v(s_atest) at=0.75m
let vref_serial_mv = vref_serial*1e3
let vref_direct_mv = vref_direct*1e3
let serial_error_mv = abs(vref_serial - vref_direct)*1e3
let atest_error_mv = abs(atest_serial - vref_serial)*1e3
echo "vref_serial_mv = $&vref_serial_mv"
echo "vref_direct_mv = $&vref_direct_mv"
echo "serial_error_mv = $&serial_error_mv"
echo "atest_error_mv = $&atest_error_mv"
.endc
.end
