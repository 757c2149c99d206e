stadac bandgap start-up, supplies ramped from 0 V with power-down low, loaded by the reference loop

.include fixture.sp
.include ../cells/stadac_refsel.sp
.include ../cells/stadac_bandgap.sp
.include ../cells/stadac_bgamp.sp
.include ../cells/stadac_bgtrim.sp
.include ../cells/stadac_refamp.sp
.include ../cells/stadac_refcell.sp
.include ../cells/stadac_casbias.sp
.include ../cells/stadac_swbias.sp
.include ../cells/stadac_array.sp
.include ../cells/stadac_switch.sp

* SUPPLY RAMP FROM 0.1 US, RAMP_TIME LONG
.param refsel=1 supply_at_zero=0 ramp_start=0.1u ramp_time=1u
.csparam tstop={ramp_start+ramp_time+2.5u}

* POWER-DOWN LOW
vpd pd_source 0 0
rpd pd_source pd 1k

* BANDGAP, TRIM AND SELECTOR
xrefsel dvdd vss pd refsel vref vbg refin pdbg stadac_refsel
xbg avdd vss pdbg bga bgb bgg bgc bgn stadac_bandgap
xbgamp avdd vss pdbg bgb bga bgg stadac_bgamp
xbgtrim avdd vss bgg bgc trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbg stadac_bgtrim

* REFERENCE LOOP
xamp avdd vss fb refin vbp pd stadac_refamp
xref avdd vss vbp vcasc fb stadac_refcell
xcas avdd vss vbp vcasc pd stadac_casbias

* UNIT ARRAY
xarray avdd vbp vcasc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
+ c15 c16 c17 c18 c19 stadac_array

.include switches_code128.sp

* ESTIMATED WIRE LOADS
* Output lines as in stadac_core. The bias and cell lines come with the extracted array.
cioutp ioutp vss 0.3p
cioutn ioutn vss 0.3p

* Reference lines as in stadac_core
cvbg vbg vss 30f
crefin refin vss 30f

.option klu

.control
set num_threads=1
save v(refin) v(avdd)
tran 2n $&tstop
wrdata out.txt v(refin) v(avdd)
.endc
.end
