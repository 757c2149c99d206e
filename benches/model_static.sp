stadac model bench, static sweep of the 256 codes with each cell's current, then wake-up and switching

.include fixture.sp
.include ../tests/cases/codes_switching.sp
.include ../cells/stadac_core.sp

* POWER-DOWN
* Low in the sweep. The transient starts in power-down, releases it at 1.2 us for the wake-up, then plays the
* switching codes on the driver inputs through the sources of codes_switching.sp, which are zero in the sweep.
* Under hsa an operating point takes a source's DC value, not its value at time zero, so the control block sets
* the DC value of vpd to DVDD before the transient.
vpd pd_source 0 dc 0 pwl(0 {dvdd} 1.2u {dvdd} 1.2002u 0)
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
rq0 q0_step q0 1k
rqb0 qb0_step qb0 1k
bq1 q1_source 0 v=dvdd*u(msb(v(code)) - 1.5)
bqb1 qb1_source 0 v=dvdd*(1 - u(msb(v(code)) - 1.5))
rq1 q1_step q1 1k
rqb1 qb1_step qb1 1k
bq2 q2_source 0 v=dvdd*u(msb(v(code)) - 2.5)
bqb2 qb2_source 0 v=dvdd*(1 - u(msb(v(code)) - 2.5))
rq2 q2_step q2 1k
rqb2 qb2_step qb2 1k
bq3 q3_source 0 v=dvdd*u(msb(v(code)) - 3.5)
bqb3 qb3_source 0 v=dvdd*(1 - u(msb(v(code)) - 3.5))
rq3 q3_step q3 1k
rqb3 qb3_step qb3 1k
bq4 q4_source 0 v=dvdd*u(msb(v(code)) - 4.5)
bqb4 qb4_source 0 v=dvdd*(1 - u(msb(v(code)) - 4.5))
rq4 q4_step q4 1k
rqb4 qb4_step qb4 1k
bq5 q5_source 0 v=dvdd*u(msb(v(code)) - 5.5)
bqb5 qb5_source 0 v=dvdd*(1 - u(msb(v(code)) - 5.5))
rq5 q5_step q5 1k
rqb5 qb5_step qb5 1k
bq6 q6_source 0 v=dvdd*u(msb(v(code)) - 6.5)
bqb6 qb6_source 0 v=dvdd*(1 - u(msb(v(code)) - 6.5))
rq6 q6_step q6 1k
rqb6 qb6_step qb6 1k
bq7 q7_source 0 v=dvdd*u(msb(v(code)) - 7.5)
bqb7 qb7_source 0 v=dvdd*(1 - u(msb(v(code)) - 7.5))
rq7 q7_step q7 1k
rqb7 qb7_step qb7 1k
bq8 q8_source 0 v=dvdd*u(msb(v(code)) - 8.5)
bqb8 qb8_source 0 v=dvdd*(1 - u(msb(v(code)) - 8.5))
rq8 q8_step q8 1k
rqb8 qb8_step qb8 1k
bq9 q9_source 0 v=dvdd*u(msb(v(code)) - 9.5)
bqb9 qb9_source 0 v=dvdd*(1 - u(msb(v(code)) - 9.5))
rq9 q9_step q9 1k
rqb9 qb9_step qb9 1k
bq10 q10_source 0 v=dvdd*u(msb(v(code)) - 10.5)
bqb10 qb10_source 0 v=dvdd*(1 - u(msb(v(code)) - 10.5))
rq10 q10_step q10 1k
rqb10 qb10_step qb10 1k
bq11 q11_source 0 v=dvdd*u(msb(v(code)) - 11.5)
bqb11 qb11_source 0 v=dvdd*(1 - u(msb(v(code)) - 11.5))
rq11 q11_step q11 1k
rqb11 qb11_step qb11 1k
bq12 q12_source 0 v=dvdd*u(msb(v(code)) - 12.5)
bqb12 qb12_source 0 v=dvdd*(1 - u(msb(v(code)) - 12.5))
rq12 q12_step q12 1k
rqb12 qb12_step qb12 1k
bq13 q13_source 0 v=dvdd*u(msb(v(code)) - 13.5)
bqb13 qb13_source 0 v=dvdd*(1 - u(msb(v(code)) - 13.5))
rq13 q13_step q13 1k
rqb13 qb13_step qb13 1k
bq14 q14_source 0 v=dvdd*u(msb(v(code)) - 14.5)
bqb14 qb14_source 0 v=dvdd*(1 - u(msb(v(code)) - 14.5))
rq14 q14_step q14 1k
rqb14 qb14_step qb14 1k
bq15 q15_source 0 v=dvdd*u(nsb(v(code)) - 0.5)
bqb15 qb15_source 0 v=dvdd*(1 - u(nsb(v(code)) - 0.5))
rq15 q15_step q15 1k
rqb15 qb15_step qb15 1k
bq16 q16_source 0 v=dvdd*u(nsb(v(code)) - 1.5)
bqb16 qb16_source 0 v=dvdd*(1 - u(nsb(v(code)) - 1.5))
rq16 q16_step q16 1k
rqb16 qb16_step qb16 1k
bq17 q17_source 0 v=dvdd*u(nsb(v(code)) - 2.5)
bqb17 qb17_source 0 v=dvdd*(1 - u(nsb(v(code)) - 2.5))
rq17 q17_step q17 1k
rqb17 qb17_step qb17 1k
bq18 q18_source 0 v=dvdd*bit1(v(code))
bqb18 qb18_source 0 v=dvdd*(1 - bit1(v(code)))
rq18 q18_step q18 1k
rqb18 qb18_step qb18 1k
bq19 q19_source 0 v=dvdd*bit0(v(code))
bqb19 qb19_source 0 v=dvdd*(1 - bit0(v(code)))
rq19 q19_step q19 1k
rqb19 qb19_step qb19 1k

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
* gmin of 100 pS gives the drivers' leakage-held nodes a DC level, as in the static bench
.option reltol=1e-4 klu gmin=1e-10

.control
set num_threads=1
* Each cell's current is the sum of its switch pair's drain currents, so it is read whichever way the cell steers
save v(ioutp) v(ioutn) v(xdut.fb) v(vref) v(pd) v(dvdd) v(xdut.vbp) v(xdut.vcasc)
save @m.xdut.xsw0.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw0.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw1.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw1.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw2.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw2.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw3.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw3.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw4.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw4.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw5.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw5.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw6.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw6.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw7.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw7.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw8.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw8.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw9.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw9.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw10.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw10.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw11.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw11.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw12.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw12.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw13.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw13.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw14.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw14.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw15.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw15.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw16.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw16.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw17.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw17.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw18.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw18.xn.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsw19.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw19.xn.msky130_fd_pr__pfet_01v8_lvt[id]
dc vcode 0 255 1
wrdata out.txt v(ioutp) v(ioutn)
wrdata fb.txt v(xdut.fb) v(vref)
wrdata cells.txt @m.xdut.xsw0.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw0.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw1.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw1.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw2.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw2.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw3.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw3.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw4.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw4.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw5.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw5.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw6.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw6.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw7.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw7.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw8.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw8.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw9.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw9.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw10.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw10.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw11.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw11.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw12.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw12.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw13.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw13.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw14.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw14.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw15.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw15.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw16.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw16.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw17.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw17.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw18.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw18.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw19.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsw19.xn.msky130_fd_pr__pfet_01v8_lvt[id]
* The transient keeps the default tolerances, since gmin of 100 pS slows the reference loop's wake-up by 8 %.
* The sweep's event-driven instance would cut trtol to 1 and treble the transient's points.
let high = v(dvdd)[0]
alter @vpd[dc] = high
option reltol=1e-3 gmin=1e-12
set xtrtol=7
tran 10n 5.2u
wrdata steps.txt v(ioutp) v(ioutn) v(pd) v(xdut.vbp) v(xdut.vcasc)
rusage totiter totalcputime
.endc
.end
