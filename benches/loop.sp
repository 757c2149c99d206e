stadac reference loop gain, broken at FB by double injection with the full array on VBP

.include fixture.sp
.include ../cells/stadac_refamp.sp
.include ../cells/stadac_refcell.sp
.include ../cells/stadac_casbias.sp
.include ../cells/stadac_swbias.sp
.include ../cells/stadac_array.sp
.include ../cells/stadac_switch.sp
.include ../cells/stadac_refsel.sp
.include ../cells/stadac_bandgap.sp
.include ../cells/stadac_bgamp.sp
.include ../cells/stadac_bgtrim.sp

* POWER-DOWN LOW
vpd pd_source 0 0
rpd pd_source pd 1k

* LOOP BREAK
* A series voltage source and a shunt current source at FB, each driven in its own AC run, keep every load on FB,
* the amplifier's input pair among them, and leave the loop closed at DC.
vinj amp_in fb dc 0 ac 1
iinj 0 fb dc 0 ac 0

* REFERENCE LOOP
xamp avdd vss amp_in refin vbp pd stadac_refamp
xref avdd vss vbp vcasc fb stadac_refcell
xcas avdd vss vbp vcasc pd stadac_casbias

* UNIT ARRAY
xarray avdd vbp vcasc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
+ c15 c16 c17 c18 c19 stadac_array

.include switches_code128.sp

* REFERENCE SELECT
* refsel = 1 puts the bandgap's output resistance and the selector between the amplifier's input and its reference
xrefsel dvdd vss pd refsel vref vbg refin pdbg stadac_refsel
xbg avdd vss pdbg bga bgb bgg bgc bgn stadac_bandgap
xbgamp avdd vss pdbg bgb bga bgg stadac_bgamp
xbgtrim avdd vss bgg bgc trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbg stadac_bgtrim

* ESTIMATED WIRE LOADS
* Reference lines as in stadac_core
cvbg vbg vss 30f
crefin refin vss 30f
* Output lines as in stadac_core. The bias and cell lines come with the extracted array.
cioutp ioutp vss 0.3p
cioutn ioutn vss 0.3p

.control
set num_threads=1
op
let tail_vsd = v(avdd) - v(xamp.tail)
let tail_vdsat = abs(@m.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_margin_v = tail_vsd - tail_vdsat
let fb_offset_mv = (v(fb) - v(refin)) * 1000
print tail_margin_v fb_offset_mv
* Voltage run: Tv = -v(FB) / v(amplifier's input)
ac dec 20 1 1G
let tv = -v(fb) / v(amp_in)
* Current run: Ti = -(current from the reference cell into FB) / (current on into the amplifier's input), the
* latter flowing into vinj's negative end
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1G
let i_amp = -i(vinj)
let ti = (1 - i_amp) / i_amp
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata out.txt tv_re tv_im ti_re ti_im
.endc
.end
