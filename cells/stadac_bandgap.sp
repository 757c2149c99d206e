.subckt stadac_bandgap AVDD VSS PD VA VB VG VC NB
* VG is driven by stadac_bgamp, which holds VA and VB equal, so each branch carries VBE/R2 + dVBE/R1. R1 sets
* the PTAT share near 55 %, where the current and the resistors' +0.51e-3/K cancel at 25 C.

* POWER-DOWN INVERTER
xpdinvp pdb PD AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BRANCH SOURCES, EIGHT UNITS EACH
* Every mirror device of the bandgap and its trim is the same lvt unit, 1/8 at about 0.58 uA. lvt keeps VG above
* 0.6 V at ss_cold, where the amplifier's output can reach it; L=8 keeps the ratio errors small.
xsrca0 sa VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrca1 sa VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrca2 sa VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrca3 sa VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrca4 sa VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrca5 sa VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrca6 sa VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrca7 sa VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrcb0 sb VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrcb1 sb VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrcb2 sb VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrcb3 sb VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrcb4 sb VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrcb5 sb VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrcb6 sb VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrcb7 sb VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODES
* The branches sit at VBE (0.58 to 0.82 V over temperature) and the output at 0.5 V, so uncascoded units would
* carry a ratio that moves with temperature.
xcasa VA VC sa AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasb VB VC sb AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PNP PAIR, 1 TO 8
xqa VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb0 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb6 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb7 VSS VSS eb sky130_fd_pr__pnp_05v5_W3p40L3p40

* RESISTORS
* One width for all three, so their heads take the same share of each
xr1 VB eb VSS sky130_fd_pr__res_high_po w=0.5 l=37.9 $ PTAT part, dVBE = VT ln 8
xr2a VA VSS VSS sky130_fd_pr__res_high_po w=0.5 l=535 $ CTAT part, about 0.4 MOhm
xr2b VB VSS VSS sky130_fd_pr__res_high_po w=0.5 l=535

* CASCODE BIAS LEG, FOUR UNITS
xbias0 NB VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias1 NB VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias2 NB VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias3 NB VG AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbdiode NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE GATE
* A diode at 20 times the cascodes' current density leaves the branch sources about 0.3 V. It sinks a mirror of
* NB, so a large start-up current pulls VC lower and the cascodes never cut the branches off.
xcdiode VC VC AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsink VC NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* With no current VA sits at VSS, so kick pulls VG down and VC low until VA rises past the sensing nfet's
* threshold. VA stays 0.58 V or more at every corner once the core runs, which holds kick off.
xsup kick PD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.2 uA
xsense kick VA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkickvg VG kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkickvc VC kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER DOWN
xkickoff kick PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnboff NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp VG pdb AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends stadac_bandgap
