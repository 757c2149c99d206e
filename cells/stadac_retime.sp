.subckt stadac_retime DVDD VSS D CK PD Q QB
* The slave holds both polarities (s and t), and each output is buffered from one of them, so Q and QB
* switch together on the falling edge of CK. The clocked PMOS take CK itself and the clocked NMOS take
* ckb, which starts the slower pull-up one inverter delay earlier and keeps s and t within about 15 ps.

* LOCAL CLOCK AND RESET INVERTERS
xckbn ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ six clocked gates
xckbp ckb CK DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xpdbn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdbp pdb PD DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* MASTER, TRANSPARENT WHILE CK IS HIGH
* m = NAND(D, pdb)
xmip mu D DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmrp mu pdb DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmcp m ckb mu DVDD sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmcn m CK mn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin mn1 D mn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrn mn2 pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ma = NOR(m, PD)
xarp ap PD DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xamp ma m ap DVDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xamn ma m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarn ma PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper
xmkip mkp ma DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkcp m CK mkp DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkcn m ckb mkn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkin mkn ma VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLAVE, TRANSPARENT WHILE CK IS LOW
* s = not ma, t = not m
xsip sp ma DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ speed path, pull-up twice the pull-down
xscp s CK sp DVDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xscn s ckb sn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsin sn ma VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtip tp m DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtcp t CK tp DVDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtcn t ckb tn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtin tn m VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* keepers, s = NAND(t, pdb) and t = NOR(s, PD)
xskip skp t DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskrp skp pdb DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskcp s ckb skp DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskcn s CK skn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskin skn1 t skn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskrn skn2 pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtkrp tkp1 PD DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtkip tkp2 s tkp1 DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtkcp t ckb tkp2 DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtkcn t CK tkn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtkin tkn s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtkrn tkn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT BUFFERS
* Q comes from s and QB from t through three inverters each, so both output edges pass two rising and
* two falling stages from the slave on, and the Q/QB skew moves little with the corner.
xq1n q1 s VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equal rise and fall into the second stage
xq1p q1 s DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq2n q2 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2p q2 q1 DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
xq3n Q q2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ sized for the hold and keeper gates of a weight 16 driver, so the MSB cells do not lag
xq3p Q q2 DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=22.8 l=0.15 ad=6.612 as=6.612 pd=46.18 ps=46.18 $ the driver's L=2 input slows the rising edge
xb1n b1 t VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xb1p b1 t DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb2n b2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p b2 b1 DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
xb3n QB b2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xb3p QB b2 DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=22.8 l=0.15 ad=6.612 as=6.612 pd=46.18 ps=46.18

.ends stadac_retime
