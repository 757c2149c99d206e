Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below
was worked as a concrete failing case, checked against the PDK's device models, and its fix folded into the plan. The last
column names the bench or run that covers the finding now, or the later work that will.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - pfet_01v8 has \|Vt\| of 0.99 V at tt and 1.12 V at ss, -40 C. With pfet_01v8 cascodes and switches the cascode
       gate would sit below VSS at ss_cold, the switch would pass nothing until its common node reached about 1.1 V, and
       the source would fall into triode (output resistance near 5 MOhm, INL about 1.6 LSB).
     - serious
     - The matched source stays pfet_01v8 (W/L 5/4, W L of 20 um2). Cascode and switches are pfet_01v8_lvt, the switch
       pair sits in its own n-well on its common node, and the driver crosses its gates low.
     - ``function`` at every corner prints the crossing voltage, the common-node excursion and the source's Vsd less
       Vdsat. ``static`` at every corner with 30 seeds.
   * - R2
     - A cascode bias made of a unit into a diode stack sits one nfet Vgs above VSS (0.63 V at ss_cold) and moves
       opposite to what the array needs, so the cascode is below threshold at ss_cold.
     - serious
     - VCASC comes from a diode-connected pfet_01v8_lvt referenced to AVDD and drawn by an NMOS mirror of an
       uncascoded unit on VBP (stadac_casbias).
     - ``static``, ``function`` and ``startup`` at every corner.
   * - R3
     - A pfet_01v8 input pair at 0.5 V common mode needs its tail near 1.75 V, above AVDD at ss_cold, so the tail
       current and the loop collapse. VBP must also reach 0.15 to 0.3 V.
     - serious
     - pfet_01v8_lvt input pair in its own n-well tied to the tail, and an output stage that reaches 0.1 V
       (stadac_refamp).
     - ``loop`` (prints the tail's Vsd margin) and ``wakeup`` at every corner.
   * - R4
     - VBP parked at AVDD must fall about 1.45 V at ss_cold. At a 1 MHz loop the amplifier slews 0.3 to 0.4 V/us, so
       wake-up takes 5 to 6 us against the 3 us limit.
     - serious
     - The amplifier's output stage is sized to slew 2.5 V/us or more at ss_cold. VBP is parked at AVDD in power-down,
       so the pfet_01v8 sources cut the array where leakage is lowest.
     - ``wakeup`` at every corner, ss_cold_rhigh included. ``standby`` at ff_hot.
   * - R5
     - The decoder's register and synchroniser flip-flops clock through power-down, about 4.9 uA at 1.98 V against
       the 5 uA limit. The d_cosim logic draws no current, so a bench would pass while the macro fails.
     - serious
     - The register clock passes sky130_fd_sc_hd__dlclkp, enabled by the synchronised release. ``standby`` and
       ``power`` run the decoder's routed gate netlist from the stock OpenROAD flow on the PDK's transistor cells.
     - ``standby`` at ff_hot and ``power`` at tt, with the gate netlist. By hand the decoder drew 1.83 uA of a
       2.21 uA standby figure (design note "Decoder through the stock OpenROAD flow").
   * - R6
     - The fault meant to move a model figure (crossed switch gates of one NSB cell) leaves model_inl passing when the
       model's cell currents come from the same faulty netlist.
     - serious
     - The model reads each cell's current independent of its steering (the sum of its switch pair's currents) from
       the same run and seed as the transistor sweep it is judged against.
     - The ``model`` bench at ss_cold, 30 seeds, and the ``crossed_gates`` fault entry, which must fail model_inl. On
       two seeds by hand the fault gave 8.15 and 8.18 LSB against 0.0012 LSB without it.
   * - R7
     - res_high_po spans 277 to 370 Ohm/sq with tc1 of +0.51e-3/K, so full scale reaches 1.21 mA at ss, -40 C with the
       resistor low, and the output reaches 0.6 V where 0.5 V was assumed.
     - minor
     - ss_cold takes resistors and capacitors low, a fourth corner ss_cold_rhigh takes them high, ff_hot takes them
       low. Headroom is budgeted at 0.6 V.
     - Every row at every corner. ``static`` prints the full-scale current.
   * - R8
     - The 512-sample whole-macro sine is estimated at 9 to 38 CPU minutes, and the whole CI at 16 to 40 minutes.
     - minor
     - The sine run starts from the DC operating point, saves only the outputs, and its measured CPU time sets its
       ``minutes``. The static sweep stays a DC sweep.
     - CI time printed by ``.ci/run``.
   * - R9
     - The static bench sets the driver inputs from the bench, not through the flip-flops.
     - minor
     - No change. A clocked flip-flop has no DC state, and a transient staircase of 256 codes over 120 seeded runs
       would take hours. The flip-flops run in every transient bench.
     - ``function`` at every corner bounds the settled-sample error.
   * - R10
     - The ideal 8-bit SFDR of the 512-sample, 59-cycle record is 62.6 dBc, so quantization alone leaves 6.6 dB over
       the 56 dBc limit.
     - minor
     - Kept. The record is not shortened.
     - ``sine`` at tt (sine_typ).
   * - R11
     - The full-scale current spanned 1.05 to 1.35 mA over 30 seeds at ss_cold, and the closed loop settled FB at
       0.461 V for seed 1 at tt against VREF of 0.5 V. The amplifier's two tail sources with a resistor between them
       turned tail and mirror mismatch into input offset.
     - serious
     - One tail and an undegenerated pfet_01v8_lvt pair of 100/3 in weak inversion, with an nfet_01v8_lvt mirror of
       12/12 (stadac_refamp). The slew that the pair no longer gives comes from a slew boost at wake-up (R12).
     - ``static`` prints ``fb_offset_mv`` for each of the 30 seeds at every corner; ``loop`` at every corner.
   * - R12
     - At wake-up at ff_hot IOUTP overshot to 1.5 mA before settling at 1.13 mA (33 %). VCASC stayed parked at
       AVDD until the cascode bias's replica conducted, so FB read nothing and the loop drove VBP past its level.
     - serious
     - The cascode bias holds VCASC near VSS for about 0.4 us after release, the amplifier adds four tail currents
       to its first stage while a two-unit replica on VBP is still off, and a zero resistor in series with the
       Miller capacitor stops VBP without overshoot.
     - ``wakeup`` prints ``overshoot_pct`` and ``vbp_slew_v_us`` at every corner.
   * - R13
     - Standby drew 12.3 uA at ff_hot, DVDD leakage of the flip-flops' output stages, the drivers and the clock
       buffer, before the decoder's current is counted.
     - serious
     - Every PMOS of the flip-flops and the clock gate is pfet_01v8_hvt at one and a half times the width. The
       drivers are the landed ones, which draw 2.3 nA at weight 16 in power-down; a rework that leaked a tenth of
       that cost 1.3 dB of SFDR and was withdrawn (see the note on the driver's operating point). The decoder's gate
       netlist is not yet in the bench.
     - ``standby`` at ff_hot prints AVDD and DVDD apart. The decoder's share waits for its routed netlist
       (``standby_logic`` in signoff/pending).
   * - R14
     - Under ngbehavior=hsa each code of the static DC sweep was a new operating point from scratch, and the closed
       reference loop and the drivers needed gmin stepping there: about 430 Newton iterations and 6 to 9 CPU
       minutes a seed, past CI's limit once the seeds run at four corners.
     - serious
     - The static deck holds one event-driven instance that never switches, so ngspice's DC sweep continues each
       code from the last solution and restarts only where that fails, and with the continuation the deck solves
       with KLU. The reference loop itself still needs gmin stepping from scratch, and so do the codes whose
       continuation fails (see the note on the static sweep's convergence). A driver with a conducting path on
       every node cut those restarts but cost 1.3 dB of SFDR, and was withdrawn. A gmin of 100 pS in the static deck
       gives the leakage-held driver nodes a DC level, so the continuation no longer restarts at the cold corners:
       the hardest seed fell from 109 to 13 CPU seconds with INL and DNL within 1.1e-4 LSB.
     - ``static`` at every corner, with its CPU time printed by ``.ci/run``; the exact per-code sweep gave the same
       DNL and INL on one seed at tt and one at ss_cold, and the default gmin the same within 1.1e-4 LSB on the
       hardest seed of each corner but one code at ff_hot.
   * - R15
     - The locked DNL and INL rows ran their seeds at tt only, where the specification binds them at every corner.
     - serious
     - The locked rows list the four corners, so 30 seeds run at each.
     - ``signoff run`` in CI: dnl, inl and inl_stretch at every corner.
   * - R16
     - The note on the static sweep's convergence placed its runs in a scratch folder outside the project and named
       who owned it.
     - minor
     - The note now says what was run and where its figures are recorded, in the project's own terms.
     - Reading the note.

The landed macro was reviewed in the same way, and so was the plan for the specification's later work. Their
findings follow, with the plan's under P.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R17
     - Each transition kicks VBP and VCASC by an amount that scales with level times step: VCASC is one lvt diode
       at about 20 uA on 4 pF, and above the loop's bandwidth only the amplifier's output stage holds VBP.
     - serious
     - 30 pF on VBP and 7.5 pF on VCASC of MOS capacitor to AVDD, switched off the line in power-down (P4), and a
       sixth more current in the cascode diode. Most of the slow kick came from the on cells' common nodes
       following the output (R19), and with R19 fixed the lines no longer set SFDR (see the note on dynamic
       linearity).
     - ``loop_pm_target``, ``wakeup_target`` and ``wakeup_overshoot`` at every corner; the short sine of the note.
   * - R18
     - The gates cross at the driver's NMOS threshold, not at the switch's, so both switches are near off at the
       crossing and C moves 0.12 to 0.18 V.
     - serious
     - Open after three recorded attempts. The whole gate oxide couples the falling gate into C, so a sum of 0.9
       needs edges slower than about 0.1 V/ns (see the note on dynamic linearity). The driver is the landed one
       on VL, and the dip no longer limits SFDR.
     - ``switch_sum`` and ``cnode_excursion`` at every corner, pending with their best figures.
   * - R19
     - With its gate at 0 V the on switch is in triode near the top of the swing at tt, ss hot and ff_hot, so C
       follows the output and its capacitance loads it.
     - serious
     - The on gate sits at VL from a replica loop (stadac_swbias) that holds an on cell's common node at
       1.875 x VREF at every corner. The sine at ff_hot rose from 51.7 to 62.6 dBc.
     - ``switch_margin`` at every corner; ``sine_target`` at tt; ``make sines``.
   * - R20
     - The model has one switching delay, one settling time, glitch charge by weight and no bias-line state, so its
       stretch SFDR cannot see what limits the transistors.
     - serious
     - The model holds VBP and VCASC as first-order states kicked at each switching (by the change of level, its
       square and the units switched), and switching delay and glitch charge at three output levels, all read from
       the model bench's own transient. Its 512-sample sine is within 1 dB of the transistors' at ss_cold
       (-0.69 dB) but 3.06 dB under at tt and 4.51 dB under at ff_hot, because the single-cell steps carry more
       level dependence of the glitch charge than the sine's steps (see the note on the model bench). Open.
     - ``make model-check`` at tt, ss_cold and ff_hot, in the note on the model bench; ``model_transitions`` in
       signoff/pending.
   * - R21
     - The transistor sine ran at tt on the nominal device only.
     - serious
     - ``make sines`` runs the sine at the other corners, at the crossings and on seeds 1 to 3 at tt, against a
       58 dBc target of the project's. On commit 8820582 it gave 59.95 dBc at worst (ff, 1.62 V, 85 C, resistors
       low) and 62.43 to 62.80 dBc on the tt seeds.
     - ``sine_corners`` and ``sine_seeds`` of signoff/extra/closing.toml, in the record of the closing runs.
   * - R22
     - The function bench read the source margin on the reference cell's first unit, whose drain sits at FB.
     - minor
     - The bench prints ``array_margin_v`` from the array's own cell lines at the full-scale code.
     - ``function`` at every corner.
   * - R23
     - The crossed-gates fault reran the model row's 30 seeds, 12.7 of CI's 49.9 minutes.
     - serious
     - The fault aims at ``model_inl_nominal``, one run at ss_cold: 1.2 minutes in the two-core CI run of commit
       edd2fa7, with 2.0 minutes for all four planted faults.
     - ``crossed_gates`` in CI; the run time of each item, which ``.ci/run`` prints (doc/ci_time.rst).
   * - R24
     - The ci_time row gave an earlier run's figures.
     - minor
     - The row holds the last fresh-clone run's figures.
     - signoff/pending, printed by CI.
   * - P4
     - A capacitor on a line parked at AVDD in power-down would be empty at every release and bring back the
       wake-up overshoot, and a 0.1 mV budget is far too tight for VCASC.
     - serious
     - Each capacitor sits behind a switch that opens in power-down, and each line has a budget of its own. The
       output stage was not scaled: with the capacitor the loop keeps 76 deg or more.
     - ``wakeup_overshoot`` and ``wakeup_target`` at every corner.
   * - P7
     - A fixed on-gate level that saturates the switch at ff_hot leaves the cascode about 0.1 V at ss_cold.
     - minor
     - The level follows the switch's threshold through the replica, and the cascode keeps about 0.2 V at
       ss_cold.
     - ``switch_margin`` and ``array_margin_v`` of ``function`` at every corner.
   * - P1
     - CI's CPU time is over its budget before any new block.
     - serious
     - Where each transient's time goes was profiled. The decoder's XSPICE bridges cut ngspice's truncation
       tolerance to 1 for the whole circuit, and the decks set it back (``xtrtol`` 3 or 7, each shown to keep the
       figures); wakeup parks for less time; the static sweep skips the direct Newton attempt that never converges
       from scratch. The fresh-clone CI run of commit edd2fa7 on 2 cores took 56 min 18 s and 108.9 CPU minutes,
       inside 150, with the sine (18.8 against 12) and function, wakeup and startup (30.2 against 30) over their
       shares.
     - ``.ci/run`` prints each item's run time; doc/ci_time.rst; ``ci_time`` in signoff/pending for the two shares.
   * - P2
     - A trim of TRIM[5:0] at 0.5 % a step spans 31.4 %, less than the untrimmed spread (29 % of sheet resistance,
       about 1 % a mV of the bandgap amplifier's offset, 0.4 % of the reference amplifier's offset, 0.6 % of the
       reference cell against the array, the pnp's process shift).
     - serious
     - TRIM[6:0] at 0.4 % a step of the middle code, (184 + code) / 64 branch currents, so codes 0 to 127 cover
       0.74 to 1.25 of the middle. The untrimmed full scale at code 64 spans 0.90 to 1.20 mA over the four corners
       on the nominal device, which needs codes near 92 and 23. The amplifier's pair is 20/4 nfet_01v8_lvt.
     - ``trim_residual`` and ``trim_drift`` (the trim bench); ``make trim`` with 30 seeds at every corner, in the
       note on the trim search.
   * - P3
     - Trim by taps of Rref: a short res_high_po segment is mostly head resistance with another tc, so the drift
       would follow the code and reach about -1.7 % at -40 C.
     - serious
     - The trim is in the current domain. Binary legs of the bandgap's output mirror, every one made of the same
       lvt unit, are switched at their gates; Rout is two segments of Rref's own geometry and carries no switch.
     - ``trim_drift`` at every corner; the end codes and the middle code, in the note on the trim search.
   * - P5
     - A flat VREF leaves 6.4 % of full-scale drift over -40 to 85 C, not 3.3 %.
     - minor
     - A correction of the plan's arithmetic. The bandgap's output current, not VREF, is set flat: VREF itself
       moves 3.5 to 3.9 % over temperature (``bandgap`` deck, ``vref_drift_pct``).
     - ``bandgap_drift`` at every corner.
   * - P6
     - The routed decoder leaves 2.79 uA of standby for the bandgap and the trim path at ff_hot.
     - minor
     - The bandgap is parked while PD is high or REFSEL low, every mirror gate at AVDD. The trim switches are
       seven minimum inverters and pass gates on static inputs.
     - ``standby_internal`` at ff_hot (standby with REFSEL high).
   * - R25
     - At ff_hot a weight 16 cell's gates swing from VL (0.52 V) to 2.03 V and cross at 0.72 to 0.80 V, above the
       on switch's turn-off, so both switches carry 13 to 35 % of the cell's current at the least instant.
     - serious
     - Open, for the crossing work: a swing that stops at a replica off level and a crossing tied to the switch.
     - ``switch_sum`` and ``cnode_excursion`` in signoff/pending.
   * - R26
     - The on-level loop (stadac_swbias) has no bench of its stability; a hand loop-gain run gave 89.6 to 91.6 deg
       and 0.58 to 2.28 MHz of unity gain, slower than the clock.
     - serious
     - Open, for the crossing work: a loop-gain bench of the on-level loop at every corner.
     - ``onlevel_pm`` in signoff/pending.
   * - R27
     - ``make corners CORNER=ss VDD=1.62 T=-40`` was last recorded before the switch on-level, and the records
       disagree by 0.6 dB without saying why.
     - minor
     - Open, for the crossing work, which reruns it with each change of the switching path.
     - ``crossing_margins`` in signoff/pending.
   * - R28
     - CPU minutes from runs under different loads and on different machines do not compare; a slow 2-core machine
       took 107 min 36 s of CI's 120.
     - serious
     - Open: CPU figures as ratios of two runs side by side on one machine, and the static and model benches cut.
     - ``ci_time`` in signoff/pending.
   * - R29
     - stadac_switch.sp still describes the off gate at DVDD and C near 0.78 V at ss_cold, from before VL.
     - minor
     - Open, for the crossing work, which rewrites the driver and its comments.
     - ``crossing_margins`` in signoff/pending.
   * - Q1 to Q3
     - An off level VH fed through pfet pull-ups has no drive at ss_cold; a crossing 0.1 V under the turn-off at
       ss_cold would need the gate at VL; the L=0.35 switch leaks 1.8 % of a weight 16 cell at ff_hot with its gate
       at C.
     - serious
     - Open, for the crossing work: the off level from DVDD clamped at VH, a release margin with a timed fallback,
       per-weight charge and edge budgets, VH from a replica at 0.1 % leakage.
     - ``switch_sum`` and ``crossing_margins`` in signoff/pending.
   * - Q4, Q5
     - The 10-bit's function, wake-up and start-up would cost about 75 CPU minutes; its binary 2 and 1 cells need
       switches under the PDK's minimum width.
     - serious (Q4), minor (Q5)
     - Open, for the 10-bit array: one transient deck a corner first, minimum width with a longer L.
     - ``array_10bit`` in signoff/pending.

We found more while this work was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The sine bench took SFDR from the output resampled at 8 points a clock period. The switching glitches
       aliased into the band, so the figure hung on the phase of the grid: 60.39 dBc at tt, where the continuous
       output gives 58.19 dBc.
     - serious
     - SFDR from the exact Fourier series of the piecewise-linear output (see the note on the sine spectrum).
     - ``sine`` at tt; tests of the spectrum with a glitch that point samples miss.
   * - S2
     - With the reworked driver (since withdrawn) sized to its weight, the binary cells crossed 111 ps after the
       first cell at ss_cold, over the 100 ps budget, because a small device's fixed junction perimeter slows it.
     - minor
     - The flip-flop's last output stages doubled, which stays. The driver went back to the landed one, whose
       binary cells take weights 2 and 1 (see the note on the binary cells' skew).
     - ``function`` prints ``skew_ps`` at every corner.
   * - S3
     - The driver reworked for R14 lowered SFDR at tt from 56.86 to 55.57 dBc on the extracted array, under the
       specification's 56 dBc, with the third harmonic largest.
     - serious
     - The rework was withdrawn and the landed driver kept (see the note on the driver's operating point).
     - ``sine`` at tt in CI.
   * - S4
     - At the crossing of ss with 1.62 V and 85 C the crossing skew passed the plan's 100 ps: 94 ps on the nominal
       device, up to 131 ps with mismatch. The weight 1 cell crosses last; the MSB and NSB cells lie within 25 ps.
     - minor
     - None. A cell's timing error weighs by its share of the full scale, so 131 ps on the weight 1 cell gives a spur
       near -103 dBc, far below the budget's -75 dBc. SFDR at that crossing is recorded.
     - ``make crossings`` and the sine at ss_hot_rlow, in the record of the closing runs.
   * - S5
     - The sine at ss with 1.62 V and 85 C gave 54.1 to 54.6 dBc, and at tt the sine row holds 56.9 dBc against its
       56 dBc. The third harmonic is the largest spur, and the settled samples alone give 64.6 dBc at tt and 64.9 dBc
       at ss_hot, so it comes from the transitions.
     - serious
     - The on switch was in triode near the top of the swing (R19). With the switch on-level the sine at tt and
       ff_hot gave 62.7 and 62.6 dBc, at the record's ideal figure (see the note on dynamic linearity), and
       ``make sines`` on commit 8820582 gave 60.74 and 61.33 dBc at the ss crossings and 59.95 dBc at worst.
     - ``sine`` and ``sine_target`` at tt in CI; ``make sines``, in the record of the closing runs.
   * - S6
     - The plan budgets VBP at about 0.1 mV for 0.02 LSB, but at 0.8 % of the current a mV 0.02 LSB is 0.01 mV, so
       0.1 mV is about 0.2 LSB.
     - minor
     - Corrected in the note on dynamic linearity. The decoupled VBP spreads 0.022 mV at the edges of the short
       sine at tt, about 0.04 LSB, and with the switch saturated it no longer sets SFDR.
     - The short sine of the note.
   * - S7
     - A driver with a faster fall and lvt holds raised the switch-current sum but leaked 0.53 uA more in standby
       at ff_hot and grew the common-node excursion.
     - minor
     - Not taken. The driver is the landed one on VL (see R18).
     - ``standby`` at ff_hot; the attempts of the note on dynamic linearity.
   * - S8
     - With the on-level loop's error pair wide and in weak inversion, the static sweep's continuation failed at
       nearly every MSB code at ff_hot and restarted from gmin stepping: 57698 Newton iterations a seed, and the
       static bench took 228 CPU minutes of a 449.6-minute CI run (commit 64abec1).
     - serious
     - The pair is narrow (W/L 2/1), so it stays linear over a wider input: 6841 iterations on the same seed. With
       VL held by a source the same seed took 7558, so the loop alone had caused the restarts (see the note on
       dynamic linearity).
     - ``static`` at every corner, with its CPU time printed by ``.ci/run``.
   * - S9
     - At ff and ss with 1.62 V and 85 C and the resistors low, the on switch is at the edge of saturation at full
       scale: 0.015 V of Vsd over Vdsat at ff on the nominal device, -0.014 V on seed 2, and 0.006 V on seed 2 at
       ss. The full scale is largest there at the lowest supply, and the replica holds the common node at
       1.875 x VREF whatever the full scale.
     - minor
     - Open. The sines at those crossings gave 59.95 and 60.74 dBc, over the project's 58 dBc, and the static rows
       hold there. A level that follows the output's top would need the cascode's margin at ss_cold kept (P7).
     - ``make crossings`` and ``make sines``, in the record of the closing runs; ``crossing_margins`` in
       signoff/pending.
   * - S10
     - At ff with 1.62 V and 85 C the crossing skew is 170 to 365 ps, against the plan's 100 ps and 79 to 105 ps
       on commit 44df053.
     - minor
     - Open; the cause has not been looked for. The sines there gave 59.95 and 60.47 dBc, over 58 dBc.
     - ``make crossings`` and ``make sines``, in the record of the closing runs; ``crossing_margins`` in
       signoff/pending.
   * - S11
     - The bandgap amplifier's tail, first mirrored from the core's own current, gave the core a second operating
       point: in the ``bandgap`` deck's temperature sweep at tt the solver found VG near 0.2 V at -40 and -15 C, the
       pair in triode and 52 uA in the output, because more core current gave the tail more.
     - serious
     - The amplifier has its own resistor bias (about 2 uA into a diode, 8 uA in the tail). The sweep then holds
       one state from -40 to 85 C (see the note on the bandgap).
     - ``bandgap`` at every corner, whose sweeps solve each point from scratch.
   * - S12
     - The reference amplifier's 100/3 input pair couples its tail's movement into REFIN. Through the bandgap's
       32 kOhm output this rings VREF at start-up and costs phase margin: VREF settles within 0.1 % 1.08 us after a
       10 ns supply ramp at ss_cold_rhigh (0.42 us with the amplifier on the pin instead), and the reference loop
       keeps 57.3 to 66.2 deg with the bandgap, against 69.7 to 76.5 deg on the pin.
     - minor
     - Open (two attempts on start-up in the note on the bandgap). The loop misses the project's 60 deg at ff_hot.
     - ``bandgap_start`` and ``loop_pm_internal`` at every corner, both pending.
   * - S13
     - The loop bench's inductor break left the amplifier's input off FB (16 kOhm), so phase margin read 5 to 16 deg
       high.
     - serious
     - Double injection at FB (the note on the loop break).
     - ``loop``; tests/test_measure.py.

The review also named the plan's four planted faults. The Miller capacitor a factor of ten too small is a
``[[fault]]`` entry of signoff/stadac.toml (tests/faults/miller_small.patch, caught by ``loop_pm``), and one unit's
drain strapped to the neighbouring cell's line is one of signoff/array.toml (tests/faults/strapped_drain.patch,
caught by the array's LVS). The other two wait for the parts they test (the model and the logic bench) and stand in
signoff/pending.

The bandgap came with its own planted fault: tests/faults/no_startup.patch leaves out the start-up device that pulls
the mirror gate down. The bandgap then stays at zero current at every corner and ramp, and ``bandgap_up`` fails.
