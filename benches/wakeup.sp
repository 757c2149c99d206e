stadac wake-up from power-down with code 255 applied

.include fixture.sp
.include cosim/decoder.sp
.include ../cells/stadac_analog.sp

* POWER-DOWN
* Falls at 0.2 us, after four clock periods in the parked state
vpd pd_source 0 pwl(0 {dvdd} 0.2u {dvdd} 0.2002u 0)
rpd pd_source pd 1k

* CODE 255 HELD
vd0 d0 0 {dvdd}
vd1 d1 0 {dvdd}
vd2 d2 0 {dvdd}
vd3 d3 0 {dvdd}
vd4 d4 0 {dvdd}
vd5 d5 0 {dvdd}
vd6 d6 0 {dvdd}
vd7 d7 0 {dvdd}

* MACRO
xdut avdd dvdd vss clk pd vref t0 t1 t2 t3 t4 t5
+ t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 ioutp ioutn
+ refsel trim0 trim1 trim2 trim3 trim4 trim5 trim6 stadac_analog

* KLU halves the CPU time against the default solver. A 5 ns largest step and reltol=3e-3 halve it again, with
* settled samples within 0.005 LSB of the defaults.
.option klu reltol=3e-3

.control
set num_threads=1
* The decoder's XSPICE bridges make ngspice cut trtol from 7 to 1 for the whole circuit. Its default of 7, with the
* shorter park and run, takes 40 % fewer time points for the same wake-up within 0.001 us.
set xtrtol=7
save v(ioutp) v(ioutn) v(pd) v(xdut.xcore.vbp)
* The run ends 3.5 us after PD falls, past the 3 us row
tran 5n 3.7u
wrdata out.txt v(ioutp) v(ioutn) v(pd)
wrdata vbp.txt v(xdut.xcore.vbp)
.endc
.end
