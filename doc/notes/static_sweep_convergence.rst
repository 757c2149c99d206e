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

Where a sweep's time goes
-------------------------

CI's fresh-clone run of commit 4e64945 spent 43.6 minutes of run time on the 120 static runs, about 22 s a run,
against the 30 minutes that the CPU budget of the stadac architecture ("Cost of proof") gives them. We took the
decks of ``signoff sim signoff/stadac.toml static --corner CORNER --samples 2 -j 2`` (commit 9bb4c93, schematic
blocks with the extracted array) and reran them by hand in copies of their folders, other seeds by their ``.option
seed`` line. Seed 1 at ss_cold_rhigh, with ``rusage all``, took 20.9 s:

======================================= ============== =========
part                                    iterations     time
======================================= ============== =========
reading and expanding the netlist                      4.1 s
first code, from scratch                677            about 2.5 s
other 255 codes                         5098           about 15 s
======================================= ============== =========

Loading the matrix took 14.7 s of the 18.0 s of analysis, 2.5 ms an iteration for the 754 MOSFETs. Factoring took
1.8 s, solving 0.5 s, and the two small files written nothing worth measuring. In every run we made the first code
needed gmin stepping, and the direct Newton attempt before it failed.

To see each code we ran the same decks through ``libngspice``, timing the sweep from point to point, and swept
short variants of the first 64 codes at ss_cold_rhigh, seed 1:

- Every code whose driver inputs change takes about 20 iterations, whichever switch changes. Bit 0 alone toggling
  at every point took 20 a point, one MSB segment alone 21, and unchanged inputs 2.
- It is not the tolerance. reltol of 1e-3, abstol of 1e-9 with vntol of 1e-4, and gmin of 1e-9 or 1e-8 gave 1893,
  1900, 1814 and 1758 iterations against 1935.
- It is not the predictor. ngspice starts each point from a linear extrapolation of the last two, which is wrong
  for a driver that has just switched, but with each state held for two points the change still cost about 20.
- At ff_hot the continuation failed at codes 2 and 3 of seed 1 and code 3 of seed 2. A fallback costs the 50
  iterations of the failed attempt and a new operating point, and at seed 2 dynamic gmin stepping failed first and
  true gmin stepping finished it, about 2300 iterations in all. On seeds 1 to 8 the cold corners fell back once
  (ss_cold seed 7).

So a run costs about 4 s of setup, 2.5 s for the first code and 20 iterations for each of the other 255 codes,
which we take to be the large-signal walk of the drivers and switches.

Settings tried
--------------

Hand runs as above, two side by side on a machine with a load of 4 to 9 on its 8 cores. CPU time moved by a third
from run to run of the same deck there, so the iteration count is the measure. The level change is the largest
change of any code's level against the unchanged deck, in LSB.

========================================= ================== ================== ================== ========================
setting                                   ss_cold_rhigh, 1   ff_hot, 1          ff_hot, 2          level change, result
========================================= ================== ================== ================== ========================
unchanged deck                            5775               8919               8398
``bypass=1``                              348553             7502                                  127 at ss_cold_rhigh,
                                                                                                   dropped
``bypass=1 gminsteps=0``                  8569               38853                                 0.0015 and 0.029,
                                                                                                   dropped
``itl2=200``                              6378               10546                                 3e-9, dropped
``abstol=1e-10``                          5775               7020                                  2e-9, dropped (below)
``abstol=1e-10 noopiter``                 5674               6717               9526               0.0028 at ff_hot 2,
                                                                                                   dropped
``abstol=1e-9``                           5775               6979                                  dropped with 1e-10
``vntol=1e-5``                            5774               8919                                  no gain
``noopiter``                              5674               8616               8196               0, kept
codes swept downwards                     5886               7040               15565              dropped
step 0.5, each code twice                 8582               over 150 s                            dropped
two more points at code 0 first                              9593               12985              dropped
``noopiter gminfactor=100``               5754               9058               11330              1.6e-7, dropped
``noopiter gminfactor=30``                5841               9403               9935               0.0185, dropped
========================================= ================== ================== ================== ========================

With ``bypass=1`` the first operating point at ss_cold_rhigh converged to both outputs at 1.56 V, and every code
after it fell back. Bypassed devices keep the gmin of an earlier gmin step, so the option cannot be used where the
first code needs gmin stepping. Driver inputs ramped through half or quarter codes, so that each step is smaller,
took 6871 and 3954 iterations over the first 64 codes against 1935.

The gminfactor of 30 at ff_hot, seed 2, found a first operating point whose level at code 0 was 0.0185 LSB below the
unchanged deck's, and the difference lasted to code 41 (0.0046 LSB there). Both converged to ``reltol=1e-4``. So
at ff_hot the low codes' levels depend on the path to the first operating point by more than the 0.005 LSB that a
setting may move them, and any setting that changes that path must be checked at ff_hot on several seeds.

At ff_hot, seed 3 (13 fallbacks), ``itl2`` of 100 and of 30 beside ``noopiter`` took 20671 and 15136 iterations
against 16508 with ``noopiter`` alone. Both fell back at other codes and moved 13 and 14 codes between 16 and 37 by
more than 1e-3 LSB, up to 0.0082 LSB at code 20, so both were dropped.

The deck now sets ``noopiter`` (by ``option`` in its control block, so that its option lines stay those of the model
bench), saves only the four vectors it writes, and has ``rusage`` print the run's time with ``totalcputime``, which
this build reports as elapsed time. The ``totaltime`` it asked for before printed nothing. ``noopiter`` saves 101
iterations at each operating point from scratch and left every level of every run below unchanged, to the last digit
written.

Runs of the new deck
--------------------

The unchanged deck (with only its ``rusage`` line corrected) and the new one, one after the other at each corner,
each ``signoff sim signoff/stadac.toml static --corner CORNER --samples 8 -j 2`` (commit 9bb4c93 and this change,
schematic blocks with the extracted array). Time is each run's own, from its log. The machine's load average was 7
to 9 on 8 cores throughout, so the times are longer and noisier than CI's.

============== ============================ ============================ ===================== =================
corner         iterations, unchanged        iterations, new              time a run, new       level change
============== ============================ ============================ ===================== =================
tt             5530 to 5967, mean 5717      5429 to 5866, mean 5616      13.4 to 22.9 s        0
ss_cold        5566 to 6479, mean 5953      5465 to 6277, mean 5840      18.0 to 33.3 s        0
ss_cold_rhigh  5579 to 6034, mean 5848      5478 to 5933, mean 5747      20.7 to 39.4 s        0
ff_hot         7780 to 17922, mean 10062    7376 to 16508, mean 9607     35.0 to 100.0 s       0
============== ============================ ============================ ===================== =================

The unchanged deck's runs took 21.2, 19.8, 24.7 and 52.2 s on average at the four corners, the new deck's 19.7,
23.3, 28.9 and 50.7 s, which is within the spread of the load. Every level of all 32 pairs agreed to the last digit
written, and so did hand runs of ss_cold_rhigh seeds 20 and 25, the worst INL and DNL seeds of the last CI run (5713
and 5888 iterations before, 5612 and 5787 after). These runs set ``noopiter`` on the option line. With it in the
control block, as the deck now has it, ``signoff sim signoff/stadac.toml static --corner ff_hot --samples 2 -j 2``
took the same 8616 and 8196 iterations and gave the same levels, as did hand runs of ss_cold_rhigh seed 1 and ff_hot
seed 2.

The new deck saves 1.7 to 4.5 per cent of the iterations, 2.8 per cent over the four corners, so the 120 runs would
take about 42 of the last CI run's 43.6 minutes and stay over their 30. ff_hot takes two thirds more iterations than
the other corners, mostly in its fallbacks (1 to 13 a seed), and no setting we found cuts them without moving the
low codes' levels. The 20 iterations of an ordinary code come from the drivers and switches themselves, so what
remains lies in the cells or in the budget.
