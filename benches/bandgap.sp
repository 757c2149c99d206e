stadac bandgap reference: level, temperature drift, line regulation and loop gain

.include fixture.sp
.include ../cells/stadac_refsel.sp
.include ../cells/stadac_bandgap.sp
.include ../cells/stadac_bgamp.sp
.include ../cells/stadac_bgtrim.sp

* ON-CHIP REFERENCE SELECTED, POWER-DOWN LOW
.param refsel=1
vpd pd_source 0 0
rpd pd_source pd 1k

* LOOP BREAK AT BOTH AMPLIFIER INPUTS
* The inductors close the loop at DC; in AC the capacitor injects on the non-inverting input while the other is
* held, and the loop gain is the returned difference of VB and VA. In AC the break leaves the amplifier's gate
* capacitance off VA and VB (see the note on the loop break).
lbreakp bgb amp_inp 1G
lbreakn bga amp_inn 1G
cinject amp_inp inject 1
vinject inject 0 dc 0 ac 1
chold amp_inn 0 1

* BANDGAP, TRIM AND SELECTOR
xrefsel dvdd vss pd refsel vref vbg refin pdbg stadac_refsel
xbg avdd vss pdbg bga bgb bgg bgc bgn stadac_bandgap
xbgamp avdd vss pdbg amp_inp amp_inn bgg stadac_bgamp
xbgtrim avdd vss bgg bgc trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbg stadac_bgtrim

* ESTIMATED WIRE LOADS
* As in stadac_core. The reference amplifier's input gate on REFIN draws no current, so it is left out here.
cvbg vbg vss 30f
crefin refin vss 30f

.control
set num_threads=1
save v(vbg) v(refin) v(bga) v(bgb) v(amp_inp) @m.xbgtrim.xcascode.msky130_fd_pr__pfet_01v8_lvt[id]
op
let vref_v = v(refin)
let i_out_ua = abs(@m.xbgtrim.xcascode.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let input_diff_mv = (v(bgb) - v(bga)) * 1000
print vref_v i_out_ua input_diff_mv
dc temp -40 85 5
wrdata temperature.txt abs(@m.xbgtrim.xcascode.msky130_fd_pr__pfet_01v8_lvt[id]) v(refin)
dc vavdd 1.62 1.98 0.02
wrdata supply.txt abs(@m.xbgtrim.xcascode.msky130_fd_pr__pfet_01v8_lvt[id])
ac dec 20 10 1G
let loop_gain = -(v(bgb) - v(bga)) / v(amp_inp)
let lr = real(loop_gain)
let li = imag(loop_gain)
wrdata loop.txt lr li
.endc
.end
