.subckt stadac_clkgate DVDD VSS CLK PD CKG
* The enable latch is transparent while CLK is high, and the gate passes clkb, one inverter after CLK,
* so the latch closes before the gate can open on a falling CLK edge. Only clkb toggles in power-down.

* CLOCK INPUT
xclkbn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the only node that toggles in power-down
xclkbp clkb CLK DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* ENABLE LATCH, TRANSPARENT WHILE CLK IS HIGH
* enable = not PD
xlip lp PD DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ data devices at the rails keep the stacks quiet in power-down
xlcp enable clkb lp DVDD sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xlcn enable CLK ln VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlin ln PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn hold enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp hold enable DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xkip kp hold DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkcp enable CLK kp DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkcn enable clkb kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkin kn hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GATE, CKG = NAND(clkb, enable)
xgcn gated clkb gn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clkb next to the output, so gn floats in power-down
xgen gn enable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcp gated clkb DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgep gated enable DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CLOCK BUFFER
xb1n buffered gated VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p buffered gated DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xb2n CKG buffered VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 flip-flops and 150 fF of wire, about 130 ps fall at tt
xb2p CKG buffered DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ about 180 ps rise at tt
.ends stadac_clkgate
