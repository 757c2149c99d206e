loop with a known return ratio, broken by double injection as benches/loop.sp breaks the reference loop

* LOOP UNDER TEST
* A transconductor into a pole (100 kOhm, 10 pF), buffered through 20 kOhm onto the break, then an input of 50 kOhm
* and 2 pF: the load at the break halves the gain and adds a pole that an unloaded break would miss. The 0.2 pF
* carries signal back across the break's driving side.
g1 o 0 y 0 1m
r0 o 0 100k
c0 o 0 10p
e1 oo 0 o 0 1
ro oo x 20k
cf x o 0.2p
cin y 0 2p
rin y 0 50k
vinj y x dc 0 ac 1
iinj 0 x dc 0 ac 0

* THE SAME LOOP, ITS TRANSCONDUCTOR DRIVEN FROM OUTSIDE
* -v(y2) / v(drive) is the return ratio of the transconductor, the loop gain the injections must give.
g2 o2 0 drive 0 1m
vdrive drive 0 dc 0 ac 1
r02 o2 0 100k
c02 o2 0 10p
e2 oo2 0 o2 0 1
ro2 oo2 y2 20k
cf2 y2 o2 0.2p
cin2 y2 0 2p
rin2 y2 0 50k

.control
ac dec 20 1k 10G
let tv = -v(x) / v(y)
let rr = -v(y2) / v(drive)
let rr_re = real(rr)
let rr_im = imag(rr)
wrdata return_ratio.txt rr_re rr_im
alter vinj acmag=0
alter iinj acmag=1
alter vdrive acmag=0
ac dec 20 1k 10G
let i_amp = -i(vinj)
let ti = (1 - i_amp) / i_amp
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata out.txt tv_re tv_im ti_re ti_im
.endc
.end
