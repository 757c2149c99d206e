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
