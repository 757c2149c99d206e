.subckt stadac_swdrv DVDD VSS Q QB GP GN weight=1
* Each gate is a NOR of its own input and the other gate, so a gate falls on its input edge and rises
* only once the other gate is low. Both switches conduct through every transition.
* The switch body sits on C, so the whole gate oxide couples the gate swing into C. The fast pull-up
* stops one NMOS threshold below DVDD and the pull-downs are slow, which keeps the dip on C small.
* Every node is held by a conducting device in both input states, which halves the Newton iterations of
* an operating point from scratch at ss_cold. The pull-up is fed from an inverter of the other gate, each
* hold acts only while the opposite input is high, and a weak keeper takes the high level to DVDD.
* Widths scale with the weight from 0.42 um a unit, so the 1 and 16 unit cells see the same edges.

* GP = NOR(Q, GN)
xnp GP Q VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=2 $ L=2 sets the gate fall rate
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xhp GP GN hp VSS sky130_fd_pr__nfet_01v8 w={1.26*weight} l=0.15 $ holds GP until GN is near VSS
+ ad={0.3654*weight} as={0.3654*weight} pd={2.52*weight+0.58} ps={2.52*weight+0.58}
xrp hp QB VSS VSS sky130_fd_pr__nfet_01v8 w={2.52*weight} l=0.15 $ the hold acts only while QB is high
+ ad={0.7308*weight} as={0.7308*weight} pd={5.04*weight+0.58} ps={5.04*weight+0.58}
xbp mp GN DVDD DVDD sky130_fd_pr__pfet_01v8 w={0.42*weight} l=0.2 $ weak pull-up
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xcp mp GN VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=0.15
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xap dp Q mp DVDD sky130_fd_pr__pfet_01v8 w={0.42*weight} l=0.15
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xdp dp dp GP VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=0.15 $ diode drop limits the fast rise
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xtp dp GN VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=0.15
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xkp GP Q mp DVDD sky130_fd_pr__pfet_01v8 w={0.42*weight} l=1 $ keeper, gated by Q to keep the input in charge at DC
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}

* GN = NOR(QB, GP)
xnn GN QB VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=2
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xhn GN GP hn VSS sky130_fd_pr__nfet_01v8 w={1.26*weight} l=0.15
+ ad={0.3654*weight} as={0.3654*weight} pd={2.52*weight+0.58} ps={2.52*weight+0.58}
xrn hn Q VSS VSS sky130_fd_pr__nfet_01v8 w={2.52*weight} l=0.15
+ ad={0.7308*weight} as={0.7308*weight} pd={5.04*weight+0.58} ps={5.04*weight+0.58}
xbn mn GP DVDD DVDD sky130_fd_pr__pfet_01v8 w={0.42*weight} l=0.2
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xcn mn GP VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=0.15
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xan dn QB mn DVDD sky130_fd_pr__pfet_01v8 w={0.42*weight} l=0.15
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xdn dn dn GN VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=0.15
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xtn dn GP VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=0.15
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xkn GN QB mn DVDD sky130_fd_pr__pfet_01v8 w={0.42*weight} l=1
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
.ends stadac_swdrv
