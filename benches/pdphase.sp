stadac power-down released and asserted at one phase of CLK, with changing codes

.include fixture.sp
.include cosim/decoder.sp
.include ../tests/cases/codes_pdphase.sp
.include ../cells/stadac_analog.sp

* POWER-DOWN
* Falls at 0.3 us and rises 3.5 us later, each moved by pd_phase against the clock
.param pd_phase=0
.param shift={pd_phase}
.param pd_fall={300n + shift} pd_rise={3.8u + shift}
vpd pd_source 0 pwl(0 {dvdd} {pd_fall} {dvdd} {pd_fall + 200p} 0 {pd_rise} 0 {pd_rise + 200p} {dvdd})
rpd pd_source pd 1k

* MACRO
xdut avdd dvdd vss clk pd vref t0 t1 t2 t3 t4 t5
+ t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 ioutp ioutn
+ refsel trim0 trim1 trim2 trim3 trim4 trim5 trim6 stadac_analog

.option klu reltol=3e-3

.control
set num_threads=1
save v(ioutp) v(ioutn) v(pd) v(dvdd) v(xdut.ckg)
save v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9)
save v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15) v(xdut.q16) v(xdut.q17) v(xdut.q18) v(xdut.q19)
tran 5n 4300n
wrdata out.txt v(ioutp) v(ioutn) v(pd) v(dvdd) v(xdut.ckg)
wrdata cells.txt v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11) v(xdut.q12) v(xdut.q13) v(xdut.q14) v(xdut.q15) v(xdut.q16) v(xdut.q17) v(xdut.q18) v(xdut.q19)
.endc
.end
