Closing runs over corners
=========================

These runs are made once for a circuit, outside CI, before its corners count as closed. Each is named by the
command that made it and the commit it ran on, and each holds the schematic of every block with the extracted
array (the layout of ``layout/stadac_array.py``, capacitance extracted by the sign-off tool). The sign-off tool
prints "met on the schematic" for them because only the array is drawn. The figures are copied from what each run
printed. The first part holds the reference loop's runs by double injection on today's circuit, the second the
other runs of the circuit with the driver's on-level and the decoupled bias lines (the note on dynamic linearity),
and the third the runs of commit 44df053, before those changes, kept for the cases that they found. The phase
margins of the second and third parts' own runs came from an inductor break that read high, and are left out or
marked.

Reference loop by double injection, circuit of commit f275981
-------------------------------------------------------------

The loop bench breaks the loop at FB by double injection (the note on the loop break). ``signoff sim
signoff/extra/closing.toml loop --corner CROSSINGS --samples 2`` on the working tree of commit 9783234 with that
bench (the circuit of commit f275981, with the on-chip reference) ran the six crossings of the section below with
REFSEL low on the nominal device and seeds 1 and 2, and with REFSEL high on the nominal device. ``--at refsel=1
--samples 2`` added the seeds with REFSEL high at the two crossings at ff and -40 C. Phase margin and unity-gain
frequency, nominal device first and then the range over the seeds:

================= ================================ ================================
corner            REFSEL low                       REFSEL high
================= ================================ ================================
ss_hot_rlow       70.9 deg, 2.43 MHz; 71.1 to 71.2 59.7 deg, 2.34 MHz
ss_hot_rhigh      79.7 deg, 2.32 MHz; 80.1 to 80.6 68.0 deg, 2.18 MHz
ff_low_hot_rlow   71.4 deg, 2.68 MHz; 71.6 to 71.8 60.1 deg, 2.52 MHz
ff_low_hot_rhigh  78.2 deg, 2.67 MHz; 78.6 to 79.4 66.7 deg, 2.41 MHz
ff_cold_rlow      60.8 deg, 6.63 MHz; 61.3 to 62.8 50.2 deg, 5.49 MHz; 50.7 to 52.2
ff_cold_rhigh     56.2 deg, 6.93 MHz; 57.1 to 59.4 48.8 deg, 5.42 MHz; 49.6 to 51.6
================= ================================ ================================

So ``loop_pm`` (50 deg) holds at every crossing on the VREF pin, and ``loop_pm_target`` (60 deg) is missed at
ff_cold_rhigh. With the bandgap's output on the amplifier's input the specification's 50 deg is missed at
ff_cold_rhigh on the nominal device and on seed 2, and the project's 60 deg at both ff_cold crossings and at
ss_hot_rlow. The pending list holds these cases. Each run took about 10 CPU seconds.

Dynamic-linearity circuit, commit 8820582
-----------------------------------------

Sine at every corner
~~~~~~~~~~~~~~~~~~~~

``make sines JOBS=8`` runs the 512-sample sine bench (2.29 MHz, full scale, 20 MS/s) at the corners of the rows
``sine_corners`` and ``sine_seeds`` of signoff/extra/closing.toml: ss_cold, ss_cold_rhigh and ff_hot, the six
crossings above, on the nominal device, and tt on mismatch seeds 1 to 3. Run on commit 8820582 on 8 cores, its first eight runs
side by side with nothing else, and its last five beside ``make crossings JOBS=3`` and then ``make pdphase JOBS=3``
(never more than eight runs at once), it printed:

================= ======= ===============
corner            device  SFDR
================= ======= ===============
tt                nominal 62.69 dBc
tt                seeds   62.43 to 62.80 dBc (seed 3 lowest, sigma 0.20 dB)
ss_cold           nominal 61.49 dBc
ss_cold_rhigh     nominal 61.79 dBc
ff_hot            nominal 62.76 dBc
ss_hot_rlow       nominal 60.74 dBc
ss_hot_rhigh      nominal 61.33 dBc
ff_low_hot_rlow   nominal 59.95 dBc
ff_low_hot_rhigh  nominal 60.47 dBc
ff_cold_rlow      nominal 63.03 dBc
ff_cold_rhigh     nominal 63.03 dBc
================= ======= ===============

and ``row sine_corners, met on the schematic: 59.9544 dBc (at least 58) at ff_low_hot_rlow`` and ``row sine_seeds,
met on the schematic: 62.4302 dBc (at least 58) at tt sample 3``. So the project's 58 dBc holds at all 13 runs,
with 1.95 dB to spare at the worst, ff at 1.62 V and 85 C with the resistors low. Before the on-level and the
decoupled bias lines the ss crossing with the resistors low gave 54.1 to 54.6 dBc (below), and ff_hot 51.7 dBc
(the note on dynamic linearity). At tt, ff_hot and ff_cold SFDR is at or above the record's ideal 8-bit figure,
62.6 dBc. The tt seeds move SFDR by 0.37 dB, near the 0.4 dB that mismatch gave at ss_hot_rlow before.

The same commit's sines at the first eight corners were run once before in an earlier session, whose folders were
lost when the machine restarted; they printed the same figures to the second decimal.

Each run took 27 to 29 minutes of wall time with eight runs side by side (about as many CPU minutes: ngspice is
single-threaded and each run had a core), except the two at ff_cold, which took 40 and 41 minutes. The whole target took 69 minutes of wall time and about 400 CPU minutes.

Crossings of the specification's ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings JOBS=3`` on commit 8820582 runs loop, static, function, wakeup and startup at the six crossings of
the earlier section (ss and ff at 1.62 V and 85 C, ff at 1.98 V and -40 C, each with the resistors and capacitors
low and high), each on its nominal device and on mismatch seeds 1 and 2 (the static sweep on the seeds alone). Its
loop runs broke the loop with an inductor, which left the amplifier's input off FB and read up to 16 deg high, so
the phase margins are those of the section above. Over the six crossings, the nominal device and both seeds:

================== ============== ============================= =================================
row                limit          figure                        worst case
================== ============== ============================= =================================
dnl                0.5 LSB        0.073 to 0.126 LSB (seeds)    ff_cold_rhigh, seed 1
inl                1.0 LSB        0.045 to 0.126 LSB (seeds)    ff_cold_rhigh, seed 1
function           1 LSB          0.069 to 0.127 LSB            ss_hot_rhigh, seed 1
wakeup             3 us           0.80 to 1.63 us               ss_hot_rhigh, seed 1
startup            3 us           0.41 to 0.86 us               ff_cold_rhigh, seed 1
wakeup_target      2 us           as wakeup                     ss_hot_rhigh, seed 1
wakeup_overshoot   10 %           0 to 8.5 %                    ff_cold_rlow, seed 2
switch_margin      0 V            -0.014 to 0.266 V             ff_low_hot_rlow, seed 2
================== ============== ============================= =================================

So the specification's rows, the 2 us wake-up and the 10 % overshoot hold at every crossing. The switch margin
does not: at ff with 1.62 V and 85 C and the resistors low the on switch keeps 0.015 V of Vsd over Vdsat on the
nominal device and -0.014 to 0.038 V on the seeds, and at ss with the same supply and temperature 0.006 to
0.055 V. Those two crossings carry the largest full scale at the lowest supply (1.12 to 1.14 mA, so the output's
top is near 0.57 V), and the replica that sets the on-level holds the common node at 1.875 x VREF whatever the full
scale. The sine at those crossings gave 59.95 and 60.74 dBc, the two lowest of ``make sines``, still over the
project's 58 dBc. The pending list holds the case.

By corner, nominal device first and then the range over seeds 1 and 2:

.. list-table::
   :header-rows: 1

   * - corner
     - wake-up, overshoot, VBP slew
     - start-up
     - settled error, skew
     - switch margin, array margin
     - DNL, INL (seeds)
   * - ss_hot_rlow
     - 1.00 us, 6.4 %, 3.16 V/us; 0.94 to 1.00 us
     - 0.49 us; 0.41 to 0.48 us
     - 0.110 LSB, 124 ps; 0.087 to 0.113 LSB, 120 to 207 ps
     - 0.036 V, 0.126 V; 0.006 to 0.055 V, 0.110 to 0.127 V
     - 0.073 to 0.090, 0.045 to 0.088 LSB
   * - ss_hot_rhigh
     - 1.61 us, 2.3 %, 2.08 V/us; 1.63 us
     - 0.83 us; 0.84 to 0.85 us
     - 0.125 LSB, 131 ps; 0.100 to 0.127 LSB, 126 to 217 ps
     - 0.206 V, 0.211 V; 0.174 to 0.224 V, 0.193 to 0.213 V
     - 0.083 to 0.102, 0.051 to 0.102 LSB
   * - ff_low_hot_rlow
     - 0.93 us, 0.0 %, 3.32 V/us; 0.94 us
     - 0.47 us; 0.48 to 0.49 us
     - 0.074 LSB, 228 ps; 0.069 to 0.074 LSB, 170 to 303 ps
     - 0.015 V, 0.115 V; -0.014 to 0.038 V, 0.099 to 0.119 V
     - 0.074 to 0.091, 0.046 to 0.089 LSB
   * - ff_low_hot_rhigh
     - 1.56 us, 0.0 %, 2.19 V/us; 1.57 to 1.58 us
     - 0.84 us; 0.85 us
     - 0.088 LSB, 286 ps; 0.081 LSB, 208 to 365 ps
     - 0.187 V, 0.198 V; 0.156 to 0.211 V, 0.181 to 0.203 V
     - 0.084 to 0.104, 0.052 to 0.104 LSB
   * - ff_cold_rlow
     - 0.80 us, 8.4 %, 4.74 V/us; 0.80 us
     - 0.52 us; 0.52 to 0.53 us
     - 0.089 LSB, 47 ps; 0.090 to 0.091 LSB, 39 to 64 ps
     - 0.068 V, 0.596 V; 0.038 to 0.091 V, 0.580 to 0.602 V
     - 0.089 to 0.110, 0.054 to 0.110 LSB
   * - ff_cold_rhigh
     - 1.32 us, 4.2 %, 3.01 V/us; 1.32 us
     - 0.84 us; 0.85 to 0.86 us
     - 0.118 LSB, 49 ps; 0.114 to 0.119 LSB, 38 to 67 ps
     - 0.241 V, 0.662 V; 0.210 to 0.266 V, 0.644 to 0.668 V
     - 0.102 to 0.126, 0.062 to 0.126 LSB

The function bench's other figures: the common node moves 0.089 to 0.162 V (worst ff_cold_rhigh), the least
switch-current sum is 0.04 to 0.34 (0.04 to 0.06 at ff_cold), FB sits within
1.31 mV of VREF in every static run, and the full scale spans 0.84 to 1.20 mA, the resistor's corners.

The crossing skew grew at ff with 1.62 V and 85 C: 228 and 286 ps on the nominal device and 170 to 365 ps on the
seeds, against 79 to 105 ps on commit 44df053 and the plan's 100 ps; at the ss crossings it is 120 to 217 ps, at
ff_cold 38 to 67 ps. The cause was not looked for in this work. The bench does not print which cell crosses last,
so this run does not say whether the skew sits on the small cells, where S4 found it weighs little, or on the large
ones. The sines at those crossings meet 58 dBc; the design review lists the case.

Run times: the 84 runs took 83 minutes of wall time with three side by side, beside the last five sines and
then ``make pdphase``, and 243 minutes of run time in all (from each run's files): a function run 5.2 to 7.3
minutes, a wake-up run 3.0 to 4.4, a start-up run 2.2 to 4.3, a static seed 0.4 to 2.0 and a loop run 0.1.
``make crossings`` ends in an error because switch_sum and cnode_excursion miss at every crossing, as at the four
corners; the pending list holds both.

Power-down at eight phases of the clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make pdphase JOBS=3`` on commit 8820582 (the bench as in the section of commit 44df053 below) printed, over the
eight phases:

=========== ================ =========== ================ ====================
corner      shortest pulse   wrong codes first code out   settled within 0.5 LSB
=========== ================ =========== ================ ====================
tt          24.97 ns         0           3 or 4 periods   0.96 to 1.01 us
ss_cold     24.94 ns         0           3 or 4 periods   1.09 to 1.13 us
=========== ================ =========== ================ ====================

So at all 16 runs the gated clock gave no runt pulse and every code after release and in power-down was right,
as on commit 44df053; the output settles 0.02 to 0.03 us later than there, inside the wakeup row's 3 us. The 16
runs took 33 minutes of wall time with three side by side, about 5 CPU minutes each.

Before the switch on-level, commit 44df053
------------------------------------------

Crossings of the specification's ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings JOBS=4`` runs loop, static, function, wakeup and startup at the crossings that the
specification's ranges allow, with the passives against the transistors, each with its nominal device and with
mismatch seeds 1 and 2 (the static sweep with the seeds alone). The corners are written in
signoff/extra/closing.toml:

================= ======= ======== ======= ================================
corner            process supplies temp    resistors and capacitors
================= ======= ======== ======= ================================
ss_hot_rlow       ss      1.62 V   85 C    low
ss_hot_rhigh      ss      1.62 V   85 C    high
ff_low_hot_rlow   ff      1.62 V   85 C    low
ff_low_hot_rhigh  ff      1.62 V   85 C    high
ff_cold_rlow      ff      1.98 V   -40 C   low
ff_cold_rhigh     ff      1.98 V   -40 C   high
================= ======= ======== ======= ================================

The rows, over the six crossings, the nominal device and both seeds:

============ ============= ======================================== =======================
row          limit         figure                                   worst case
============ ============= ======================================== =======================
dnl          0.5 LSB       0.071 to 0.112 LSB (seeds 1 and 2)       ff_cold_rhigh, seed 2
inl          1.0 LSB       0.083 to 0.149 LSB (seeds 1 and 2)       ff_cold_rhigh, seed 2
function     1 LSB         0.031 to 0.105 LSB                       ff_cold_rlow, seed 1
wakeup       3 us          0.80 to 1.71 us                          ss_hot_rhigh, seed 1
startup      3 us          0.52 to 0.90 us                          ff_low_hot_rhigh, seed 1
loop_pm      50 deg        69.6 to 99.5 deg                         ff_cold_rhigh, nominal
============ ============= ======================================== =======================

Every row is met at every crossing, and no block stopped working. The phase margins of these runs came from the
inductor break, which left the amplifier's input off FB and read high (the note on the loop break). By corner,
nominal device first and then the range over seeds 1 and 2:

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin, UGF
     - wake-up, overshoot, VBP slew
     - start-up
     - settled error, skew
     - DNL, INL (seeds)
   * - ss_hot_rlow
     - 90.7 deg, 3.05 MHz; 90.8 to 90.9 deg
     - 0.98 us, 4.2 %, 3.66 V/us; 0.97 to 0.98 us
     - 0.55 us; 0.55 us
     - 0.041 LSB, 94 ps; 0.062 to 0.065 LSB, 111 to 131 ps
     - 0.071 to 0.080, 0.083 to 0.102 LSB
   * - ss_hot_rhigh
     - 98.2 deg, 3.25 MHz; 98.8 to 99.5 deg
     - 1.70 us, 0.3 %, 2.37 V/us; 1.69 to 1.71 us
     - 0.82 us; 0.82 us
     - 0.031 LSB, 93 ps; 0.055 to 0.072 LSB, 114 to 126 ps
     - 0.081 to 0.091, 0.092 to 0.121 LSB
   * - ff_low_hot_rlow
     - 91.9 deg, 3.49 MHz; 92.1 deg
     - 1.01 us, 0 %, 4.03 V/us; 1.01 to 1.02 us
     - 0.57 us; 0.57 us
     - 0.070 LSB, 85 ps; 0.077 to 0.091 LSB, 88 to 105 ps
     - 0.073 to 0.081, 0.084 to 0.104 LSB
   * - ff_low_hot_rhigh
     - 95.9 deg, 3.97 MHz; 96.5 to 97.5 deg
     - 1.62 us, 0 %, 2.60 V/us; 1.62 to 1.64 us
     - 0.89 us; 0.89 us
     - 0.054 LSB, 79 ps; 0.073 to 0.078 LSB, 83 to 100 ps
     - 0.083 to 0.093, 0.093 to 0.122 LSB
   * - ff_cold_rlow
     - 77.0 deg, 10.6 MHz; 77.8 to 79.2 deg
     - 0.81 us, 6.3 %, 5.51 V/us; 0.80 to 0.81 us
     - 0.52 us; 0.52 us
     - 0.077 LSB, 41 ps; 0.082 to 0.105 LSB, 40 to 52 ps
     - 0.087 to 0.098, 0.098 to 0.129 LSB
   * - ff_cold_rhigh
     - 69.6 deg, 11.9 MHz; 70.7 to 72.6 deg
     - 1.34 us, 2.6 %, 3.33 V/us; 1.33 to 1.35 us
     - 0.85 us; 0.85 to 0.86 us
     - 0.061 LSB, 42 ps; 0.087 to 0.092 LSB, 42 to 51 ps
     - 0.100 to 0.112, 0.112 to 0.149 LSB

The function bench's other figures stay inside the plan's budgets at every crossing: the worst common-node
excursion is 0.183 V (ff_cold_rhigh, budget 0.25 V), the source's Vsd less Vdsat at least 0.167 V, and the gate
crossing 0.28 to 0.33 V. FB sits within 1.31 mV of VREF in every static run, and the full-scale current spans
0.84 to 1.20 mA, the resistor's corners.

Three cases stand out:

- ff at 1.98 V and -40 C with the resistors high (ff_cold_rhigh) gives the lowest phase margin, 69.6 deg against
  89.5 to 92.1 deg at the four corners of the specification in CI, with the loop's unity-gain frequency highest
  there (11.9 MHz against 4.8 to 5.7 MHz). It should become a locked corner of loop_pm.
- ss at 1.62 V and 85 C with the resistors high (ss_hot_rhigh) gives the longest wake-up, 1.71 us, near the
  1.86 us of ss_cold_rhigh, and the lowest VBP slew, 2.37 V/us.
- The crossing skew passes the plan's 100 ps at ss_hot and ff_low_hot: 94 ps on the nominal device and up to
  131 ps with seed 2 at ss_hot_rlow. At the worst edge the MSB and NSB cells cross within 25 ps of each other and
  the weight 1 cell crosses last, 131 ps after the first, with the weight 2 cell at 54 ps. The budget was set for a
  spur below -75 dBc at 2.3 MHz; a cell's timing error weighs by its share of the full scale, so 131 ps on the
  weight 1 cell gives a spur near -103 dBc (1/255 times 2 pi f dt), and 25 ps on an MSB cell one near -93 dBc. The
  sine at ss_hot_rlow below shows the SFDR that results. The design review lists the case.

The static sweep took 19 to 96 s a seed (wall time, each run on a core of its own), the slowest at ff_cold, where the continuation fails at 10 to
72 codes a seed (from the gmin stepping lines of the logs).

Sine at corners
~~~~~~~~~~~~~~~

``make corners CORNER=ss VDD=1.62 T=-40`` (the sine bench at ss_cold, nominal device) printed

.. code-block:: text

   sine ss_cold dvdd=1.62 temp=-40.0 vdd=1.62: sfdr_dbc=60.877

so SFDR is 60.9 dBc there, the largest spur the third harmonic (bin 177). The run took 27.4 minutes of wall time
on one core with six other simulations beside it.

The skew at the ss crossing asked for the sine there. ``signoff sim signoff/extra/closing.toml sine --corner
ss_hot_rlow --samples 2 -j 2`` (ss, 1.62 V, 85 C, resistors and capacitors low) printed

.. code-block:: text

   sine ss_hot_rlow: sfdr_dbc=54.17
   sine ss_hot_rlow mismatch: sfdr_dbc=54.07..54.608(sigma 0.381)

so SFDR falls to 54.1 to 54.6 dBc there, the third harmonic again the largest spur. The sine row binds at tt alone,
so no row is missed, but the case is open in the design review. Each run took about 30 minutes.

The third harmonic comes from the transitions. We took the output of each run at the settled sample times (1 ns
before each falling clock edge) and took the spectrum of those 512 samples alone:

=================== ========================= =============================
run                 H3 of the settled samples H3 of the continuous output
=================== ========================= =============================
tt (CI)             64.6 dBc                  56.9 dBc
ss_cold, 1.62 V     67.4 dBc                  60.9 dBc
ss_hot_rlow         64.9 dBc                  54.2 dBc
ss_hot_rlow, seed 2 68.2 dBc                  54.6 dBc
=================== ========================= =============================

The codes themselves give 71.4 dBc. A least-squares fit of each period's error area (the output less its settled
level, integrated over the period) at ss_hot_rlow and ss_cold takes most of it as a plain delay (linear in the code
step). The terms that differ most between the two corners are the output level squared times the step and the cube
of the step, which for a sine both fall on the third harmonic. So the output's delay depends on its level or on the
size of the step, and we have not yet found which node sets it.

To find the node we reran the deck of the nominal ss_hot_rlow run by hand with two changes that are diagnostics
only, never part of the product:

- VBP and VCASC each held by 10 nF (to AVDD and to VSS) inside stadac_core. The operating point is unchanged, but
  the switching no longer moves the bias lines. SFDR rose from 54.2 to 57.4 dBc, the third harmonic still largest.
  The settled samples' third harmonic fell from 64.9 to 72.4 dBc, at the codes' own level, and their largest error
  fell from 0.056 to 0.011 LSB. So the bias lines' kick at each transition sets the settled error and part of the
  third harmonic, and the rest comes from the transitions themselves. The run took 1213 CPU seconds.
- IOUTP and IOUTN held at 0.285 V by voltage sources in place of the 500 Ohm and 2 pF loads, the output taken as
  500 Ohm times each source's current, to remove the output level from the switches' drains. This run was stopped
  unfinished after 75 CPU minutes, so it gave no figure.

The next work on the sine starts from these two runs: a bias line that recovers faster, or is kicked less, and then
the transitions' own level dependence.

Power-down at eight phases of the clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make pdphase JOBS=2`` runs the pdphase bench at tt and ss_cold, with PD falling at 0.3 us and rising 3.5 us
later, both moved by 0 to 43.75 ns in steps of 6.25 ns against the 50 ns clock. The codes change every period.
The bench prints the shortest whole high or low pulse of the gated clock over the run, both PD edges included
(half a period is 25 ns), the number of wrong codes in the flip-flops' sampled outputs after release and after
power-down, the samples from PD's fall to the first code out, and the time from PD's fall until every sample stays
within 0.5 LSB of its code on the fitted line.

=========== ================ =========== ================ ====================
corner      shortest pulse   wrong codes first code out   settled within 0.5 LSB
=========== ================ =========== ================ ====================
tt          24.97 ns         0           3 or 4 periods   0.94 to 0.99 us
ss_cold     24.94 ns         0           3 or 4 periods   0.96 to 1.10 us
=========== ================ =========== ================ ====================

So at all 16 runs the gated clock gave no runt pulse, the first code after wake-up was right and so was every code
after it, the flip-flops held code 0 in power-down, and the output settled well within the wakeup row's 3 us.
Phases 0 to 18.75 ns release four periods before the first code and the later phases three, as the two-edge
synchroniser expects. A run took about 4 minutes.
