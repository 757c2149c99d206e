* SWITCH GATES AT CODE 128
* MSB cells 0 to 7 steer to IOUTP, every other cell to IOUTN. The on gates sit on the on-level generator's VL.
xswbias avdd vss vbp vcasc pd gate_on stadac_swbias
voff gate_off 0 {dvdd}
rgp0 gate_on gp0 1k
rgn0 gate_off gn0 1k
rgp1 gate_on gp1 1k
rgn1 gate_off gn1 1k
rgp2 gate_on gp2 1k
rgn2 gate_off gn2 1k
rgp3 gate_on gp3 1k
rgn3 gate_off gn3 1k
rgp4 gate_on gp4 1k
rgn4 gate_off gn4 1k
rgp5 gate_on gp5 1k
rgn5 gate_off gn5 1k
rgp6 gate_on gp6 1k
rgn6 gate_off gn6 1k
rgp7 gate_on gp7 1k
rgn7 gate_off gn7 1k
rgp8 gate_off gp8 1k
rgn8 gate_on gn8 1k
rgp9 gate_off gp9 1k
rgn9 gate_on gn9 1k
rgp10 gate_off gp10 1k
rgn10 gate_on gn10 1k
rgp11 gate_off gp11 1k
rgn11 gate_on gn11 1k
rgp12 gate_off gp12 1k
rgn12 gate_on gn12 1k
rgp13 gate_off gp13 1k
rgn13 gate_on gn13 1k
rgp14 gate_off gp14 1k
rgn14 gate_on gn14 1k
rgp15 gate_off gp15 1k
rgn15 gate_on gn15 1k
rgp16 gate_off gp16 1k
rgn16 gate_on gn16 1k
rgp17 gate_off gp17 1k
rgn17 gate_on gn17 1k
rgp18 gate_off gp18 1k
rgn18 gate_on gn18 1k
rgp19 gate_off gp19 1k
rgn19 gate_on gn19 1k

* SWITCH PAIRS
xsw0 c0 gp0 gn0 ioutp ioutn stadac_switch weight=16
xsw1 c1 gp1 gn1 ioutp ioutn stadac_switch weight=16
xsw2 c2 gp2 gn2 ioutp ioutn stadac_switch weight=16
xsw3 c3 gp3 gn3 ioutp ioutn stadac_switch weight=16
xsw4 c4 gp4 gn4 ioutp ioutn stadac_switch weight=16
xsw5 c5 gp5 gn5 ioutp ioutn stadac_switch weight=16
xsw6 c6 gp6 gn6 ioutp ioutn stadac_switch weight=16
xsw7 c7 gp7 gn7 ioutp ioutn stadac_switch weight=16
xsw8 c8 gp8 gn8 ioutp ioutn stadac_switch weight=16
xsw9 c9 gp9 gn9 ioutp ioutn stadac_switch weight=16
xsw10 c10 gp10 gn10 ioutp ioutn stadac_switch weight=16
xsw11 c11 gp11 gn11 ioutp ioutn stadac_switch weight=16
xsw12 c12 gp12 gn12 ioutp ioutn stadac_switch weight=16
xsw13 c13 gp13 gn13 ioutp ioutn stadac_switch weight=16
xsw14 c14 gp14 gn14 ioutp ioutn stadac_switch weight=16
xsw15 c15 gp15 gn15 ioutp ioutn stadac_switch weight=4
xsw16 c16 gp16 gn16 ioutp ioutn stadac_switch weight=4
xsw17 c17 gp17 gn17 ioutp ioutn stadac_switch weight=4
xsw18 c18 gp18 gn18 ioutp ioutn stadac_switch weight=2
xsw19 c19 gp19 gn19 ioutp ioutn stadac_switch weight=1
