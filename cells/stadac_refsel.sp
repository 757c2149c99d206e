.subckt stadac_refsel DVDD VSS PD REFSEL VEXT VINT VREF PDBG
* REFSEL high passes the bandgap's VINT to the reference amplifier, low passes the VREF pin. The bandgap runs only
* while REFSEL is high and PD low.

* CONTROL
xselinvp selbar REFSEL DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselinvn selbar REFSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdinvp pdb PD DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PDBG = NAND(REFSEL, pdb)
xnandpa PDBG REFSEL DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandpb PDBG pdb DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandna PDBG REFSEL nandmid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandnb nandmid pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PASS GATES
* The pin's gate is wide, about 150 Ohm, so the reference loop's phase margin on the pin stays as it was without
* the selector. The bandgap's gate sits in series with its 32 kOhm output and stays small, with L=0.5 to keep
* its leakage onto the pin at ff_hot to microvolts.
xextn VEXT selbar VREF VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xextp VEXT REFSEL VREF DVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xintn VINT REFSEL VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintp VINT selbar VREF DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends stadac_refsel
