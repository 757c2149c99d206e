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
``minutes`` of 60 keeps twice the longest of these.
