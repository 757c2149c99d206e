.subckt stadac_swdrv DVDD VSS VL Q QB GP GN weight=1
* Each gate is a NOR of its own input and the other gate, so a gate falls on its input edge and rises
* only once the other gate is near VL, so the cell's current always has a path. The falling gate's coupling into C
* still leaves both switches near off for a moment (see the note on dynamic linearity).
* The switch body sits on C, so the whole gate oxide couples the gate swing into C. The pull-ups stop
* one NMOS threshold below DVDD and the pull-downs are slow, which keeps the dip on C near 0.2 V.
* Widths scale with the weight from 0.42 um a unit, so the 1 and 16 unit cells see the same edges.

* GP = NOR(Q, GN)
xnp GP Q VL VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=2 $ L=2 sets the gate fall rate
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xhp GP GN VL VSS sky130_fd_pr__nfet_01v8 w={1.26*weight} l=0.15 $ holds GP until GN is near VL
+ ad={0.3654*weight} as={0.3654*weight} pd={2.52*weight+0.58} ps={2.52*weight+0.58}
xap mp Q DVDD DVDD sky130_fd_pr__pfet_01v8 w={0.42*weight} l=0.15
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xbp dp GN mp DVDD sky130_fd_pr__pfet_01v8 w={0.42*weight} l=0.2 $ weak pull-up
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xdp dp dp GP VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=0.15 $ diode drop limits the high level
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}

* GN = NOR(QB, GP)
xnn GN QB VL VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=2
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xhn GN GP VL VSS sky130_fd_pr__nfet_01v8 w={1.26*weight} l=0.15
+ ad={0.3654*weight} as={0.3654*weight} pd={2.52*weight+0.58} ps={2.52*weight+0.58}
xan mn QB DVDD DVDD sky130_fd_pr__pfet_01v8 w={0.42*weight} l=0.15
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xbn dn GP mn DVDD sky130_fd_pr__pfet_01v8 w={0.42*weight} l=0.2
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
xdn dn dn GN VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=0.15
+ ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
.ends stadac_swdrv
