stadac sine, 512-sample coherent full-scale sine of 59 cycles

.include fixture.sp
.include cosim/decoder.sp
.include ../tests/cases/codes_sine.sp
.include ../cells/stadac_analog.sp

* POWER-DOWN
vpd pd_source 0 0
rpd pd_source pd 1k

* MACRO
xdut avdd dvdd vss clk pd vref t0 t1 t2 t3 t4 t5
+ t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 ioutp ioutn
+ refsel trim0 trim1 trim2 trim3 trim4 trim5 trim6 stadac_analog

* KLU halves the CPU time against the default solver. The steps are set by the edges, so a 5 ns largest step,
* reltol=3e-3 and a charge tolerance of 0.1 pC take a third of the time of the defaults, and SFDR stays within
* 0.1 dB of them; the outputs hold over 1 pC, so their own step control is unchanged.
.option klu reltol=3e-3 chgtol=1e-13

.control
set num_threads=1
* The decoder's XSPICE bridges make ngspice cut trtol from 7 to 1 for the whole circuit. A trtol of 3 takes 18 %
* fewer time points for SFDR within 0.02 dB; 7 moved it by 0.16 dB.
set xtrtol=3
save v(ioutp) v(ioutn)
tran 5n 26177n
wrdata out.txt v(ioutp) v(ioutn)
.endc
.end
