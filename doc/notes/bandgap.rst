On-chip bandgap reference
=========================

With REFSEL high the reference amplifier takes its 0.5 V from an on-chip bandgap instead of the VREF pin. The full
scale is (255 / 8) x I x Rout / Rref, where I is the bandgap's output current and Rout two segments of the reference
resistor's own geometry (w = 2, l = 97.06). Rout and Rref cancel, heads included, so what must stay flat over
temperature is I, not VREF. VREF itself moves 3.5 to 3.9 % over -40 to 85 C, the resistor's tc.

Design
------

The core (stadac_bandgap) is a current-mode bandgap on the vertical pnp (sky130_fd_pr__pnp_05v5_W3p40L3p40, one
against eight). Its amplifier (stadac_bgamp) holds VA and VB equal, so each branch carries VBE/R2 + dVBE/R1:

- All mirror devices are one pfet_01v8_lvt unit (W/L 1/8, about 0.58 uA). lvt keeps VG above 0.57 V at ss_cold,
  where the amplifier's output reaches it. Each branch is eight units, cascoded, because the branches sit at VBE
  (0.58 to 0.82 V over temperature) and the output at 0.5 V.
- R1 (w = 0.5, l = 37.9) and R2 (w = 0.5, l = 535) set the PTAT share near 55 %. R1 was tuned so that the full
  scale's change at -40 C and at 85 C are about equal: 0.74 to 0.77 % at tt, the curvature of VBE and of the
  resistor's tc2 left over.
- The amplifier is an lvt NMOS pair (20/4), since its inputs sit at VBE, with an 8 uA tail from its own resistor
  bias.
- The cascode gate VC comes from a small lvt diode drawn by a mirror of the core's current.
- Start-up: while VA is low a weak pull-up holds ``kick`` high, which pulls VG and VC down. Once VA passes the
  sensing nfet's threshold the start-up is off; VA stays 0.58 V or more at every corner.
- The trim (stadac_bgtrim) mirrors (184 + code) / 64 branch currents into Rout, 0.4 % of the middle a step. Legs 3
  to 6 are 1 to 8 units, legs 0 to 2 are 8, 4 and 2 units in series, so every leg keeps the unit's width. A set bit
  passes VG to its leg's gates, a clear bit parks them at AVDD, and one cascode serves all legs.
- The selector (stadac_refsel) passes VREF or the bandgap's output with a pass gate each, and parks the bandgap
  while PD is high or REFSEL low. The pin's pass gate is 8/0.15, about 150 Ohm, so the locked rows on the pin keep
  their figures.

Results
-------

Runs on the working tree of commit 8277bfc, `signoff sim` at the four corners, nominal device, schematic blocks
with the extracted array where the bench has it, trim code 64.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_cold_rhigh
     - ff_hot
   * - VREF (``bandgap``), V
     - 0.504
     - 0.492
     - 0.493
     - 0.509
   * - output current, uA
     - 15.82
     - 18.70
     - 14.04
     - 18.01
   * - current's drift over -40 to 85 C against 25 C, %
     - 0.77
     - 1.21
     - 1.03
     - 0.88
   * - line regulation, change of current over 1.62 to 1.98 V, %
     - 0.39
     - 0.94
     - 0.65
     - 0.41
   * - amplifier loop's phase margin, deg (unity gain, MHz)
     - 81.8 (2.2)
     - 82.5 (2.1)
     - 81.3 (2.3)
     - 82.9 (1.7)
   * - VREF within 0.1 % after a 10 ns and a 1 us supply ramp (``bandgap_start``), us
     - 0.68, 0.54
     - 0.81, 0.60
     - 1.08, 0.78
     - 0.70, 0.56
   * - reference loop's phase margin with the bandgap (``loop`` at refsel = 1, by double injection on the circuit
       of commit f275981), deg
     - 60.4
     - 61.6
     - 66.2
     - 57.3
   * - wake-up to code 255 with the bandgap (``wakeup`` at refsel = 1), us (overshoot, %)
     - 1.08 (10.4)
     - 1.23 (11.3)
     - 1.68 (7.4)
     - 0.76 (7.5)

At ff_hot with REFSEL high, standby draws 2.33 uA (``standby`` at refsel = 1), and power at tt with REFSEL high is
2.59 mW against 2.51 mW on the pin (``power`` at refsel = 1), so the bandgap and its trim draw about 80 uW.

On the pin the reference loop keeps 72.2, 71.9, 76.5 and 69.7 deg by double injection (the note on the loop break).
With the loop bench's earlier inductor break, the selector moved these margins by 0.1 deg at most against commit
8277bfc. The static sweep at ss_cold on seeds 1 and 2 gives DNL and INL equal to commit 8277bfc's within 1e-6 LSB,
because the new blocks are placed after every other block and leave the mismatch draws as they were.

In the fresh-clone CI of commit f275981 every locked row kept its figure but standby, which rose from 2.21 to
2.33 uA at ff_hot with the new blocks parked, and the reference loop's phase margin, 78.0 against 78.1 deg at
ss_cold. Six static seeds at ff_hot (5, 6, 8, 13, 24, 25) now reach an operating point only through ngspice's
transient fallback, where commit 8277bfc needed none on seeds 1 to 6; seed 5's DNL and INL moved by 6e-5 and
9e-4 LSB. Pull-downs on the parked bandgap's VC and the amplifier's tail and mirror were tried and dropped,
because they broke seed 3's sweep at ff_hot.

The line regulation is largest at ss_cold, where the current falls by 0.75 % from 1.8 to 1.62 V at -40 C. There
the branch sources keep 0.44 V of Vsd with about 0.4 V of overdrive, at the edge of saturation.

Design failures
---------------

- A second operating point. The amplifier's tail was first a mirror of the core's current. In the ``bandgap``
  deck's temperature sweep at tt, which solves every point from scratch, ngspice found VG near 0.2 V at -40 and
  -15 C with both pair devices in triode and 52 uA in the output, a state that holds itself because more core
  current gives the tail more. The amplifier now has its own resistor bias, and the sweep holds one state over the
  whole range at every corner.
- A start-up blocked by the cascodes. With VC taken from a resistor, the start-up's pull on VG raised VC past the
  branches, the cascodes cut them off and VA never rose. With VC from a diode and a mirror, a VC that floats high
  with no current let VG fall far before VA rose, and VREF overshot to 1.7 V. The start-up now pulls VC low with
  VG, and a larger amplifier tail (8 uA, from 4 uA) pulls VG back faster: in a 2 pF-loaded test deck the worst
  settling over four corners and two ramps fell from 0.85 to 0.53 us.
- VREF rung by its load. The reference amplifier's input pair (100/3) couples its tail's movement into REFIN,
  and through the bandgap's 32 kOhm output this rings VREF while the reference loop wakes. At ss_cold_rhigh with
  a 10 ns ramp VREF settles in 1.08 us, against 0.42 us in a diagnostic run with the amplifier's input moved to
  the pin. The same coupling lowers the reference loop's phase margin with the bandgap to 57 to 66 deg, against
  70 to 77 deg on the pin, so the project's 60 deg is missed at ff_hot (pending).

Attempts on the start-up row
----------------------------

``bandgap_start`` asks for VREF within 0.1 % 1 us after the supply is up, and misses at ss_cold_rhigh with the
fast ramp (1.08 us). It stays on the pending list.

1. Start-up strength and amplifier tail, in a test deck with 2 pF on VREF: start-up device L of 0.5 to 10 um and
   tails of 4, 8, 12 and 16 uA. The worst settling over the four corners and two ramps was 0.53 to 1.08 us; L = 1 with 8 uA was kept. With the real
   load it gives the figures above.
2. A capacitor on VBG, as a diagnostic on the ss_cold_rhigh 10 ns run (an ideal capacitor, not in the product):
   1 pF gave 0.97 us, 3 pF 1.13 us and 8 pF 1.90 us. The capacitor slows the RC more than it damps the coupling,
   so a kit capacitor of 1 pF would meet the row with no margin and was not taken.

A lower Rout with twice the output current would halve both the RC and the coupled swing, at about 28 uW more and
twice the gate load on VG; that is the next attempt.

The trimmed drift
-----------------

``make trim`` (see the note on the trim search) misses the 1.5 % drift on 25 of 120 runs, always at -40 C and
1.62 V at the slow corners, by up to 2.36 %, and CI's fifth seed misses at both slow corners (1.61 and 1.54 %).
Two causes are visible. The branch sources keep only about 0.04 V over their overdrive there, which costs 0.75 % of
the bandgap's current from 1.8 to 1.62 V on the nominal device, and seeds with a low untrimmed current fall most,
so their PTAT share is larger. Wider units at the same current (lower overdrive, more area for
matching) would address both, at twice the gate load on VG and a slower start-up; that is the first attempt to
make.
