stadac model bench, one cell of each weight switched both ways

.include fixture.sp
.include ../tests/cases/codes_switching.sp
.include ../cells/stadac_analog.sp

* POWER-DOWN LOW
vpd pd_source 0 0
rpd pd_source pd 1k

* MACRO
* The thermometer code comes from sources that switch as the decoder's d_cosim outputs do, so that the decoder
* does not have to leave reset first.
xdut avdd dvdd vss clk pd vref t0 t1 t2 t3 t4 t5
+ t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 ioutp ioutn stadac_analog

* gmin of 100 pS as in the static bench: the operating point and the run take a fifth less time, and the
* settling time constant moves by 0.7 %
.option klu gmin=1e-10

.control
set num_threads=1
save v(ioutp) v(ioutn) v(clk)
tran 5n 625n
wrdata switching.txt v(ioutp) v(ioutn) v(clk)
rusage totiter totaltime
.endc
.end
