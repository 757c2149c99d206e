Full scale moves with mismatch
==============================

What we saw
-----------

The static sweep at tt with mismatch (``signoff run``, samples 1 to 8 of the ``dnl`` row) gave a full-scale current
from 0.920 to 1.019 mA, against 0.998 mA without mismatch. At ss_cold, 30 seeds of ``make mc`` spread it from 1.05
to 1.35 mA, where the resistor's low corner alone gives 1.21 mA. The reference loop alone settled FB at 0.461 V for
seed 1 at tt, where it should hold VREF, 0.5 V.

Cause
-----

The first reference amplifier gave each half of its input pair its own tail source and degenerated the pair with a
resistor between the two sources, so that its transconductance stayed near 2/Rdeg and a small Miller capacitor
still let the tail slew VBP at wake-up. The same resistor turned any mismatch between the two tail currents, and
between the two mirror devices, into input offset (about the current error times Rdeg/2). With the tails and the
mirror at W L of 9 and 6 um2 the offset had a sigma of 34 mV at tt (10 seeds of the loop closed around the full
array, hand runs on the schematic).

Fix
---

The input stage now has one tail and an undegenerated pfet_01v8_lvt pair (100/3) in weak inversion, with an
nfet_01v8_lvt mirror of 12/12. Tail mismatch is then common mode, and mirror mismatch refers to the input divided
by the ratio of the pair's gm/I to the mirror's, so the pair's own threshold mismatch sets the offset. The pair's
area follows from the kit's matching constant for pfet_01v8_lvt, 10.9 mV um, about twice that of pfet_01v8.

- An nfet_01v8 mirror would match better, but at ff_hot the pair's source sits near 0.87 V with its gates at
  0.5 V, and an nfet_01v8 mirror put the pair in triode there. In one hand run the amplifier's gain fell from 60
  to 42 dB, and in another, with degeneration, FB was 99 mV off.
- Degenerating a single tail with a resistor in each source costs DC headroom at ss_cold and lowers the first
  stage's gain, so the systematic offset between the mirror and the driver's gate grew to several millivolts.
- Without degeneration the first stage's slew over its unity-gain frequency is fixed by the pair's gm/I. At a loop
  unity gain of 3 to 6 MHz the amplifier alone slews VBP at about 0.7 V/us, so a slew boost takes over at
  wake-up (see the note on the wake-up overshoot). The Miller capacitor is 80 um square, with a 6.5 kOhm zero
  resistor in series.

The dominant pole now lies below 1 kHz, so the loop bench sweeps from 1 Hz. Its check that the loop gain starts
near 0 degrees refused the old 1 kHz start.

Results
-------

All figures are from the schematic. The static bench prints ``fb_offset_mv``, the largest FB less VREF over the
256 codes. Each corner ran ``signoff sim signoff/stadac.toml static --corner CORNER --samples 30 -j 3`` on commit
1c78f3c, seeds 1 to 30.

============== ================= ============== ============= ============= =============
corner         fb_offset_mv      full scale     worst DNL     worst INL     CPU time
============== ================= ============== ============= ============= =============
tt             0.10 to 1.23      0.992 to 1.013 0.141 LSB     0.237 LSB     1012 s
ss_cold        0.01 to 1.17      1.202 to 1.228 0.145 LSB     0.243 LSB     1793 s
ss_cold_rhigh  0.04 to 1.21      0.899 to 0.921 0.166 LSB     0.278 LSB     2403 s
ff_hot         0.01 to 2.03      1.122 to 1.144 0.123 LSB     0.207 LSB     812 s
============== ================= ============== ============= ============= =============

FB stays within 2.1 mV of VREF on every seed at every corner, against 5 mV asked, and the worst is seed 9 at ff_hot,
where the offset without mismatch is 0.7 mV. Full scale is in mA and spans 2 % at a corner, against 25 % for the
first circuit at ss_cold. The seeds draw other device values than in the first circuit's runs, because the new
amplifier holds a different number of devices ahead of the array in the netlist, so DNL and INL are not comparable
seed by seed.

The loop bench without mismatch (``signoff sim signoff/stadac.toml loop --corner CORNER``) gives:

============== ========= =========== ============== ============ ========
corner         pm_deg    ugf_mhz     tail margin    FB offset    CPU time
============== ========= =========== ============== ============ ========
tt             89.8      5.73        0.56 V         -0.02 mV     4.8 s
ss_cold        91.4      4.81        0.25 V         -0.23 mV     6.2 s
ss_cold_rhigh  92.5      5.39        0.28 V         -0.26 mV     5.6 s
ff_hot         90.0      5.32        0.82 V         0.74 mV      5.5 s
============== ========= =========== ============== ============ ========

These margins came from the loop bench's first break, an inductor at FB that left the amplifier's input off FB
and read high (the note on the loop break). The zero holds the loop's phase near -80 degrees through crossover, so the margin is well above the 60 degrees the
plan aims at for tt. Hand AC runs of the same deck gave a gain margin of 14 to 18 dB. With the Miller capacitor
drawn a tenth of its area (the planted fault) the margin falls to 11.5, 9.3, 18.7 and 4.5 degrees at the four
corners, so loop_pm fails at each.

The full-scale spread that remains comes from the resistor's corners and is reported, not bound.
