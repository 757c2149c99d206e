.subckt stadac_switch C GP GN OUTP OUTN weight=1
* 1.2 um a unit keeps C near 0.78 V at ss_cold with the outputs at 0.6 V
* L=0.35 is the lvt minimum, and the off gate sits at DVDD, so ff_hot leakage stays below 2 pA
xp OUTP GP C C sky130_fd_pr__pfet_01v8_lvt w={1.2*weight} l=0.35
+ ad={0.348*weight} as={0.348*weight} pd={2.4*weight+0.58} ps={2.4*weight+0.58}
xn OUTN GN C C sky130_fd_pr__pfet_01v8_lvt w={1.2*weight} l=0.35
+ ad={0.348*weight} as={0.348*weight} pd={2.4*weight+0.58} ps={2.4*weight+0.58}
.ends stadac_switch
