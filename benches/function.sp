stadac function, codes that toggle every cell both ways through every MSB carry

.include fixture.sp
.include cosim/decoder.sp
.include ../tests/cases/codes_function.sp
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
* The decoder's XSPICE bridges make ngspice cut trtol from 7 to 1 for the whole circuit. A trtol of 3 takes 27 %
* fewer time points with the largest error within 0.002 LSB. At 7 the switch currents' least sum fell by half or
* more at the slow corners, because the edges are coarser.
set xtrtol=3
* The array's drawn units carry no label to probe, so the reference cell's first unit, of the array's geometry
* on the same lines, gives the unit's Vdsat.
save v(ioutp) v(ioutn) v(avdd) @m.xdut.xcore.xref.xsource0.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xref.xcascode0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save v(xdut.xcore.gp0) v(xdut.xcore.gn0) v(xdut.xcore.c0)
save v(xdut.xcore.gp1) v(xdut.xcore.gn1) v(xdut.xcore.c1)
save v(xdut.xcore.gp2) v(xdut.xcore.gn2) v(xdut.xcore.c2)
save v(xdut.xcore.gp3) v(xdut.xcore.gn3) v(xdut.xcore.c3)
save v(xdut.xcore.gp4) v(xdut.xcore.gn4) v(xdut.xcore.c4)
save v(xdut.xcore.gp5) v(xdut.xcore.gn5) v(xdut.xcore.c5)
save v(xdut.xcore.gp6) v(xdut.xcore.gn6) v(xdut.xcore.c6)
save v(xdut.xcore.gp7) v(xdut.xcore.gn7) v(xdut.xcore.c7)
save v(xdut.xcore.gp8) v(xdut.xcore.gn8) v(xdut.xcore.c8)
save v(xdut.xcore.gp9) v(xdut.xcore.gn9) v(xdut.xcore.c9)
save v(xdut.xcore.gp10) v(xdut.xcore.gn10) v(xdut.xcore.c10)
save v(xdut.xcore.gp11) v(xdut.xcore.gn11) v(xdut.xcore.c11)
save v(xdut.xcore.gp12) v(xdut.xcore.gn12) v(xdut.xcore.c12)
save v(xdut.xcore.gp13) v(xdut.xcore.gn13) v(xdut.xcore.c13)
save v(xdut.xcore.gp14) v(xdut.xcore.gn14) v(xdut.xcore.c14)
save v(xdut.xcore.gp15) v(xdut.xcore.gn15) v(xdut.xcore.c15)
save v(xdut.xcore.gp16) v(xdut.xcore.gn16) v(xdut.xcore.c16)
save v(xdut.xcore.gp17) v(xdut.xcore.gn17) v(xdut.xcore.c17)
save v(xdut.xcore.gp18) v(xdut.xcore.gn18) v(xdut.xcore.c18)
save v(xdut.xcore.gp19) v(xdut.xcore.gn19) v(xdut.xcore.c19)
save @m.xdut.xcore.xsw0.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw0.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw0.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw1.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw1.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw1.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw2.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw2.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw2.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw3.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw3.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw3.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw4.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw4.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw4.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw5.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw5.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw5.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw6.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw6.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw6.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw7.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw7.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw7.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw8.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw8.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw8.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw9.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw9.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw9.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw10.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw10.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw10.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw11.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw11.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw11.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw12.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw12.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw12.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw13.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw13.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw13.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw14.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw14.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw14.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw15.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw15.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw15.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw16.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw16.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw16.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw17.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw17.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw17.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw18.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw18.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw18.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xsw19.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw19.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw19.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 5n 4229n
wrdata out.txt v(ioutp) v(ioutn) v(avdd) @m.xdut.xcore.xref.xsource0.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xref.xcascode0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata cells.txt v(xdut.xcore.gp0) v(xdut.xcore.gn0) v(xdut.xcore.c0) v(xdut.xcore.gp1) v(xdut.xcore.gn1) v(xdut.xcore.c1) v(xdut.xcore.gp2) v(xdut.xcore.gn2) v(xdut.xcore.c2) v(xdut.xcore.gp3) v(xdut.xcore.gn3) v(xdut.xcore.c3) v(xdut.xcore.gp4) v(xdut.xcore.gn4) v(xdut.xcore.c4) v(xdut.xcore.gp5) v(xdut.xcore.gn5) v(xdut.xcore.c5) v(xdut.xcore.gp6) v(xdut.xcore.gn6) v(xdut.xcore.c6) v(xdut.xcore.gp7) v(xdut.xcore.gn7) v(xdut.xcore.c7) v(xdut.xcore.gp8) v(xdut.xcore.gn8) v(xdut.xcore.c8) v(xdut.xcore.gp9) v(xdut.xcore.gn9) v(xdut.xcore.c9) v(xdut.xcore.gp10) v(xdut.xcore.gn10) v(xdut.xcore.c10) v(xdut.xcore.gp11) v(xdut.xcore.gn11) v(xdut.xcore.c11) v(xdut.xcore.gp12) v(xdut.xcore.gn12) v(xdut.xcore.c12) v(xdut.xcore.gp13) v(xdut.xcore.gn13) v(xdut.xcore.c13) v(xdut.xcore.gp14) v(xdut.xcore.gn14) v(xdut.xcore.c14) v(xdut.xcore.gp15) v(xdut.xcore.gn15) v(xdut.xcore.c15) v(xdut.xcore.gp16) v(xdut.xcore.gn16) v(xdut.xcore.c16) v(xdut.xcore.gp17) v(xdut.xcore.gn17) v(xdut.xcore.c17) v(xdut.xcore.gp18) v(xdut.xcore.gn18) v(xdut.xcore.c18) v(xdut.xcore.gp19) v(xdut.xcore.gn19) v(xdut.xcore.c19)
wrdata switches.txt @m.xdut.xcore.xsw0.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw0.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw0.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw1.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw1.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw1.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw2.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw2.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw2.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw3.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw3.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw3.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw4.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw4.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw4.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw5.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw5.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw5.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw6.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw6.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw6.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw7.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw7.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw7.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw8.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw8.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw8.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw9.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw9.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw9.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw10.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw10.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw10.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw11.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw11.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw11.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw12.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw12.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw12.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw13.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw13.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw13.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw14.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw14.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw14.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw15.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw15.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw15.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw16.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw16.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw16.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw17.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw17.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw17.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw18.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw18.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw18.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xsw19.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw19.xn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsw19.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.endc
.end
