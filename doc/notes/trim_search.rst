Full-scale trim search
======================

With REFSEL high the full scale follows the bandgap's output current, whose spread with the sheet resistance is
taken out by the 7-bit trim (TRIM[6:0], 0.4 % of the middle a step). The ``trim`` bench does what a production
tester would do on each corner's process and seed: it finds the code at 25 C and 1.8 V, then holds that code and
reads the full scale over temperature at the corner's own supply. The full scale is the current of IOUTP at code
255, V(ioutp) over the 500 Ohm load.

Bench
-----

The bench is a command (``python3 -m stadac_measure.trim``) around one DC deck of the whole ``stadac_core``
(``benches/trim.sp``): the shared fixture, every driver input steered to IOUTP through 1 kOhm, REFSEL high, and the
static bench's options (reltol = 1e-4, klu, gmin = 1e-10, ``option noopiter``). The command puts its analyses in
the control block and runs ngspice three times or more, each run with the sign-off tool's ``.spiceinit``:

1. Codes 0, 64 and 127 at 25 C and 1.8 V, one operating point each.
2. The code at which straight lines between the measured codes reach 1 mA, rounded, and its two neighbours. If the
   nearest of all measured codes then lacks a simulated neighbour, that neighbour is run too, until the nearest
   code has both. A code outside 0 to 127, whether predicted or found beyond an end code by more than half a step,
   fails the run with its value.
3. That code held at the corner's supply (DVDD equal to AVDD), in one DC sweep of temperature from -40 to 85 C by
   5 C, of which -40, -10, 25, 55 and 85 C are read.

A trim takes six or seven operating points at 25 C. Each run sets its supplies once, by ``alterparam`` and
``reset``, then its temperature by ``option temp``, because ``reset`` restores the deck's ``.temp``. Between points
the code changes by ``alter`` on the fixture's seven trim sources. A reset costs about 2 CPU seconds at ss_cold,
more than an operating point from scratch (1.1 to 1.5 s), so the first version of the bench, which reset at every
point, took 1.3 to 1.8 times as long for the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``code``
     - trim code found at 25 C and 1.8 V
   * - ``residual_pct``
     - magnitude of that code's full scale against 1 mA, in percent
   * - ``drift_pct``
     - largest magnitude, over the five temperatures at the corner's supply, of the full scale's change against
       the trimmed full scale at 25 C and 1.8 V, in percent
   * - ``fs_untrimmed_ma``
     - full scale at code 64, 25 C and 1.8 V
   * - ``fs_trimmed_ma``, ``fs_m40c_ma`` to ``fs_85c_ma``
     - full scale at the trim condition, and at each temperature at the corner's supply
   * - ``bgamp_input_mv``
     - largest VB - VA of the bandgap's amplifier over the five temperatures
   * - ``trim_points``, ``cpu_ngspice_s``
     - operating points taken at 25 C, and ngspice's CPU time

A run fails on a non-zero exit of ngspice, any error or abort line, an operating point echoed twice, missing, not
a row of numbers, from the plot of an earlier point or from an analysis at another temperature, and on a point or
sweep row whose supplies, REFSEL or trim bits are not the ones that were set. ngspice's fallback to a transient
operating point also fails the run. In a hand run with the fallback's ramp cut to 2 ps it reported success in a
false state (0.12 mA where code 0 gives 0.75 mA, on a netlist that differed only in the pin's pass gates), so a
point that needed it is not trusted. The environment variable ``STADAC_TRIM_CODE`` holds a given code in place of
the search, for one-off runs.

What we checked in ngspice 45
-----------------------------

- ``alterparam`` and ``reset`` keep the seed's mismatch, within a run and across the bench's ngspice runs. At tt,
  where the corner's supply is 1.8 V, the sweep's 25 C point equals the search's own operating point at the chosen
  code within 1e-6 on every seed. Codes set by ``alter`` gave the same full scale, to six digits, as codes set by
  ``alterparam`` and ``reset`` at every point of the nominal runs.
- ``option temp`` moves the operating point (the analysis line and the full scale both change), and so does
  ``set temp``. The bench uses ``option temp`` and checks the analysis temperature of every point.
- The event-driven bridge of the static bench lets the temperature sweep continue from point to point. The 25
  points after the first cost about 1 to 3 CPU seconds in all on the nominal device (ss_cold and tt).
- With an earlier version of the bandgap's amplifier, whose tail mirrored the core's current, a point at
  ss_cold_rhigh, -40 C and 1.62 V converged to a state with VB - VA = 144 mV, and ``option gminsteps=10`` reached
  yet another through the transient fallback. The bench prints ``bgamp_input_mv`` so that such a state shows. With
  the amplifier's own resistor bias the largest value over 120 seeds is 2.7 mV.

Results
-------

Every figure below comes from the schematic blocks with the extracted array, and every run folder holds the same
netlist of the blocks. The nominal, held-code and five-seed runs ran on the working tree on commit 8277bfc, whose
changes were then committed as f275981 with no change to a file that the bench reads. The 30-seed run ran on the
working tree on commit f275981.

Nominal device, ``signoff sim signoff/stadac.toml trim --corner tt,ss_cold,ss_cold_rhigh,ff_hot --samples 0 -j 4
--out /tmp/trim_nominal2``:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_cold_rhigh
     - ff_hot
   * - ``code``
     - 62
     - 21
     - 90
     - 31
   * - ``residual_pct``
     - 0.069
     - 0.057
     - 0.022
     - 0.161
   * - ``drift_pct``
     - 0.777
     - 1.486
     - 1.312
     - 0.604
   * - ``fs_untrimmed_ma``
     - 1.0083
     - 1.2092
     - 0.9062
     - 1.1560
   * - ``cpu_ngspice_s``, four runs side by side
     - 35.7
     - 41.3
     - 42.7
     - 64.0

CI's seeds 1 to 5 on two cores, ``taskset -c 0,1 signoff sim signoff/stadac.toml trim --corner
tt,ss_cold,ss_cold_rhigh,ff_hot --samples 5 -j 2 --out /tmp/trim_ci5``, summarised by ``python3 -m
stadac_measure.trim summary /tmp/trim_ci5 5 tt,ss_cold,ss_cold_rhigh,ff_hot``:

.. list-table::
   :header-rows: 1

   * - corner
     - codes
     - worst ``residual_pct`` (seed)
     - worst ``drift_pct`` (seed)
   * - tt
     - 59 to 63
     - 0.150 (3)
     - 1.205 (5)
   * - ss_cold
     - 18 to 22
     - 0.177 (5)
     - 1.614 (5)
   * - ss_cold_rhigh
     - 87 to 92
     - 0.137 (5)
     - 1.541 (5)
   * - ff_hot
     - 28 to 31
     - 0.311 (3)
     - 1.051 (5)

The residual row is met and the drift row is missed, on seed 5 at both slow corners. The 20 runs took 13.3 CPU
minutes in all (796 s, the sign-off tool's own work included), 29.4 to 50.5 CPU seconds of ngspice a run. The
same command with six seeds took 17.2 CPU minutes, more than the trim's share of CI, so CI runs five.

Thirty seeds, ``make -o build trim JOBS=4`` (1486 s of wall time, 93.6 CPU minutes):

.. list-table::
   :header-rows: 1

   * - corner
     - codes
     - worst ``residual_pct`` (seed)
     - worst ``drift_pct`` (seed)
     - seeds over 1.5 % drift
   * - tt
     - 55 to 70
     - 0.327 (10)
     - 1.300 (23)
     - 0
   * - ss_cold
     - 15 to 28
     - 0.281 (12)
     - 2.358 (26)
     - 15
   * - ss_cold_rhigh
     - 82 to 100
     - 0.175 (7)
     - 2.187 (26)
     - 10
   * - ff_hot
     - 24 to 37
     - 0.326 (7)
     - 1.051 (5)
     - 0

The residual is met on every seed, at 0.33 % at most. The drift is missed on 25 of the 120 runs, by up to 2.36 %
at ss_cold seed 26, and always at -40 C. The untrimmed full scale spans 0.874 to 1.244 mA over the 120 runs, so the
codes stay well inside the range. ngspice took 30.7 to 69.4 CPU seconds a run with four runs side by side, the
longest at tt seed 22. A full sign-off run of another checkout shared the machine through this run and the last
three minutes of the five-seed run, so both sets of CPU times lean high.

Codes held on the nominal device, ``STADAC_TRIM_CODE=N taskset -c 2,3 signoff sim signoff/stadac.toml trim
--corner tt,ss_cold,ss_cold_rhigh,ff_hot --samples 0 -j 2 --out /tmp/trim_hold2_N``, each drift against that
code's own full scale at 25 C and 1.8 V:

.. list-table::
   :header-rows: 1

   * - code
     - full scale at tt, mA
     - ``drift_pct`` at tt
     - ss_cold
     - ss_cold_rhigh
     - ff_hot
   * - 0
     - 0.7492
     - 0.786
     - 1.497
     - 1.266
     - 1.098
   * - 64
     - 1.0083
     - 0.791
     - 1.519
     - 1.289
     - 0.612
   * - 127
     - 1.2602
     - 0.880
     - 2.856
     - 1.907
     - 0.571

At tt the drift moves by 0.09 % from one end code to the other, so the trim leaves the temperature behaviour
nearly as it is. Code 127 at the slow corners puts 1.13 to 1.51 mA into the load, far above any trimmed part, and
its drift there is mostly the step from 1.8 to 1.62 V (1.34 % at 25 C at ss_cold).

The drift row
-------------

The trimmed drift at the slow corners is set at -40 C and 1.62 V. On the nominal device the full scale there is
already 1.49 % (ss_cold) and 1.31 % (ss_cold_rhigh) below its trimmed value, of which about 0.3 % is the supply
step and the rest the temperature. Mismatch adds up to 0.9 % more. Over the seeds the fall at -40 C is larger
where the untrimmed full scale is lower (correlation of the signed change with the untrimmed full scale 0.65 at tt
and 0.75 to 0.78 at the slow corners), and it follows ``bgamp_input_mv`` only weakly (0.22 to 0.32). As we see it,
a seed whose bandgap current comes out low carries a larger PTAT share, as from a higher R2 or a lower VBE rather
than from the amplifier's offset, and a trim that scales the current cannot take out its slope. No cell was
changed for this note.
