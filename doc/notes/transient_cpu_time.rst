Transient benches took too long
===============================

What we saw
-----------

The first ``function`` run at tt (4.2 us of the whole macro) was stopped after 17 CPU minutes, unfinished. Scaled to
the 26 us of the sine record it would have taken more than an hour and a half, where the plan allowed 30 minutes.
With KLU and the default tolerances (below) the sine run at tt still took 49 CPU minutes, and a fresh-clone CI run
with other simulations beside it timed it out at 60 minutes.

Cause
-----

A 300 ns piece of the same deck took 1447 time points, about 100 in every half clock period. Around each clock
edge the clock gate and the 20 flip-flops step at 1 to 30 ps, and the project-wide ``reltol=1e-4`` that the static
sweep needs held the transient to the same tolerance. Each Newton iteration took 11 ms with the default sparse
solver.

We then profiled the first microsecond of ``function`` at tt (11.5 idle periods at code 0, then 8.5 periods that
toggle every cell), as hand runs of the deck that ``signoff sim`` writes, with ``rusage all``:

- 2969 accepted and 689 rejected time points, 3.5 Newton iterations a point, 7.6 ms an iteration.
- 120 points in an idle clock period and 190 in a toggling one. A largest step of 1 ns (the deck's ``tran 1n``)
  places 50 of them, and the rest cluster in the first few nanoseconds after each clock edge.
- Device evaluation is 73 % of the analysis time. Half of the macro's 1900 transistors are in the 20 flip-flops.

Fix
---

- The tight tolerance moved from the sign-off configuration into the static deck, so the transient benches run at
  the default ``reltol=1e-3`` or looser.
- The transient benches use KLU (``.option klu``). The 300 ns piece fell from 39 s to 22 s of analysis time.
- The largest step is 5 ns and ``reltol=3e-3``. On the first microsecond of ``function`` this took 53 s against
  111 s, with 65 points in an idle period and 115 in a toggling one, and every settled sample within 0.0033 LSB of
  the default settings.
- The sine bench also takes ``chgtol=1e-13``, which loosens the step control of the small internal nodes only (the
  outputs carry over 1 pC).
- The power bench averages over four cycles of its 2.29 MHz sine (35 samples) instead of 160 samples; on one run the
  two averages differed by 0.12 %. The start-up run ends 3.5 us after the supplies settle instead of 6 us.

Settings that we tried and dropped:

- ``bypass=1`` skipped the evaluation of devices whose voltages had not moved, saved 21 %, and let the output
  wander by 0.1 LSB at a constant code (0.6 LSB together with ``reltol=3e-3``).
- ``itl4=30`` changed no time point, so the rejected points are not Newton failures.
- A 10 ns largest step gave no gain over 5 ns. ``reltol=2e-3`` took longer than ``3e-3`` for the same figures.
- ``chgtol=1e-13`` on ``function`` moved its settled samples by up to 0.025 LSB, so it stays on the sine alone,
  whose figure is spectral.

Full runs at tt on the landed circuit (commit 0ff9695, schematic, one ngspice each with five to eight runs
beside them, CPU time from ``/usr/bin/time``):

.. list-table::
   :header-rows: 1

   * - bench
     - settings
     - CPU time
     - figures
   * - function
     - default (``tran 1n``, KLU)
     - 484 s
     - err_lsb 0.02097, cross_v 0.2872 V, cnode_excursion_v 0.1042 V
   * - function
     - 5 ns, ``reltol=3e-3``
     - 281 s
     - err_lsb 0.02082, cross_v 0.2907 V, cnode_excursion_v 0.1027 V
   * - sine
     - default (``tran 1n``, KLU)
     - 48.1 min
     - SFDR 58.19 dBc (60.39 dBc from the aliased point samples)
   * - sine
     - 5 ns, ``reltol=2e-3``
     - 36.1 min
     - SFDR 58.18 dBc
   * - sine
     - 5 ns, ``reltol=3e-3``
     - 30.1 min
     - SFDR 58.19 dBc
   * - sine
     - 5 ns, ``reltol=3e-3``, ``chgtol=1e-13``
     - 20.7 min
     - SFDR 58.24 dBc
   * - power
     - 5 ns, ``reltol=3e-3``, 160 samples
     - 8.7 min
     - 2.283 mW (2.280 mW over the first 35 samples)
   * - startup at ss_cold_rhigh
     - 5 ns, ``reltol=3e-3``, 4.6 us
     - 176 s
     - t_start_us 0.350 (0.35 with the default settings and 7.1 us)

SFDR here is the exact figure of the note on the sine spectrum.

On the final circuit, with the reworked reference amplifier, the hvt flip-flops and the extracted array, the sine at
tt takes longer than on the landed one. ``signoff sim signoff/stadac.toml sine --corner tt`` on commit ea1eeee with
the landed driver put back took 1427 CPU seconds (23.8 minutes) for 56.86 dBc, and the sine of the fresh-clone
``.ci/run`` of commit 44df053 took 1555 s of wall time with eight runs beside it, for the same 56.86 dBc. So the
sine took 20.7 CPU minutes on the landed circuit, just over the aim of 20, and takes 23.8 on the final one. Where the
extra time of the final circuit goes was not profiled. ``make corners CORNER=ss VDD=1.62 T=-40`` took 27.4 minutes with six other simulations beside it. The sine's
``minutes`` was 60 then, twice the longest of these. It is 90 now, because the sine ran past 60 minutes of wall time
with other sines beside it (see signoff/stadac.toml).

Truncation tolerance of the decoder's bridges
---------------------------------------------

The fresh-clone CI run of commit 4e64945 spent 26.3 minutes on the sine and 55.7 on ``function``, ``wakeup`` and
``startup`` at the four corners, against the 12 and 30 of the CPU budget (stadac architecture, "Cost of proof"). We
profiled hand copies of the deck that ``signoff sim`` writes, with ``rusage all``, on commit 9bb4c93 (schematic
blocks, extracted array, tt):

- The first microsecond of ``function`` took 1748 accepted and 360 rejected points, 4.4 Newton iterations a point
  and 8.0 ms an iteration. 78 % of the analysis time is device evaluation.
- An idle clock period takes 66 points and a toggling one 108 to 120. ``wakeup`` and ``startup`` take 66 in every
  period after the release, to the end of the run, and 38 in power-down.
- The netlist setup takes 6 s with the init file of ``signoff sim``. A hand run without it (no ``ng_nomodcheck``)
  took 117 s, so hand copies must run with ``SPICE_USERINIT_DIR`` pointing at the run's own init file.
- The waveforms of ``function`` (39 MB of text) take about 5 s to write.

The log of every transient bench says ``Reducing trtol to 1 for xspice 'A' devices``. ngspice cuts the truncation
error factor from its default of 7 to 1 for the whole circuit whenever XSPICE devices are in the deck, and the
decoder's bridges and its ``d_cosim`` are such devices. ``set xtrtol=N`` in the control block sets it instead. The
bridges' own edges are breakpoints, so they do not need the tighter step. The model's static deck already sets 7.

Settings tried on the first microsecond of ``function`` at tt, on top of the landed ones (5 ns largest step,
``reltol=3e-3``, KLU):

.. list-table::
   :header-rows: 1

   * - setting
     - accepted / rejected points
     - iterations a point
     - analysis time
   * - trtol 1 (as before)
     - 1748 / 360
     - 4.44
     - 62.1 s
   * - ``xtrtol=3``
     - 1330 / 140
     - 4.39
     - 46.9 s
   * - ``xtrtol=7``
     - 1129 / 81
     - 4.46
     - 40.4 s
   * - ``xtrtol=14``
     - 1050 / 51
     - 4.44
     - 36.9 s
   * - ``xtrtol=7``, ``reltol=5e-3``
     - 1075 / 68
     - 4.48
     - 35.5 s
   * - ``xtrtol=7``, 10 ns largest step
     - 1076 / 82
     - 4.53
     - 41.7 s
   * - ``xtrtol=7``, ``method=gear``
     - 1353 / 187
     - 4.35
     - 46.6 s
   * - ``xtrtol=7``, ``abstol=1e-10 vntol=1e-5``
     - 1129 / 81
     - 4.34
     - 40.0 s

With ``xtrtol=7`` an idle period takes 46 points and a toggling one about 70. Most of the rest follow the clock
edges, where each breakpoint restarts the step at a tenth of the 200 ps edge.

Full runs, ``signoff sim signoff/stadac.toml BENCH --corner CORNER`` one corner a command, schematic blocks with the
extracted array, nominal device. "Before" is commit 9bb4c93 and "after" its decks with the changes of commit
178bdf5. CPU time is user and system time from ``/usr/bin/time``. The machine was shared, with a load of 2 to 11 on
its 8 cores, so the accepted points are the fairer measure.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - before: CPU, points
     - after: CPU, points
     - figures before, after
   * - function, tt
     - 378 s, 9030
     - 272 s, 6551
     - err_lsb 0.1073 / 0.1071, switch_sum_min 0.136 / 0.138, cnode_excursion_v 0.122 / 0.114, switch_margin_v
       0.1455 / 0.1454, cross_v 0.544 / 0.542, skew_ps 40 / 35
   * - function, ss_cold
     - 348 s (mean of three, ``-j 3``), 9031
     - 291 s, 6570
     - err_lsb 0.0419 / 0.0416, switch_sum_min 0.175 / 0.168, cnode_excursion_v 0.150 / 0.145, switch_margin_v
       0.1028 / 0.1029, cross_v 0.296 / 0.297, skew_ps 61 / 68
   * - function, ss_cold_rhigh
     - 348 s (mean of three, ``-j 3``), 8993
     - 294 s, 6552
     - err_lsb 0.0554 / 0.0550, switch_sum_min 0.162 / 0.142, cnode_excursion_v 0.159 / 0.155, switch_margin_v
       0.2711 / 0.2712, cross_v 0.315 / 0.317, skew_ps 70 / 86
   * - function, ff_hot
     - 348 s (mean of three, ``-j 3``), 9037
     - 284 s, 6547
     - err_lsb 0.0955 / 0.0944, switch_sum_min 0.091 / 0.098, cnode_excursion_v 0.100 / 0.093, switch_margin_v
       0.0297 / 0.0295, cross_v 0.825 / 0.824, skew_ps 98 / 97
   * - wakeup, tt
     - 244 s, 5676
     - 108 s, 3311
     - t_wake_us 1.1408 / 1.1408, overshoot_pct 5.28 / 5.28, vbp_slew_v_us 3.11 / 3.10
   * - wakeup, ss_cold
     - 218 s, 5763
     - 114 s, 3424
     - t_wake_us 1.1585 / 1.1585, overshoot_pct 8.69 / 8.71, vbp_slew_v_us 2.92 / 2.93
   * - wakeup, ss_cold_rhigh
     - 204 s, 5758
     - 124 s, 3424
     - t_wake_us 1.8118 / 1.8118, overshoot_pct 5.30 / 5.30, vbp_slew_v_us 1.88 / 1.88
   * - wakeup, ff_hot
     - 195 s, 5823
     - 125 s, 3292
     - t_wake_us 0.8057 / 0.8057, overshoot_pct 0.00 / 0.00, vbp_slew_v_us 4.57 / 4.53
   * - startup, tt
     - 245 s, 5737
     - 154 s, 4010
     - t_start_us 0.6867 / 0.6867
   * - startup, ss_cold
     - 197 s, 5732
     - 165 s, 4097
     - t_start_us 0.5860 / 0.5860
   * - startup, ss_cold_rhigh
     - 208 s, 5731
     - 159 s, 4097
     - t_start_us 0.8102 / 0.8101
   * - startup, ff_hot
     - 216 s, 5906
     - 154 s, 4014
     - t_start_us 0.5779 / 0.5779
   * - sine, tt
     - 1607 s, 41532 (1773 s as a hand copy beside the run after)
     - 1527 s, 33898 (1260 s as a hand copy at a lower load)
     - sfdr_dbc 62.69 / 62.70

We chose:

- ``xtrtol=7`` on ``wakeup`` and ``startup``. Their figures moved by 0.0001 us or less, the overshoot by 0.023
  percentage points at most and the VBP slew by 0.8 % at most.
- ``wakeup`` parks for four clock periods instead of eight (the analog parts are parked 50 ns after the start) and
  ends 3.5 us after PD falls instead of 4, as ``startup`` already did after the supplies settle. Cut at 3.9 us, the
  waveforms of the runs before gave the same wake-up within 0.00001 us at tt, ss_cold and ss_cold_rhigh. The
  settling figures now refuse a run that ends less than 3.5 us after its start.
- ``xtrtol=3`` on ``function`` and on the sine.

We dropped:

- ``xtrtol=7`` on ``function``. The settled samples stayed within 0.0017 LSB, but switch_sum_min fell from 0.175 to
  0.085 at ss_cold, from 0.162 to 0.047 at ss_cold_rhigh and from 0.091 to 0.071 at ff_hot, cnode_excursion_v rose
  from 0.150 to 0.188 V at ss_cold, and the skew grew from 61 to 209 ps at ss_cold. Those figures read the edges,
  which the looser step resolves too coarsely.
- ``xtrtol=7`` on the sine (1217 CPU seconds, 30518 points, 62.53 dBc against 62.69), and the same without
  ``chgtol=1e-13`` (1329 s, 36592 points, 62.34 dBc).
- Gear integration, a 10 ns largest step and looser ``abstol`` and ``vntol``, which gave no gain in the table above.
- ``xtrtol=14`` and ``reltol=5e-3``, which took 5 to 7 % fewer points than ``xtrtol=7`` alone. They were not run in
  full with 7, because 7 already moved the edge figures of ``function``.
- ``reltol=5e-3`` with ``xtrtol=3`` on ``function`` at ss_cold_rhigh, as a hand copy of the run above: 9 % fewer
  points (5939), err_lsb 0.0548, but switch_sum_min 0.122 against 0.162 and a skew of 116 ps against 70.

At the four corners ``function``, ``wakeup`` and ``startup`` took 52.5 CPU minutes before and 37.4 after, against
the 30 of the budget, and the sine at tt 21.0 to 25.4 after 26.8 before, against its 12. What remains is the clock:
every idle period still takes about 50 points, because each clock edge is a breakpoint and the step restarts after
it, and every one of the sine's 522 periods toggles. ``function`` and the sine also play their first code for 10
periods (575 ns, 9 % of the points of ``function``) while the decoder leaves its unknown state, which its two-stage
release and one more clock edge end. That lead is set by the stimulus generator, which this change leaves alone, and
a shorter one would need its first samples shown settled.
