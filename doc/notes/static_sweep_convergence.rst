Static sweep restarts its operating point at every code
=======================================================

What we saw
-----------

The first ``signoff sim`` run of ``static`` at ss_cold with mismatch went past 16 CPU minutes where a hand run of the
same deck had taken under two. Every code of the DC sweep fell back to dynamic gmin stepping, about 430 to 570
Newton iterations a code against 5 to 20 for a well-behaved sweep. The first landed circuit took about 280 CPU
seconds a seed at tt and 350 at ss_cold (``signoff sim signoff/stadac.toml static --corner tt --samples 2 -j 2``
and the same at ss_cold, commit 0ff9695), so 120 seeded runs would have passed CI's time limit.

Cause
-----

The sign-off tool runs ngspice with ``ngbehavior=hsa``, which the PDK's models need. In that mode ngspice's DC
sweep (``dctrcurv.c``) solves every point with a full operating point from the junction initial guess, and only
without it, or with an event-driven instance in the circuit, does it start each point from the last solution. We
reduced the circuit in hand runs of the static and loop decks, each with the sign-off tool's ``.spiceinit``:

- Under ``hsa`` each point of a DC sweep costs one operating point from scratch, even when the swept source is an
  unconnected dummy.
- From scratch, the closed reference loop needs gmin stepping, with the first amplifier and with the one that
  replaced it (about 840 iterations a code at tt for the new one, 430 for the first). The new amplifier's core on
  its own, before its slew boost was added, converges in 9 to 35 iterations open loop, and as a unity-gain
  follower at 0.5 V it converges directly at ss_cold and ss_cold_rhigh but not at tt or ff_hot. Driving its bias
  node from an ideal source, or shorting the power-down switch under its bias resistor, made the follower converge
  directly at tt. Other sizes of that switch moved the failure from corner to corner, and the whole loop with the
  array still needed gmin stepping at every corner and seed we tried. We found no change to the input stage that
  removes it.
- ``itl1=1000`` does not help: Newton from scratch does not converge at all, it is not merely slow.
- ``.nodeset`` of VBP and FB lets the loop alone converge, but values good at one corner are too far off at
  another.
- KLU makes the from-scratch sweep ten times worse (it pays off only once the sweep continues, below).

Fix
---

The static deck holds one adc_bridge on VSS driving one d_inverter. The bridge never switches and loads nothing,
but with an event-driven instance in the circuit ngspice's DC sweep takes its continuation path: each code starts
from the last solution (``NIiter`` from ``MODEINITPRED``) and falls back to a full operating point, with gmin
stepping, only when that fails. Every point is still converged to the deck's ``reltol=1e-4``, so the sweep is exact
in the same sense as before, and the operating point of the first code is found from scratch as before.

We checked it against the plain sweep, one operating point from scratch a code, on the same circuit (commit
1c78f3c) and seed. The plain sweep is the deck of the sign-off run with the two XSPICE lines removed, run by hand
in the same folder. All figures are from the schematic.

========================= =========== ============== =========== ================ ======================
run                       method      Newton iter.   CPU time    DNL, INL (LSB)   largest level change
========================= =========== ============== =========== ================ ======================
tt, seed 1                plain       213952         637 s       0.0767, 0.1110
tt, seed 1                continued   12198          about 36 s  0.0767, 0.1110   3.8e-5 LSB
ss_cold, seed 1           plain       186261         571 s       0.0786, 0.1133
ss_cold, seed 1           continued   24156          84 s        0.0786, 0.1133   2.8e-6 LSB
========================= =========== ============== =========== ================ ======================

The continued runs are samples of ``signoff sim signoff/stadac.toml static --corner CORNER --samples 2 -j 2``;
the tt time is that run's 72 s of user time halved, and the ss_cold time is a hand run of sample 1's deck. FB less
VREF was the same to the last digit written.

What remains
------------

Most of the cost that remains comes from the switch drivers, some of whose nodes have no DC path but leakage. The
continuation needs about 35 iterations a code through them, and at some codes and seeds it fails and falls back to
gmin stepping (18 of 255 codes for seed 1 at ss_cold, none for seed 2).
With the drivers replaced by 1 Ohm from the driver inputs to the switch gates, a diagnostic hand run of seed 1 at
ss_cold took 3879 iterations and 10.9 s. Raising ``itl2`` to 150 and 400 left 10 and 4 fallbacks and did not
shorten the run much (19881 and 19915 iterations, 60 s at 400), and stepping the driver inputs through a
make-before-break half code made it worse (33 fallbacks, 133 s). The deck keeps the defaults.

The sweeps of 30 seeds at each corner (commit 1c78f3c, ``signoff sim signoff/stadac.toml static --corner CORNER
--samples 30 -j 3``) took:

============== ============== ============ ====================== ==============
corner         CPU, 30 seeds  a seed       Newton iterations      fallbacks
============== ============== ============ ====================== ==============
tt             1012 s         34 s         8433 to 17382          0 to 8
ss_cold        1793 s         60 s         7675 to 36103          0 to 31
ss_cold_rhigh  2403 s         80 s         8235 to 70782          0 to 63
ff_hot         812 s          27 s         7205 to 10219          0 to 3
============== ============== ============ ====================== ==============

A seed is the run's user time over 30. The slowest seed, 26 at ss_cold_rhigh, took 186 s in a hand run. Sweeping
the codes downwards cut it to 154 s and ``noopiter`` to 171 s (three runs side by side, levels not compared), and
neither is kept.

The aim of 30 CPU seconds a seed at ss_cold is met at ff_hot and for the easier seeds only. One minute is met on
average at ss_cold but not for its slowest seeds (about two minutes for seed 12) nor at ss_cold_rhigh, so 120 seeded
runs still take about 100 CPU minutes. A defined DC path on every driver node should bring the sweep near the
diagnostic's 11 s a seed.

Then
----

A driver with a conducting path on every node cut its iterations by half (see "Drivers took most of a static
code's iterations"), but it cost 1.3 dB of SFDR and was withdrawn, so the drivers are the landed ones.

What cut the sweep further is the solver. With the continuation each code is a few Newton iterations
on a matrix of fixed pattern, and there KLU is faster than the default sparse solver, the reverse of the
from-scratch sweep. Seed 1 at ss_cold (the deck of ``signoff sim signoff/stadac.toml static --corner ss_cold
--samples 2 -j 1`` on the final circuit, rerun by hand in its folder with and without ``klu``, schematic blocks and
the extracted array, seven other simulations beside it) took 18612 iterations and 43.6 CPU seconds with KLU, and 20181 iterations and
79.8 s without it. The 256 levels of the two runs differed by 29 nV at most, 1.2e-5 LSB. The static deck now
solves with KLU.

In the fresh-clone ``.ci/run`` of commit 44df053 (extracted array, 30 seeds at each corner, eight runs side by
side on 8 cores with up to two other simulations beside them, time from each run's files, so wall time):

============== ============ ============ ====================== ================ ================
corner         a seed, mean slowest seed Newton iterations      worst DNL        worst INL
============== ============ ============ ====================== ================ ================
tt             37 s         56 s         8539 to 15767          0.128 LSB        0.181 LSB
ss_cold        69 s         159 s        7683 to 38588          0.131 LSB        0.185 LSB
ss_cold_rhigh  75 s         183 s        8018 to 66702          0.150 LSB        0.214 LSB
ff_hot         29 s         86 s         7209 to 30170          0.112 LSB        0.157 LSB
============== ============ ============ ====================== ================ ================

Eight runs side by side take longer each than one alone: the ``signoff sim`` run of two ss_cold seeds above took
67 CPU seconds, 34 a seed. So the aim of 30 CPU seconds a seed at ss_cold is not met, and a minute at most is not
met for the slower seeds. What remains is the codes whose continuation fails and which fall back to gmin stepping
from scratch, up to about 75 codes a seed at ss_cold_rhigh (counted from the gmin stepping lines of the logs). CI's
time is on the pending list.

At ff_hot three seeds (4, 19 and 25) had one or two codes where gmin and source stepping both failed and ngspice
fell back to its transient operating point, which the sign-off tool notes. Seed 4 rerun by hand with the default
solver in place of KLU converged without it, and its 256 levels agreed with the KLU run within 0.19 uV, 1e-4 LSB.

A defined level for the leakage-held nodes
------------------------------------------

The codes that fell back were those where a driver node held only by leakage had to cross from one rail to the
other. At the cold corners that leakage is far below the simulator's default gmin of 1 pS, so those nodes were
all but floating and Newton from the last code walked them slowly or not at all. The static deck now sets
``gmin=1e-10``, 100 pS across each junction. It leaves 20 nA at most on an output at 0.2 V across its switch
drains, which is about 1e-3 LSB, nearly the same at every code.

Hand runs of the decks of the fresh-clone ``.ci/run`` of commit 44df053 (schematic blocks, extracted array), each
seed's hardest in its corner, with the sign-off ``.spiceinit``, two to four runs side by side, CPU time from
``/usr/bin/time``:

=================== ============================ ============================ ====================================
run                 default gmin                 ``gmin=1e-10``               largest change of INL, DNL
=================== ============================ ============================ ====================================
ss_cold_rhigh, 22   65561 iterations, 109 s      6800 iterations, 13.3 s      1.1e-4, 1.1e-4 LSB
ss_cold, 12         38588 iterations (CI run)    5908 iterations, 18.0 s      8.3e-5, 7.4e-5 LSB
tt, 14              15767 iterations (CI run)    5768 iterations, 13.8 s      1.1e-4, 6.1e-5 LSB
ff_hot, 4           30170 iterations (CI run)    10360 iterations, 20.2 s     3.0e-3, 2.9e-3 LSB at code 81
=================== ============================ ============================ ====================================

At ff_hot seed 4 every code but one agreed within 1e-3 LSB. The odd one, code 81, was among those that the CI run
had solved only by ngspice's transient operating point, and with ``gmin=1e-10`` no code needs it. A run with
``gmin=1e-11`` agreed with ``gmin=1e-10`` within 3.3e-4 LSB there, but it still needed the transient operating point
at two codes and took 46 s, so the deck takes 1e-10. The same setting through ``signoff sim signoff/stadac.toml
static --corner ss_cold_rhigh --samples 2 -j 2`` took 38.5 CPU seconds for both seeds, where the CI run had taken 75 s
a seed on average at that corner, and gave DNL and INL within 1.1e-4 LSB of the CI run's for both seeds.
