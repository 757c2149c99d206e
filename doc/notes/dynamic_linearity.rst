Transitions set the sine's third harmonic
=========================================

What we saw
-----------

The 512-sample sine gave 56.9 dBc at tt against the specification's 56 dBc, 54.1 to 54.6 dBc at ss, 1.62 V, 85 C
and 51.7 dBc at ff_hot, with the third harmonic the largest spur each time. The settled samples alone gave
64.6 dBc at tt and 60.6 dBc at ff_hot, so the error comes from the transitions (see the record of the closing
runs). Three mechanisms were visible in the netlists: the bias lines kicked at each transition, both switches of
a cell near off at the gate crossing, and the on switch in triode near the top of the swing.

How large each mechanism is
---------------------------

We ranked them with a short coherent sine of 128 samples and 15 cycles (2.34 MHz), a hand deck of the sine bench
that also saves VBP, VCASC, every common node C and the switch currents of cells 0, 7 and 15. It ran through
``signoff sim`` on commit 612b922 (nominal device, extracted array, schematic otherwise) at tt, at ss, 1.62 V,
85 C with the resistors low (ss_hot_rlow of the closing runs) and at ff_hot, about 8 CPU minutes a run. The record
is short, so its own quantization floor is higher than the full record's: the settled samples of the ideal codes
give 57.4 dBc with the third harmonic at -59.2 dBc, and the third harmonic is the figure to rank by. Two variants
bent the circuit as diagnostics and were never part of the product: VBP and VCASC each held by 10 nF to AVDD, and
the output loads cut from 500 to 50 Ohm, which leaves the switching alone and takes a tenth of the output swing.

==============================  ===========  ============  ===========
third harmonic, dBc             tt           ss_hot_rlow   ff_hot
==============================  ===========  ============  ===========
as landed                       -52.4        -50.8         -48.9
VBP and VCASC held by 10 nF     -53.7        -52.5         -50.7
loads of 50 Ohm                 -58.3        -57.5         -58.4
==============================  ===========  ============  ===========

So the output level sets most of the third harmonic, and holding the bias lines ideal gains less than 2 dB.

Bias lines (design review R17). A full-scale step of the function bench (codes 0 to 255, with VBP and VCASC saved
in a hand copy of the deck, same commit and corners) kicks VBP by -0.92, -0.75 and -1.36 mV and VCASC by -8.5,
-9.7 and -13.3 mV (tt, ss_hot_rlow, ff_hot). Both kicks are spikes at the edge that fall to 1/e within 0.2 to
3 ns, so they follow the common nodes' dip (below). In the sine the lines move at every step in the direction of
the output and decay slowly: VBP rings back with a time constant of 10 to 15 ns, VCASC decays with one of 21 to
24 ns, and both are still off just before the next edge by 0.22, 0.27 and 0.54 mV (VBP) and 1.8, 4.7 and 4.6 mV
(VCASC), the spread over the record. With the 50 Ohm loads those spreads fall to 0.006 to 0.012 mV and 0.05 to
0.09 mV, so the slow part of the kick comes from the on cells' common nodes following the output, through the
cascodes' gate-drain capacitance. VBP moves the array's current about 0.8 % a mV, so 0.5 mV left at an edge is
about 1 LSB at full scale.

Common node at each transition (R18). The function bench now prints the least sum of a cell's two switch currents
through its transitions over its settled current. On commit 612b922 it gave 0.013 at tt, 0.016 at ss_hot_rlow and
0.0001 at ff_hot: both switches are near off at the crossing, where the gates cross at 0.29, 0.28 and 0.45 V, and
C moves 0.117, 0.088 and 0.167 V. The crossing follows the driver's NMOS threshold and DVDD, not the switch's C
less its threshold.

On switch near the top of the swing (R19). The function bench's least Vsd less Vdsat of an on switch at code 255
is -0.18 V at tt, -0.25 V at ss_hot_rlow and -0.43 V at ff_hot, so every on switch is in triode at full scale.
In the sine the on side's C follows the output once it passes about 0.25 V at ff_hot (C at 0.37 V with the output
low, 0.63 V with it at 0.56 V) and about 0.4 V at tt and ss_hot_rlow. Then every on cell's C node loads the output
with its capacitance, an error of the code times the output's slope. At ss_cold C sits near 0.78 V with the gate
at 0 V, the switch stays saturated, and the sine gives 60.9 dBc there.

Switch on-level
---------------

The drivers now pull an on switch's gate to VL instead of VSS. VL comes from stadac_swbias, a replica cell of
two units into a weight 2 switch whose source a loop holds at TOP. TOP is made by two more units into segments
of the reference resistor's geometry, 1.875 x VREF (0.94 V), so it follows the resistor corner as the output
does, and the replica's drain sits at VREF, near the full-scale output. Every on cell's common node then sits
near TOP at every corner, whatever the switch's threshold, which a fixed level could not give (design review P7).
The error pair drives a shunt and a pull-up that each mirror its current thirty times, and VL carries 50 pF (a
pfet MOS capacitor to AVDD under a MIM capacitor to VSS), because a full-scale step dumps about 1.3 pC of gate
charge into it.

We set TOP in three steps, with the function bench on commit 5c5bdf0 plus the change (extracted array, nominal
device, hand runs not kept in the project):

==============  ==================================  ==================================  ====================
TOP             switch_margin_v ss_cold / ff_hot    array_margin_v ss_cold              err_lsb ss_cold
==============  ==================================  ==================================  ====================
1.5 x VREF      -0.022 / -0.161 V                   0.354 V                             0.030
1.75 x VREF     +0.043 / -0.010 V                   0.297 V                             0.041
1.875 x VREF    +0.100 / +0.060 V                   0.245 V                             0.158
==============  ==================================  ==================================  ====================

At 1.875 x VREF the settled error grew on the full-scale steps, because VL rang by +114/-85 mV after each
(a hand copy of the function bench that plays the driver inputs directly and saves VL, at ss_cold). The MOS
capacitor cut that to +30/-22 mV and the error to 0.125 LSB, and the decoupled bias lines below to 0.089 LSB.

The first CI run with the on-level (commit 64abec1) took 449.6 CPU minutes, 228 of them in the static bench. At
ff_hot the sweep's continuation failed at nearly every MSB code and restarted from gmin stepping, 57698 Newton
iterations for seed 5. We ran that seed's deck by hand: with VL held by a source it took 7558 iterations, with
the error pair narrowed from W/L 40/1 to 2/1 (out of weak inversion, so it stays linear over a wider input)
6841, and with the pull-up fed from VBP instead of the loop 8233. The pair was narrowed. The transients did not
slow: the function bench at tt took 524 to 533 s of run time on the landed circuit, on this one, with the narrow
pair and without the VL capacitor, four runs side by side.

The CI run of commit 364f39e still showed the static bench at about 154 minutes of run time, but eight sines ran
beside it, so that figure measured the load. Newton iterations do not depend on the load, so we counted them:
``signoff sim signoff/stadac.toml static --corner C --samples 2 -j 1`` on commit 8820582 and on the landed commit
5c5bdf0 (extracted array, seeds 1 and 2, ``Total iterations`` of each run's log):

==============  ====================  ====================
corner          landed, seeds 1 / 2   8820582, seeds 1 / 2
==============  ====================  ====================
tt              6116 / 5956           5536 / 5530
ss_cold         6266 / 5994           6140 / 6005
ss_cold_rhigh   6745 / 7408           5775 / 5941
ff_hot          7818 / 7061           8919 / 8398
sum             53364                 52244
==============  ====================  ====================

So the sweep does as much work as the landed one, 16 % more at ff_hot and less elsewhere, and each pair of seeds
took about the same CPU time on both commits, run one after the other at tt (1 min 46 s on 8820582 and 1 min
50 s on 5c5bdf0, with the eight sines of ``make sines`` beside them). The static bench's CPU time is the fresh-clone CI's to measure, with nothing beside
it: in the run of commit 4e64945 (8 cores, alone) its 120 seeds took 43.6 minutes of run time, against 41.4 CPU
minutes for commit 612b922, 5 % more, and the whole sign-off 157.7 CPU minutes against 197.2.

The 512-sample sine with the on-level and the VL capacitor alone, before the bias lines were decoupled
(``signoff sim signoff/stadac.toml sine --corner tt,ff_hot``, extracted array, nominal device), gave 62.73 dBc at
tt and 62.57 dBc at ff_hot, against 56.86 and 51.7 dBc before and the record's ideal 62.6 dBc. So the on switch
in triode was the main mechanism. The short record had ranked it, but its own floor (57.4 dBc) hid how much was
gained: its third harmonic moved only from -52.4 to -55.1 dBc at tt.

Bias lines
----------

VBP carries 30 pF and VCASC 7.5 pF of pfet_01v8_lvt MOS capacitor to AVDD, each behind an nfet that opens in
power-down, so a capacitor keeps its charge over a short power-down and the lines park at AVDD as before (design
review P4). A weak pfet drains a floating plate toward AVDD over some microseconds, because the switch's junction
would otherwise leak it toward VSS, which would pull VBP low and give an overshoot at release. The drain pfets are
W/L 0.42/8: at L = 20 a hand run of the bias blocks at ss_cold stopped in ngspice's BSIM4 parameter check
(Pclm negative for that bin), though the sign-off runs with L = 20 did not. The cascode diode
runs at a sixth more current. Doubling the amplifier's output stage with the capacitor kept the loop's
unity-gain frequency (5.5 MHz) but cost 128 uA, and without it the phase margin is still 76 to 85 deg at the four
corners and the two hot crossings (inductor break, which read high; the note on the loop break), with wake-up at ss_cold_rhigh 1.81 us, so the stage was left as it was.

In the short sine at tt, from the on-level alone to the on-level with the VL capacitor and both lines
decoupled, the VBP spread at the edges fell from 0.067 to 0.022 mV and the VCASC spread from 0.82 to 0.45 mV,
with the third harmonic unchanged (-55.1 and -55.0 dBc). The plan's budget of about 0.1 mV on VBP is
ten times too loose for 0.02 LSB (0.8 % a mV gives 0.01 mV), and 0.022 mV is about 0.04 LSB. With the on switch
saturated the lines no longer limit SFDR, so no more capacitance was spent on them.

Crossing
--------

The targets are a least switch-current sum of 0.9 and a common-node excursion of 0.05 V through every
transition. We made three attempts, each recorded here, and none reached them:

1. Hold nfets of nfet_01v8_lvt and a faster fall of the on-coming gate (L from 2 to 0.5), so the hold lets go
   nearer the switch's own turn-on. In the macro (function bench, on-level at 1.5 x VREF) the sum rose from 0.06
   to 0.18 at tt and from 0.03 to 0.15 at ff_hot, but the excursion grew by 10 to 27 mV and standby by 0.53 uA.
2. A hold released by a copy of the other gate shifted up by a pfet_01v8_lvt follower (2 uA from VBP), so GN
   rises only once GP is within about 40 mV of VL. In a one-cell bench (the bias blocks, one weight 16 and one
   weight 1 cell, 500 Ohm and 2 pF loads) the release worked as designed, and the sum of the weight 1 cell rose
   from 0.25 to 0.76 at tt and 0.91 at ss_cold, but the weight 16 cell stayed at 0.40 to 0.48.
3. A slow fall of the on-coming gate, with the hold of attempt 2 (L = 2) and with the landed hold (L = 6 and 12).
   The weight 16 sum reached 0.79 with L = 12, but the excursion rose to 0.24 V, because the input device's
   gate-drain capacitance kicks the gate up by 0.4 to 0.8 V at the input edge.

The one-cell bench shows the cause. The gate falls about 0.9 V, and the switch's whole gate oxide couples that
into C, which has only the cell's current to recharge it. A gate edge with no opposite edge beside it must stay
slower than about 0.1 V/ns to keep the sum at 0.9, so 9 ns for the swing, while make before break forbids the
opposite edge until the falling gate is down. With ideal gate ramps in the right order the sum reaches 0.9 on
the weight 16 cell only with a 12 ns rise of the other gate. The targets stay pending with their best figures,
and the driver is the landed one on VL. The sine no longer shows the cost: the glitch that the dip leaves is
nearly the same charge at every output level (-38 to -43 fC a weight 16 transition from 0.05 to 0.55 V at tt in
the one-cell bench), so it acts mostly as a linear filter of the code steps.

Results
-------

The CI run of commit 64abec1 (fresh clone, 8 cores, extracted array, nominal device for the sine) gave the sine
at tt 62.71 dBc, against 56.86 dBc before and the specification's 56. The CI run of commit 364f39e, with the
narrow error pair, gave the function bench's figures of the README at the four corners: the on switch keeps
0.030 V (ff_hot) to 0.271 V of Vsd over Vdsat at full scale and the array 0.206 V (ss_cold) or more, the least
switch-current sum is 0.09 to 0.18 and the common node moves 0.100 to 0.159 V. Phase margin is 78.1 deg or more by the inductor break, which read high (the note on the loop break),
wake-up 1.81 us at worst with 8.7 % overshoot at worst, standby 2.21 uA and power 2.51 mW. Its sine ran past
the bench's 60-minute time-out because three sines at ss_cold, ss_cold_rhigh and ff_hot ran beside it by hand,
and those three were stopped by the same time-out. ``make sines JOBS=8`` on commit 8820582 (extracted array; the
record of the closing runs has each figure) then gave SFDR 59.95 dBc at worst, at ff with 1.62 V and 85 C and the
resistors low, 61.49 dBc at ss_cold, 61.79 dBc at ss_cold_rhigh, 62.76 dBc at ff_hot, 60.74 and 61.33 dBc at the
ss crossings that gave 54.1 to 54.6 dBc before, and 62.43 to 62.80 dBc on seeds 1 to 3 at tt: the project's
58 dBc holds at all 13 runs.
