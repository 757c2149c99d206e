CI on two cores
===============

We ran ``.ci/run`` once from a fresh clone of commit edd2fa7 on two of the machine's eight cores
(``taskset -c 0,1 .ci/run``, nothing else running on those cores, so ``nproc`` gave 2 and ``make check`` ran
``signoff run -j 2``). It finished with exit 0 in 56 min 18 s. The array ended in SIGNOFF PASS and the macro in
SIGNOFF OPEN, with only switch_sum (0.098 at ff_hot) and cnode_excursion (0.155 V at ss_cold_rhigh) open, both on
the pending list. The two ``signoff run`` commands took 108.9 CPU minutes (user and system time) in 3299 s of
wall time. CI's limit is 120 minutes and our aim on two cores 90.

Run time of each item, from each run's files (``python3 -m stadac_measure.run_time``, which ``.ci/run`` prints), one
ngspice a core:

=====================================================  ======  ========  ======================
item                                                   runs    minutes   budget ("Cost of proof")
=====================================================  ======  ========  ======================
static, 30 seeds at four corners                       120     28.8      30
model, 30 seeds and the nominal device at ss_cold      31      21.9      30
sine at tt                                             1       18.8      12, over
function at four corners                               4       15.4
startup at four corners                                4       8.8
wakeup at four corners                                 4       6.0       30 with function and
                                                                         startup (30.2), over
power, standby, flow, loop, logic                      9       5.1
the array's configuration (its rows, DRC, extraction)  122     2.9       10 with the line above
planted faults (crossed_gates 1.2, miller_small 0.6,   13      2.0       5
decoder_off_by_one 0.1, strapped_drain 0.1)
all                                                    308     109.8     150
=====================================================  ======  ========  ======================

The sine's 18.8 minutes is over its share of 12, and function, wakeup and startup are 0.2 minutes over their 30.
The whole is inside 150, with 40 minutes left for the bandgap, the trim search and the drawn blocks' rows (the
plan gives them 33).

The same benches cost more on eight cores with eight runs side by side. In the fresh-clone run of commit 4e64945
(8 cores, alone on the machine, 28 min 44 s) the static bench took 43.6 minutes against 28.8 here, with a deck
that has since changed only by ``noopiter`` (2.8 % fewer iterations, see the note on the static sweep). That run's
157.7 CPU minutes are therefore not a fair measure of the two-core case, and the eight-core figures of this commit
come from the CI run that follows it.

The on-chip reference on eight cores
====================================

We ran ``.ci/run`` from a fresh clone of commit f275981 (the bandgap, its trim and its rows, four trim seeds a
corner) on all eight cores, alone on the machine. It took 47 min 40 s and 243.3 CPU minutes of sign-off runs,
against 37 min 59 s and 244.5 CPU minutes for commit 8277bfc in the issue's own eight-core run, made on another
machine and not side by side with this one, so the two do not compare closely. It ended in exit 1: the planted
start-up fault made its bench's post-processing fail instead of printing a figure, which signoff does not count as
a caught fault. The post-processing now prints the settled VREF when the bandgap does not start; every row was
otherwise as listed in the README and the notes on the bandgap and the trim search.

The new items in that run, from each run's files (eight runs side by side, so about two to three times their
two-core CPU time):

================================================  ======  ========
item                                              runs    minutes
================================================  ======  ========
trim, four seeds at four corners                  16      12.3
wakeup with REFSEL high, four corners             4       about 12 (24.6 for 8 runs)
power and standby with REFSEL high                2       about 8 (16.1 for 4 runs)
bandgap_start, four corners, two ramps            8       3.6
planted fault no_startup                          10      5.7
loop with REFSEL high, bandgap deck               8       1.1
================================================  ======  ========

The trim bench took 13.3 CPU minutes for five seeds at four corners on two cores in a separate run (note on the
trim search), and CI now runs five. No two-core run of this commit has been made.

The fresh-clone ``.ci/run`` of commit 70849ae (five trim seeds, the start-up fault caught by a figure) on all eight
cores, alone on the machine, ended with exit 0 in 36 min 36 s and 256.2 CPU minutes of sign-off runs: SIGNOFF
PASS for the array and SIGNOFF OPEN for the macro, with switch_sum, cnode_excursion, bandgap_start and trim_drift
open on the pending list. Its new items, eight runs side by side: trim 15.7 minutes (20 runs), wakeup 22.0 (8 runs,
four with REFSEL high), power 7.3 and standby 4.2 (2 runs each), fault no_startup 6.8, bandgap_start 4.4, loop
1.3 (8 runs), bandgap 0.3.

The fresh-clone ``.ci/run`` of commit 7ff8435 (the loop bench broken by double injection, two AC runs where it had
one) on all eight cores, alone on the machine, ended with exit 0 in 29 min 1 s and 206.2 CPU minutes of sign-off
runs: SIGNOFF PASS for the array and SIGNOFF OPEN for the macro, with switch_sum, cnode_excursion,
loop_pm_internal, bandgap_start and trim_drift open on the pending list. The loop's 8 runs took 1.8 minutes
against 1.3, and its planted fault's 6 runs 1.2 minutes. The other items took 12 to 27 % less than in the run of
commit 70849ae with the same decks (static 61.9 against 75.5 minutes, model 35.6 against 45.8), so the machine
was less loaded than then, and the two runs do not compare closely. The README's plots and doc/datasheet.md were
drawn from this run.
