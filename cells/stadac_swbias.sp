.subckt stadac_swbias AVDD VSS VBP VCASC PD VL
* The drivers pull an on switch's gate to VL. A replica switch at the array's current density has its source
* held at TOP by the loop, so every on cell's common node sits near TOP whatever the corner, and the switch stays
* saturated up to the full-scale output (0.57 V at ff_hot with Vdsat near 0.3 V) while the cascode keeps about
* 0.2 V at ss_cold. A fixed on level could not do both.

* TOP AND THE REPLICA'S DRAIN
* Segments of the reference resistor's own geometry. The lower two carry the replica's two units as well, so the
* replica's drain sits at VREF, near the full-scale output, and TOP at 1.875 x VREF, at every resistor corner.
xtopsource0 topsource0 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtopsource1 topsource1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtopcascode0 top VCASC topsource0 AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopcascode1 top VCASC topsource1 AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtop0 top rtop1 VSS sky130_fd_pr__res_high_po w=2 l=97.06
xrtop1 rtop1 rtop2 VSS sky130_fd_pr__res_high_po w=2 l=97.06
xrtop2 rtop2 rtop3 VSS sky130_fd_pr__res_high_po w=2 l=97.06
xrtop3 rtop3 drain VSS sky130_fd_pr__res_high_po w=2 l=48.53
xrdrain0 drain rdrain1 VSS sky130_fd_pr__res_high_po w=2 l=97.06
xrdrain1 rdrain1 VSS VSS sky130_fd_pr__res_high_po w=2 l=97.06

* REPLICA CELL, TWO UNITS INTO A WEIGHT 2 SWITCH
xrepsource0 repsource0 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrepsource1 repsource1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrepcascode0 replica VCASC repsource0 AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepcascode1 replica VCASC repsource1 AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica drain VL replica replica sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ERROR PAIR
* Two uncascoded units feed the tail, because a cascode would leave no headroom above the lvt pair at 1.62 V.
xtail0 tail VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail1 tail VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpairtop sinkgate top tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, so the pair stays linear over a wide input and the DC sweeps converge
xpairreplica repdown replica tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SHUNT AND PULL-UP, 30 TIMES EACH SIDE
* Both mirrors move against each other, so VL sees twice the pair's transconductance times 30, a few mS.
* L=0.5 keeps the mirror poles well above the loop's crossover and their channel modulation small.
xsinkdiode sinkgate sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt VL sinkgate VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrepdiode repdown repdown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepmirror pullgate repdown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulldiode pullgate pullgate AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpullup VL pullgate AVDD AVDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* RAIL CAPACITOR
* A full-scale step dumps about 1.3 pC of gate charge into VL. The MOS capacitor is in inversion at every corner
* (VL sits 1.2 V or more below AVDD) and the MIM capacitor is drawn over it.
xcrail VL VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcmos0 AVDD VL AVDD AVDD sky130_fd_pr__pfet_01v8 w=70 l=10 ad=20.3 as=20.3 pd=140.58 ps=140.58
xcmos1 AVDD VL AVDD AVDD sky130_fd_pr__pfet_01v8 w=70 l=10 ad=20.3 as=20.3 pd=140.58 ps=140.58
xcmos2 AVDD VL AVDD AVDD sky130_fd_pr__pfet_01v8 w=70 l=10 ad=20.3 as=20.3 pd=140.58 ps=140.58
xcmos3 AVDD VL AVDD AVDD sky130_fd_pr__pfet_01v8 w=70 l=10 ad=20.3 as=20.3 pd=140.58 ps=140.58
xcmos4 AVDD VL AVDD AVDD sky130_fd_pr__pfet_01v8 w=70 l=10 ad=20.3 as=20.3 pd=140.58 ps=140.58
xcmos5 AVDD VL AVDD AVDD sky130_fd_pr__pfet_01v8 w=70 l=10 ad=20.3 as=20.3 pd=140.58 ps=140.58
xcmos6 AVDD VL AVDD AVDD sky130_fd_pr__pfet_01v8 w=70 l=10 ad=20.3 as=20.3 pd=140.58 ps=140.58

* POWER DOWN
* VBP is parked at AVDD, so every current above is cut and this device alone holds VL.
xoff VL PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends stadac_swbias
