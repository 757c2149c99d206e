.subckt stadac_casbias AVDD VSS VBP VCASC PD
* POWER-DOWN INVERTER
xpdinvp pdb PD AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REPLICA SOURCE AND MIRROR
xreplica sense VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one array unit
xsensediode sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmirror0 VCASC sense VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmirror1 VCASC sense VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmirror2 VCASC sense VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmirror3 VCASC sense VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmirror4 VCASC sense VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmirror5 VCASC sense VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CASCODE GATE DIODE
xdiode VCASC VCASC AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1.14 l=1 ad=0.3306 as=0.3306 pd=2.86 ps=2.86 $ widened with the sixth mirror, so VCASC keeps its level

* CASCODE HOLD AFTER POWER-DOWN
* VCASC is parked at AVDD, and at a small replica current its diode puts it far above its final level, so the
* cascodes would throttle the array while the loop pulls VBP down after power-down and VBP would overshoot. Hold
* is precharged high in power-down. On release it holds VCASC near VSS until the replica's current has discharged
* holdcap, about 0.4 us after the array conducts, and the diode then sets VCASC.
xholdcharge hold pdb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdcap hold VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xholdrelease hold sense VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one replica current
xholdpull VCASC hold held VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdenable held pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCASC DECOUPLING
* About 7.5 pF beside the cascodes' 4 pF of gates, switched and drained in power-down as on VBP in the amplifier
xcapswitch VCASC pdb casccap VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcapdrain casccap pdb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcasccap0 AVDD casccap AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xcasccap1 AVDD casccap AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58

* POWER DOWN
xsenseoff sense PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp VCASC pdb AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends stadac_casbias
