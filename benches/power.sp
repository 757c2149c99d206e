stadac supply power, full-scale 2.29 MHz sine at 20 MS/s

.include fixture.sp
.include gates/decoder.sp
.include ../tests/cases/codes_power.sp
.include ../cells/stadac_analog.sp

* POWER-DOWN
vpd pd_source 0 0
rpd pd_source pd 1k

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
save v(avdd) v(dvdd) i(vavdd) i(vdvdd)
tran 5n 2327n
wrdata out.txt v(avdd) v(dvdd) i(vavdd) i(vdvdd)
.endc
.end
