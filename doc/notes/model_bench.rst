Model bench
===========

The real-number model (``model/stadac_model.sv``) takes every number from a parameter file, and the model bench
writes that file for each seed from one ngspice run of the macro's core at the seed's mismatch draw
(``benches/model_static.sp``). The run holds two analyses:

- a DC sweep of the 256 codes, the static bench's circuit with the same devices in the same order, which gives the
  transistors' output levels and, for each cell, the sum of its switch pair's drain currents at each code. That sum
  does not depend on where the cell steers, so a cell whose switch gates are crossed keeps its own current in the
  model while the transistors' transfer curve moves (design review R6). A straight line of each cell's current
  against the output voltage it sees gives ``i_cell`` and ``g_cell``.
- a transient that starts in power-down and releases it at 1.2 us, which gives ``t_wake_delay`` and ``tau_wake``,
  and from 3.7 us switches one cell of each weight on and off at codes 127, 223 and 31 in turn, with a jump of 96
  and one of 192 codes between them and a quiet period at the end. It saves the outputs, VBP and VCASC.

The transient drives the driver inputs through sources in series with the sweep's, which are zero in the sweep, so
it needs no clock and no retiming flip-flop. ``t_switch`` therefore runs from the driver inputs' edge and leaves out
the flip-flop's clock-to-output delay, about 0.87 ns at ss_cold (1.69 ns from the clock edge in an earlier run with
the flip-flops, 0.82 ns without them). Neither printed figure depends on a fixed delay.

Icarus then plays the decoder's RTL and the model through the 256 codes as a ramp, through a 4096-sample, 2.29 MHz
full-scale sine at 20 MS/s, and through the sine bench's own 512-sample record with its lead. The bench prints
``inl_diff_lsb``, the largest code-by-code difference between the model's endpoint INL and the transistors' on the
same seed, ``sfdr_dbc`` of the long sine, and ``sine_sfdr_dbc`` and ``sine_h3_dbc`` of the short one, taken from the
same instants as the sine bench's own figure. It also prints the transistors' INL and DNL, full scale, some block
results and the CPU time of each run.

Transition terms
----------------

Levels are differential, (IOUTP - IOUTN) over full scale, from -1 to 1. The model holds three kinds of transition
term, each read from the transient of the same run:

- a switching delay ``t_switch`` and a glitch charge into each output, ``q_on`` for the output a cell turns to and
  ``q_off`` for the one it leaves, by weight, at three level knots (``level_0`` to ``level_2``, the levels of codes
  31, 127 and 223). The model takes straight lines between the knots and holds the outer values beyond them. A
  switching's delay is read at the level halfway through it, and a charge at the level of the output it flows into,
  the other output's level being its negative.
- VBP and VCASC as first-order states. At each switching a line jumps by ``kick_level`` times the change of the level
  squared, plus ``kick_direction`` times the change of level, plus ``kick_units`` times the units switched over 255.
  It then decays with ``tau_vbp`` or ``tau_vcasc``, and every cell's current is scaled by one plus ``gain_vbp`` and
  ``gain_vcasc`` times the lines' departures. The level term follows from the on cells' common nodes, which move with
  their outputs and reach the cascodes' gates through their gate-drain capacitance.
- one ``tau_settle`` for the first-order settling of both outputs, as before.

The bench fits these in order:

1. ``tau_settle`` from the largest cells' 50 % and 10 % points over all levels, and the three ``t_switch`` knot values
   that best give the 50 % points at each step's midway level.
2. For each line, ``tau`` by a search and the three kick terms and the settled level by least squares, over the
   switching part of the run. Each driver edge is left out up to 5 ns after its switching, where the line follows
   the common nodes' dip for a nanosecond or two, which the model does not hold.
3. The two gains by least squares on the sum of the output currents, from 10 ns after each switching to the next
   edge, each period with its own settled current. The sum carries no code step, so it holds the lines' scaling of
   the whole array.
4. The outputs divided by the fitted scaling, then ``t_switch`` again, and each glitch charge as the area beyond the
   model's delayed first-order step less that of the quiet period, fitted to the knots over the steps of each weight.

Each model update is the mean of the output over the 3.125 ns step that it ends, not its value at that instant. With
instantaneous values the record kept a glitch of about 1.3 ns only in part, by how its start fell on the grid, so a
shift of the switching delay by 0.9 ns moved the model's third harmonic at ss_cold from -64.5 to -61.0 dBc. With
the means it moves from -60.8 to -60.3 dBc. The record lags by half a step for that, which is a pure delay.

Figures
-------

Two seeds at ss_cold, 1.62 V and -40 C, ``signoff sim signoff/stadac.toml model --samples 2`` on an 8-core machine,
with the changes of the commit that merges the transient into the sweep's run, four runs beside each other. The array
is its extracted layout, the other blocks are schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - seed 1 and 2
   * - ``inl_diff_lsb``
     - 0.0012 and 0.0011 LSB
   * - ``sfdr_dbc`` (model)
     - 67.22 and 67.28 dBc
   * - transistor INL, DNL
     - 0.097 to 0.126 LSB, 0.086 to 0.095 LSB
   * - ``t_switch``, ``tau_settle``
     - 0.82 ns, 1.28 ns
   * - wake-up to half an LSB
     - 1.08 to 1.12 us

The same run on a copy with the planted crossed-gates fault gave ``inl_diff_lsb`` of 8.15 and 8.18 LSB, so the
model_inl row fails as design review R6 asks. The fresh-clone CI run of commit 2c003f4, which had the three
separate runs described below, met model_inl and sfdr over the 30 seeds.

CPU time
--------

A seed now takes 80 to 90 CPU seconds, of which Icarus takes 3. The first form of the bench made three ngspice
runs a seed (the sweep, a switching run of the whole macro with its clock and flip-flops, and a wake-up run) and
took 160 to 170 CPU seconds. Each run spends about 20 seconds reading the netlist and setting up its mismatched
devices before its first analysis, and the switching run spent another 24 on an operating point that needed gmin
stepping. In the CI run of commit 2c003f4 the 30 seeds took 77 CPU minutes, and the planted fault reran them two
at a time for another 89 CPU minutes and 44 minutes of wall time, which took CI to 107 minutes.

We measured on seed 1 before merging the runs:

- reltol 3e-3 in the switching run saved 15 % and moved the glitch charges by several fC, so it was not kept.
- nodesets from the switching run's own operating point cut its iterations from 1027 to 347 and saved no time.
- in one run with the sweep, the sweep's event-driven instance cuts the transient's trtol to 1. ``set xtrtol=7``
  restores it.
- B sources that select between the sweep's code and the transient's drive, or a B source on power-down, broke
  the sweep's continuation from code to code (37 gmin steppings in place of one). Sources in series with the
  driver inputs, zero in the sweep, kept it at one.
- under hsa the transient's operating point takes each source's DC value, so the control block sets the
  power-down source's DC value to DVDD before the transient. Started from power-down entered 1.2 or 3 us
  earlier instead, the wake-up took 1.25 us in place of 1.12 us.
- the first form of the series sources had their nodes the wrong way round, so they subtracted the cells' states
  and IOUTP stayed at zero through the switching codes. The positive node now faces the driver input, and a test
  checks every source's node order.

With the runs merged the wake-up figures of seed 1 were the same to four digits as those of the separate wake-up
run, ``tau_settle`` moved from 1.27 to 1.28 ns and the printed figures were the same to four digits.

``make model CORNER=ss VDD=1.62 T=-40 SEEDS=30`` with the merged run, eight runs beside each other, took 45 CPU
minutes and 6.3 minutes of wall time, and gave the same worst figures as the CI run of commit 2c003f4: an INL
difference of 0.0014 LSB (seed 13) and a model SFDR of 66.36 dBc (seed 7). ``signoff run signoff/stadac.toml
--only faults`` then reran model_inl on the copy with the crossed gates in 23 minutes of wall time, two runs at a
time and 41.6 CPU minutes, against 44 minutes and 89 CPU minutes in the CI run. All 30 seeds failed, from 8.04 to
8.19 LSB. That command's own clean pass of the whole specification was stopped unfinished.

Figures with the transition terms
---------------------------------

``signoff sim signoff/stadac.toml model --corner ss_cold --samples 2`` (seeds 1 and 2 and the nominal device,
extracted array, other blocks schematic), on commit 9bb4c93 before the terms and on commit 0a81712 with them:

==========================  ============================  ============================
figure                      9bb4c93 nominal / 1 / 2       0a81712 nominal / 1 / 2
==========================  ============================  ============================
``inl_diff_lsb``            0.0010 / 0.0014 / 0.0013      0.0010 / 0.0014 / 0.0013
``sfdr_dbc``, dBc           67.22 / 67.25 / 67.27         64.97 / 64.56 / 63.70
``sine_sfdr_dbc``, dBc      not printed                   60.80 / 60.56 / 59.98
==========================  ============================  ============================

The ramp is played one code a period, so the lines' departures are still in its samples. They move the INL
difference by about 0.004 LSB at tt (0.0046 LSB with the gains, 0.0002 LSB with them set to zero in a hand
replay of the same block results). On a copy of commit 6e4b89f (the same bench) with the planted crossed-gates
fault applied, ``signoff sim signoff/stadac.toml model --corner ss_cold --samples 0`` gave ``inl_diff_lsb`` of
8.13 LSB, so model_inl_nominal still fails.

Block results of the nominal device (``model.par`` of the runs of the table below):

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - ``tau_settle``
     - 1.225 ns
     - 1.287 ns
     - 1.186 ns
   * - ``t_switch`` at levels -0.76, 0, 0.75
     - 1.015, 1.121, 1.120 ns
     - 0.960, 0.994, 1.014 ns
     - 1.028, 1.162, 1.168 ns
   * - ``q_on_16`` at the three levels
     - 12.4, -6.1, -19.0 fC
     - 12.8, -4.5, -17.9 fC
     - 16.4, -6.9, -25.6 fC
   * - ``q_off_16`` at the three levels
     - -5.8, -8.7, -2.9 fC
     - -4.0, -6.1, -2.1 fC
     - -5.4, -8.9, -2.8 fC
   * - ``tau_vbp``, ``tau_vcasc``
     - 12.9, 54.2 ns
     - 14.7, 74.8 ns
     - 13.0, 61.5 ns
   * - ``gain_vbp``, ``gain_vcasc``
     - -3.38, 1.34 /V
     - -4.76, 0.05 /V
     - -3.07, 1.31 /V
   * - ``kick_vbp`` level, direction, units
     - 0.287, -0.052, 0.078 mV
     - 0.288, -0.045, 0.116 mV
     - 0.326, -0.053, 0.057 mV
   * - ``kick_vcasc`` level, direction, units
     - 0.396, 0.107, 0.659 mV
     - 0.619, 0.176, 1.144 mV
     - 0.569, 0.106, 0.640 mV

``gain_vbp`` is of the order of the 0.8 % a mV seen in the macro. ``gain_vcasc`` is poorly fixed, because both lines
are kicked by nearly the same terms and differ only in their decay, and it weighs little: in hand replays with both
gains set to zero the short sine's third harmonic moved by 0.1 dB at ss_cold and 0.4 dB at tt. The glitch charge of
the largest cell into the output it turns to falls by about 30 to 40 fC from the low knot to the high one, which is
what now sets the model's third harmonic.

Model against the sine bench
----------------------------

``make model-check CORNER=...`` runs the sine bench and the model bench on the nominal device at one corner, from
the same netlist, and ``python3 -m stadac_measure.model compare`` prints both SFDRs and third harmonics of the same
512-sample record and their differences. The targets are 1 dB on SFDR and 1.5 dB on the third harmonic. We ran the
sine bench (``signoff sim signoff/stadac.toml sine --corner C``, 27 to 29 CPU minutes each) on commit 9bb4c93 and
the model bench with ``--samples 0`` on commit 0a81712, whose circuit is the same, and compared the two folders.
The third harmonic is the largest spur of every record here, so each SFDR is minus its third harmonic.
``make model-check CORNER=tt`` itself, on commit ea85387 (switching codes from 4.2 us), gave 62.69 and 59.42 dBc
and a difference of -3.27 dB, in 31.2 CPU minutes for both benches.

=========  =================  ===========  ==========  ========
corner     transistors, dBc   model, dBc   model less  targets
=========  =================  ===========  ==========  ========
tt         62.69              59.63        -3.06       missed
ss_cold    61.49              60.80        -0.69       met
ff_hot     62.76              58.25        -4.51       missed
=========  =================  ===========  ==========  ========

What was tried:

- The first form of these terms sampled the model at each 3.125 ns update instead of taking the step's mean. It gave
  63.04, 63.17 and 61.77 dBc (third harmonics -63.04, -64.50 and -61.77 dBc), so tt and ff_hot within their targets
  and ss_cold 1.7 dB high. That agreement came from the grid, which kept each glitch in part (see above).
- In hand replays of the ss_cold block results, the charges set to zero gave 62.21 dBc with the third harmonic at
  -67.37 dBc, and the gains set to zero 60.86 dBc. At tt, flat charge tables at their middle values gave a third
  harmonic of -67.2 dBc. So the bias lines weigh little and the level dependence of the glitch charge sets the result.
- We fitted the dynamic error of each period of the record (its mean less its settled sample, in LSB) to the code
  step and its magnitude times powers of the level. The term that goes with the magnitude of the step times the
  level, which the level-dependent charge gives, was -2.1, -2.5 and -2.2 x 1e-3 LSB a code in the transistors' sine
  (tt, ss_cold, ff_hot) and -3.0, -2.8 and -3.6 x 1e-3 LSB a code in the model's (hand replays of an earlier run
  of the same bench, with switching from 4.2 us). The single-cell steps of the
  model bench therefore show 1.1 to 1.6 times the level dependence that the sine's steps have. The model bench
  drives the driver inputs from ideal 300 ps edges through 1 kOhm, while the sine bench drives them from the
  retiming flip-flops, and the gate crossing sets the glitch (see the note on dynamic linearity), so the charge tables
  could also be read with the flip-flops in the transient.
- The two jumps of the switching run (127 to 223 and 223 to 31) are not held by the single-cell tables. Read in
  the same way as a single cell's charge, the jump from 223 to 31 left -155.6 fC in IOUTP and 10.5 fC in IOUTN at
  tt, where the sum of its cells' table values gives -103.9 and -74.8 fC, and the other corners differ as much
  (a hand analysis of the runs above). So a step of many cells does not glitch as the sum of single cells.
- A hand run of the same bench at tt with steps of two weight-16 cells in place of the single-cell groups (codes
  127 to 159, 95 and back, 208 to 240, 176 and back, 47 to 79, 15 and back) gave charges a cell that scatter by
  several fC about the single-cell tables at the same levels, with no clear trend. Tables fitted to them for the
  weight-16 cells gave 59.38 dBc at tt, no closer than 59.63. The cause of the miss at tt and ff_hot is open.
