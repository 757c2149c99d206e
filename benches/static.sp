stadac static transfer, DC sweep of the 256 codes

.include fixture.sp
.include ../cells/stadac_core.sp

* POWER-DOWN LOW
vpd pd_source 0 0
rpd pd_source pd 1k

* DRIVER INPUTS FROM THE CODE
* Flip-flops have no DC state, so the driver inputs are set here, through 1 kOhm as a flip-flop output would drive them.
vcode code 0 0
.func msb(c) {floor((c+0.5)/16)}
.func nsb(c) {floor((c+0.5)/4) - 4*msb(c)}
.func bit1(c) {floor((c+0.5)/2) - 2*floor((c+0.5)/4)}
.func bit0(c) {floor(c+0.5) - 2*floor((c+0.5)/2)}
bq0 q0_source 0 v=dvdd*u(msb(v(code)) - 0.5)
bqb0 qb0_source 0 v=dvdd*(1 - u(msb(v(code)) - 0.5))
rq0 q0_source q0 1k
rqb0 qb0_source qb0 1k
bq1 q1_source 0 v=dvdd*u(msb(v(code)) - 1.5)
bqb1 qb1_source 0 v=dvdd*(1 - u(msb(v(code)) - 1.5))
rq1 q1_source q1 1k
rqb1 qb1_source qb1 1k
bq2 q2_source 0 v=dvdd*u(msb(v(code)) - 2.5)
bqb2 qb2_source 0 v=dvdd*(1 - u(msb(v(code)) - 2.5))
rq2 q2_source q2 1k
rqb2 qb2_source qb2 1k
bq3 q3_source 0 v=dvdd*u(msb(v(code)) - 3.5)
bqb3 qb3_source 0 v=dvdd*(1 - u(msb(v(code)) - 3.5))
rq3 q3_source q3 1k
rqb3 qb3_source qb3 1k
bq4 q4_source 0 v=dvdd*u(msb(v(code)) - 4.5)
bqb4 qb4_source 0 v=dvdd*(1 - u(msb(v(code)) - 4.5))
rq4 q4_source q4 1k
rqb4 qb4_source qb4 1k
bq5 q5_source 0 v=dvdd*u(msb(v(code)) - 5.5)
bqb5 qb5_source 0 v=dvdd*(1 - u(msb(v(code)) - 5.5))
rq5 q5_source q5 1k
rqb5 qb5_source qb5 1k
bq6 q6_source 0 v=dvdd*u(msb(v(code)) - 6.5)
bqb6 qb6_source 0 v=dvdd*(1 - u(msb(v(code)) - 6.5))
rq6 q6_source q6 1k
rqb6 qb6_source qb6 1k
bq7 q7_source 0 v=dvdd*u(msb(v(code)) - 7.5)
bqb7 qb7_source 0 v=dvdd*(1 - u(msb(v(code)) - 7.5))
rq7 q7_source q7 1k
rqb7 qb7_source qb7 1k
bq8 q8_source 0 v=dvdd*u(msb(v(code)) - 8.5)
bqb8 qb8_source 0 v=dvdd*(1 - u(msb(v(code)) - 8.5))
rq8 q8_source q8 1k
rqb8 qb8_source qb8 1k
bq9 q9_source 0 v=dvdd*u(msb(v(code)) - 9.5)
bqb9 qb9_source 0 v=dvdd*(1 - u(msb(v(code)) - 9.5))
rq9 q9_source q9 1k
rqb9 qb9_source qb9 1k
bq10 q10_source 0 v=dvdd*u(msb(v(code)) - 10.5)
bqb10 qb10_source 0 v=dvdd*(1 - u(msb(v(code)) - 10.5))
rq10 q10_source q10 1k
rqb10 qb10_source qb10 1k
bq11 q11_source 0 v=dvdd*u(msb(v(code)) - 11.5)
bqb11 qb11_source 0 v=dvdd*(1 - u(msb(v(code)) - 11.5))
rq11 q11_source q11 1k
rqb11 qb11_source qb11 1k
bq12 q12_source 0 v=dvdd*u(msb(v(code)) - 12.5)
bqb12 qb12_source 0 v=dvdd*(1 - u(msb(v(code)) - 12.5))
rq12 q12_source q12 1k
rqb12 qb12_source qb12 1k
bq13 q13_source 0 v=dvdd*u(msb(v(code)) - 13.5)
bqb13 qb13_source 0 v=dvdd*(1 - u(msb(v(code)) - 13.5))
rq13 q13_source q13 1k
rqb13 qb13_source qb13 1k
bq14 q14_source 0 v=dvdd*u(msb(v(code)) - 14.5)
bqb14 qb14_source 0 v=dvdd*(1 - u(msb(v(code)) - 14.5))
rq14 q14_source q14 1k
rqb14 qb14_source qb14 1k
bq15 q15_source 0 v=dvdd*u(nsb(v(code)) - 0.5)
bqb15 qb15_source 0 v=dvdd*(1 - u(nsb(v(code)) - 0.5))
rq15 q15_source q15 1k
rqb15 qb15_source qb15 1k
bq16 q16_source 0 v=dvdd*u(nsb(v(code)) - 1.5)
bqb16 qb16_source 0 v=dvdd*(1 - u(nsb(v(code)) - 1.5))
rq16 q16_source q16 1k
rqb16 qb16_source qb16 1k
bq17 q17_source 0 v=dvdd*u(nsb(v(code)) - 2.5)
bqb17 qb17_source 0 v=dvdd*(1 - u(nsb(v(code)) - 2.5))
rq17 q17_source q17 1k
rqb17 qb17_source qb17 1k
bq18 q18_source 0 v=dvdd*bit1(v(code))
bqb18 qb18_source 0 v=dvdd*(1 - bit1(v(code)))
rq18 q18_source q18 1k
rqb18 qb18_source qb18 1k
bq19 q19_source 0 v=dvdd*bit0(v(code))
bqb19 qb19_source 0 v=dvdd*(1 - bit0(v(code)))
rq19 q19_source q19 1k
rqb19 qb19_source qb19 1k

* MACRO CORE
xdut avdd dvdd vss pd vref q0 q1 q2 q3 q4 q5 q6
+ q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ q19 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 ioutp ioutn
+ refsel trim0 trim1 trim2 trim3 trim4 trim5 trim6 stadac_core

* SWEEP METHOD
* Under ngbehavior=hsa ngspice solves each point of a DC sweep as a new operating point from scratch, and the
* closed reference loop needs gmin stepping there. With one event-driven instance in the circuit the sweep
* continues each code from the last solution instead, and falls back to a new operating point only if that fails.
* The bridge on VSS never switches and loads nothing.
abridge [vss] [sweep_marker] sweep_bridge
ainvert sweep_marker sweep_marker_inverted sweep_inverter
.model sweep_bridge adc_bridge(in_low=0.6 in_high=1.2)
.model sweep_inverter d_inverter

* A DNL of 0.01 LSB needs the output to 1e-4. KLU halves the time of a sweep that continues from code to code,
* with the same levels within 2 nV.
* gmin of 100 pS across each junction gives the drivers' leakage-held nodes a defined DC level, so the continuation
* no longer falls back to gmin stepping at cold corners. It cut the hardest seeds five to eight times and moved INL
* and DNL by 1.1e-4 LSB at most.
.option reltol=1e-4 klu gmin=1e-10

.control
set num_threads=1

* The first code and every fallback start from scratch, where direct Newton never converges on this circuit, so
* noopiter goes straight to gmin stepping and saves 100 iterations each time. It is set here, with the sweep, to
* leave the option lines that the model bench shares.
option noopiter
save v(ioutp) v(ioutn) v(xdut.fb) v(vref)
dc vcode 0 255 1
wrdata out.txt v(ioutp) v(ioutn)
wrdata fb.txt v(xdut.fb) v(vref)
rusage totiter totalcputime
.endc
.end
