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
  and from 4.2 us turns one cell of each weight on and off once. The largest cell's 50 % and 10 % points give
  ``t_switch`` and ``tau_settle``, and the area beyond the model's first-order step gives the glitch charge of each
  weight, less the area of a quiet period.

The transient drives the driver inputs through sources in series with the sweep's, which are zero in the sweep, so
it needs no clock and no retiming flip-flop. ``t_switch`` therefore runs from the driver inputs' edge and leaves out
the flip-flop's clock-to-output delay, about 0.87 ns at ss_cold (1.69 ns from the clock edge in an earlier run with
the flip-flops, 0.82 ns without them). Neither printed figure depends on a fixed delay.

Icarus then plays the decoder's RTL and the model through the 256 codes as a ramp and through a 4096-sample,
2.29 MHz full-scale sine at 20 MS/s. The bench prints ``inl_diff_lsb``, the largest code-by-code difference between
the model's endpoint INL and the transistors' on the same seed, and ``sfdr_dbc`` of the model's sine. It also prints
the transistors' INL and DNL, full scale, the block results and the CPU time of each run.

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
