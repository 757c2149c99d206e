stadac full-scale trim, operating points of the whole core at code 255 on the on-chip reference

.include fixture.sp
.include ../cells/stadac_core.sp

* ON-CHIP REFERENCE SELECTED, POWER-DOWN LOW
.param refsel=1
vpd pd_source 0 0
rpd pd_source pd 1k

* DRIVER INPUTS AT CODE 255
* Flip-flops have no DC state, so every cell is steered to IOUTP here, through 1 kOhm as a flip-flop output
* would drive it.
vq0 q0_source 0 {dvdd}
vqb0 qb0_source 0 0
rq0 q0_source q0 1k
rqb0 qb0_source qb0 1k
vq1 q1_source 0 {dvdd}
vqb1 qb1_source 0 0
rq1 q1_source q1 1k
rqb1 qb1_source qb1 1k
vq2 q2_source 0 {dvdd}
vqb2 qb2_source 0 0
rq2 q2_source q2 1k
rqb2 qb2_source qb2 1k
vq3 q3_source 0 {dvdd}
vqb3 qb3_source 0 0
rq3 q3_source q3 1k
rqb3 qb3_source qb3 1k
vq4 q4_source 0 {dvdd}
vqb4 qb4_source 0 0
rq4 q4_source q4 1k
rqb4 qb4_source qb4 1k
vq5 q5_source 0 {dvdd}
vqb5 qb5_source 0 0
rq5 q5_source q5 1k
rqb5 qb5_source qb5 1k
vq6 q6_source 0 {dvdd}
vqb6 qb6_source 0 0
rq6 q6_source q6 1k
rqb6 qb6_source qb6 1k
vq7 q7_source 0 {dvdd}
vqb7 qb7_source 0 0
rq7 q7_source q7 1k
rqb7 qb7_source qb7 1k
vq8 q8_source 0 {dvdd}
vqb8 qb8_source 0 0
rq8 q8_source q8 1k
rqb8 qb8_source qb8 1k
vq9 q9_source 0 {dvdd}
vqb9 qb9_source 0 0
rq9 q9_source q9 1k
rqb9 qb9_source qb9 1k
vq10 q10_source 0 {dvdd}
vqb10 qb10_source 0 0
rq10 q10_source q10 1k
rqb10 qb10_source qb10 1k
vq11 q11_source 0 {dvdd}
vqb11 qb11_source 0 0
rq11 q11_source q11 1k
rqb11 qb11_source qb11 1k
vq12 q12_source 0 {dvdd}
vqb12 qb12_source 0 0
rq12 q12_source q12 1k
rqb12 qb12_source qb12 1k
vq13 q13_source 0 {dvdd}
vqb13 qb13_source 0 0
rq13 q13_source q13 1k
rqb13 qb13_source qb13 1k
vq14 q14_source 0 {dvdd}
vqb14 qb14_source 0 0
rq14 q14_source q14 1k
rqb14 qb14_source qb14 1k
vq15 q15_source 0 {dvdd}
vqb15 qb15_source 0 0
rq15 q15_source q15 1k
rqb15 qb15_source qb15 1k
vq16 q16_source 0 {dvdd}
vqb16 qb16_source 0 0
rq16 q16_source q16 1k
rqb16 qb16_source qb16 1k
vq17 q17_source 0 {dvdd}
vqb17 qb17_source 0 0
rq17 q17_source q17 1k
rqb17 qb17_source qb17 1k
vq18 q18_source 0 {dvdd}
vqb18 qb18_source 0 0
rq18 q18_source q18 1k
rqb18 qb18_source qb18 1k
vq19 q19_source 0 {dvdd}
vqb19 qb19_source 0 0
rq19 q19_source q19 1k
rqb19 qb19_source qb19 1k

* MACRO CORE
xdut avdd dvdd vss pd vref q0 q1 q2 q3 q4 q5 q6
+ q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ q19 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 ioutp ioutn
+ refsel trim0 trim1 trim2 trim3 trim4 trim5 trim6 stadac_core

* SWEEP METHOD
* With one event-driven instance in the circuit a DC sweep continues each temperature from the last solution,
* where under ngbehavior=hsa it would start every point from scratch. The bridge on VSS never switches.
abridge [vss] [sweep_marker] sweep_bridge
ainvert sweep_marker sweep_marker_inverted sweep_inverter
.model sweep_bridge adc_bridge(in_low=0.6 in_high=1.2)
.model sweep_inverter d_inverter

.option reltol=1e-4 klu gmin=1e-10

.control
set num_threads=1
option noopiter
save v(ioutp) v(avdd) v(dvdd) v(refsel) v(xdut.bga) v(xdut.bgb)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
* The trim command puts its operating points and temperature sweep in place of the next line
* POINTS
.endc
.end
