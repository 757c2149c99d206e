.subckt stadac_refamp AVDD VSS INP INN OUT PD
* POWER-DOWN INVERTER
xpdinvp pdb PD AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS BRANCH
xbiasdiode bias bias AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt leaves more of AVDD across the resistor at ss
xrbias bias biasres VSS sky130_fd_pr__res_high_po w=0.35 l=107 $ about 10 uA at tt
xbiasenable biasres pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasoff bias pdb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT STAGE
* One tail and an undegenerated pair in weak inversion, so that mirror mismatch refers to the input divided by
* the ratio of the pair's gm/I to the mirror's. The pair's area sets the offset.
xtail tail bias AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpairp first INP tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=3 ad=29 as=29 pd=200.6 ps=200.6 $ well on the tail
xpairn mirror INN tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=3 ad=29 as=29 pd=200.6 ps=200.6 $ well on the tail
* lvt mirror: an nfet_01v8 mirror puts the pair in triode at ff_hot, where the pair's source sits near 0.87 V
xmirrordiode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmirrorout first mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* OUTPUT STAGE
xdriver OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate near the mirror's level, saturated down to 0.1 V
xload OUT bias AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
xcomp first compmid sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xzero compmid OUT VSS sky130_fd_pr__res_high_po w=1 l=20 $ about 6.5 kOhm: left-half-plane zero, so VBP stops without overshoot after slewing

* VBP DECOUPLING
* About 30 pF of inverted pfet to AVDD, beside the array's own 29 pF of gates, so the edges' kicks and supply noise
* stay common to the sources' gate and source. It lowers the output pole, and the loop keeps more than 75 deg of
* phase margin with the output stage as it was. The switch opens in power-down, so the capacitor keeps its charge
* over a short power-down. A floating plate would leak down through the switch's junction and pull VBP below its
* level at release, so a weak pull-up drains it toward AVDD, the safe side, over some microseconds.
xvbpswitch OUT pdb vbpcap VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 50 Ohm
xvbpdrain vbpcap pdb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbpcap0 AVDD vbpcap AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58 $ 3.8 pF each, lvt to stay inverted at ss
xvbpcap1 AVDD vbpcap AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xvbpcap2 AVDD vbpcap AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xvbpcap3 AVDD vbpcap AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xvbpcap4 AVDD vbpcap AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xvbpcap5 AVDD vbpcap AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xvbpcap6 AVDD vbpcap AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xvbpcap7 AVDD vbpcap AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58

* SLEW BOOST
* While a replica of two units on OUT carries less than a quarter to a half of their current (the array is still off
* after power-down), a mirror of the bias adds about four tail currents into the first stage's output, so OUT
* falls five times faster. Once the replica conducts, its drain rises to within 0.2 V of AVDD and opens the switch.
xsense arrayon OUT AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two array units
xsenseload arrayon VSS VSS sky130_fd_pr__res_high_po w=0.35 l=265 $ about 240 kOhm
xboostsource boost bias AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xboostswitch first arrayon boost AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* POWER DOWN
xfirstoff first PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclamp OUT pdb AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends stadac_refamp
