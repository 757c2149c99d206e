stadac unit array alone, each cell's current against its weight

.include ../cells/stadac_array.sp

.param unit=3.922u vline=0.8

* SUPPLY
vavdd avdd 0 {vdd}

* SOURCE GATE BIAS
* Eight units of the array's geometry take eight unit currents, their source gates on the cascode drain, so the
* sources sit at the same drain voltage as in the array.
iref vbp 0 {8*unit}
xsource0 s0 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource1 s1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource2 s2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource3 s3 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource4 s4 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource5 s5 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource6 s6 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource7 s7 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcascode0 vbp vcasc s0 avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode1 vbp vcasc s1 avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode2 vbp vcasc s2 avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode3 vbp vcasc s3 avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode4 vbp vcasc s4 avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode5 vbp vcasc s5 avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode6 vbp vcasc s6 avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode7 vbp vcasc s7 avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE GATE BIAS
* The diode of the cascode bias generator, on the five unit currents that its mirror gives it
icasc vcasc 0 {5*unit}
xdiode vcasc vcasc avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.95 l=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48

* CELL LINES HELD AT ONE OUTPUT VOLTAGE
vline0 c0 0 {vline}
vline1 c1 0 {vline}
vline2 c2 0 {vline}
vline3 c3 0 {vline}
vline4 c4 0 {vline}
vline5 c5 0 {vline}
vline6 c6 0 {vline}
vline7 c7 0 {vline}
vline8 c8 0 {vline}
vline9 c9 0 {vline}
vline10 c10 0 {vline}
vline11 c11 0 {vline}
vline12 c12 0 {vline}
vline13 c13 0 {vline}
vline14 c14 0 {vline}
vline15 c15 0 {vline}
vline16 c16 0 {vline}
vline17 c17 0 {vline}
vline18 c18 0 {vline}
vline19 c19 0 {vline}

xarray avdd vbp vcasc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
+ c15 c16 c17 c18 c19 stadac_array

.control
set num_threads=1
op

* ERROR OF EACH CELL AGAINST ITS WEIGHT
* The mean unit current is the total over 255, so a common gain error drops out.
let weights = vector(20)
let currents = vector(20)
let index = 0
repeat 20
  let weights[index] = 16
  let index = index + 1
end
let weights[15] = 4
let weights[16] = 4
let weights[17] = 4
let weights[18] = 2
let weights[19] = 1
let currents[0] = i(vline0)
let currents[1] = i(vline1)
let currents[2] = i(vline2)
let currents[3] = i(vline3)
let currents[4] = i(vline4)
let currents[5] = i(vline5)
let currents[6] = i(vline6)
let currents[7] = i(vline7)
let currents[8] = i(vline8)
let currents[9] = i(vline9)
let currents[10] = i(vline10)
let currents[11] = i(vline11)
let currents[12] = i(vline12)
let currents[13] = i(vline13)
let currents[14] = i(vline14)
let currents[15] = i(vline15)
let currents[16] = i(vline16)
let currents[17] = i(vline17)
let currents[18] = i(vline18)
let currents[19] = i(vline19)
let full_scale_ua = mean(currents) * 20e6
let lsb = mean(currents) * 20 / 255
let errors = currents / lsb - weights
let weight_error_lsb = vecmax(abs(errors))
let unit_ua = lsb * 1e6
print errors
print full_scale_ua unit_ua weight_error_lsb
.endc
.end
