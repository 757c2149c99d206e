.subckt stadac_bgamp AVDD VSS PD INP INN OUT
* INPUT PAIR
* The inputs sit at VBE, down to 0.58 V at ff_hot, so the pair is lvt NMOS. Its area bounds the offset, which
* adds to dVBE at about 1 % of the current a mV.
xpairp mirror INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpairn OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* MIRROR LOAD
* Small, so its pole stays far above the loop's crossover
xmirrordiode mirror mirror AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirrorout OUT mirror AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL BIAS
* The amplifier has its own resistor bias. A tail mirrored from VG latched the core into a second state at
* -40 C, VG near 0.2 V with both pair devices in triode, because more current in the core gave the tail more.
xpdinvp pdb PD AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrbias AVDD biasres VSS sky130_fd_pr__res_high_po w=0.35 l=620 $ about 2 uA at tt
xbiasenable biasres pdb bias VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasdiode bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasoff bias PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TAIL
* About 8 uA, so the output slews VG fast enough at start-up that VREF settles without a large overshoot
xtail tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends stadac_bgamp
