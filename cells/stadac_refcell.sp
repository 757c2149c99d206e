.subckt stadac_refcell AVDD VSS VBP VCASC FB
* UNIT SOURCES
* same geometry as the array so that FB tracks the unit current
xsource0 s0 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource1 s1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource2 s2 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource3 s3 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource4 s4 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource5 s5 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource6 s6 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsource7 s7 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CASCODES
xcascode0 FB VCASC s0 AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode1 FB VCASC s1 AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode2 FB VCASC s2 AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode3 FB VCASC s3 AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode4 FB VCASC s4 AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode5 FB VCASC s5 AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode6 FB VCASC s6 AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode7 FB VCASC s7 AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE RESISTOR
* 15.94 kOhm at tt, 25 C, so 0.5 V on FB means 8 x 3.922 uA; w=2 keeps its mismatch well below the units'
xrref FB VSS VSS sky130_fd_pr__res_high_po w=2 l=97.06
.ends stadac_refcell
