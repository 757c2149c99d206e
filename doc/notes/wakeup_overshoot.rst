Full scale overshoots at wake-up
================================

What we saw
-----------

At wake-up at ff_hot IOUTP rose to 1.50 mA before it settled at 1.13 mA, 33 % above its final value. A hand deck of
the reference loop with the full array and code 255 held (PD falling at 1 us, no flip-flops or logic) gave the same
33 % at ff_hot and 91 % at ss_cold.

Cause
-----

- VCASC is parked at AVDD in power-down, and the cascode bias draws its diode's current from a replica of one unit
  on VBP. Until VBP reaches the units' threshold the replica carries nothing and VCASC stays at AVDD, so the
  cascodes are shut and FB stays at 0 V. The loop kept pulling VBP down past its level, at ss_cold down to 0.05 V
  against 0.18 V, and the current overshot once VCASC followed.
- At a small replica current the diode also puts VCASC far above its final level. VCASC then falls with a time
  constant of about 100 ns, and the cascodes throttle the array while the loop approaches its level.
- The amplifier leaves its slew with VBP still moving, and the output stage's pole delays the stop by a few tens of
  nanoseconds.

Fix
---

- The cascode bias holds VCASC near VSS after power-down until the replica's current has discharged a 1 pF node,
  about 0.4 us after the array conducts. The hold node is precharged in power-down, where the hold switch is cut by
  an enable on the inverted PD.
- The reference amplifier has a slew boost: a replica of two units on VBP drives a 240 kOhm resistor, and while its
  drain is low (the array still off) a pfet_01v8 switch adds four tail currents from a mirror of the bias into the
  first stage's output. Once the units conduct the switch opens, and the amplifier approaches the final level at
  its own rate.
- A 6.5 kOhm resistor in series with the Miller capacitor adds a zero below the output pole.

A first version of the boost used a long nfet_01v8 with its gate on AVDD as the replica's load. It sank more than a
unit's current, the switch stayed on, and the loop settled with FB at 0.72 V. With the resistor load, a hand DC run of
the amplifier with VBP forced showed the boost (22 to 54 uA over the corners) falling below a tenth once a unit
carried 0.24 (ss_cold, ss_cold_rhigh) to 0.49 (ff_hot) of its final current. In the hand wake-up runs at tt and
ss_cold the replica's drain settled 0.17 and 0.14 V below AVDD.

Results
-------

All figures are from the schematic, ``signoff sim signoff/stadac.toml wakeup --corner CORNER -j 1`` on the circuits
of commit 35792be with the wakeup deck of commit 1c78f3c. The VBP slew is the mean rate from 10 % to 70 % of VBP's
way from AVDD to its final level.

============== ============ ============= ================ ===========
corner         t_wake_us    overshoot_pct vbp_slew_v_us    CPU time
============== ============ ============= ================ ===========
tt             1.19         3.2           3.59             475 s
ss_cold        1.10         6.7           3.22             461 s
ss_cold_rhigh  1.86         3.6           2.04             472 s
ff_hot         0.85         0.0           5.52             478 s
============== ============ ============= ================ ===========

The first landed circuit took 1.08 to 1.50 us. The VBP slew is 3.2 V/us at ss_cold, above the 2.5 V/us that the plan
asks there. It falls to 2.0 V/us at ss_cold_rhigh, where the bias current is lowest and the capacitors highest,
and wake-up still settles within 1.9 us.

The boost also acts when the supplies ramp with PD low. ``signoff sim signoff/stadac.toml startup --corner CORNER
-j 1`` on the same commit gave t_start_us of 0.65 (tt), 0.34 (ss_cold), 0.82 (ss_cold_rhigh) and 0.60 (ff_hot), each
run about 490 to 530 CPU seconds, against 0.23 to 0.35 us for the first circuit and the specification's 3 us. At
ss_cold_rhigh IOUTP peaked 4.7 % above its final value there.

In power-down the boost's mirror is off with the bias, the replica's resistor carries no current, and the hold
switch is cut. A hand operating point of the reference loop and the array with PD high at ff_hot drew 138 nA from
AVDD, against 128 nA for the first circuit. ``signoff sim signoff/stadac.toml standby --corner ff_hot`` gave 12.35 uA
for the whole macro (99 CPU seconds), nearly all of it from DVDD as before.

On the final circuit, in the fresh-clone ``.ci/run`` of commit 44df053 (extracted array, schematic otherwise), the
wakeup bench gave 1.18 us and 3.3 % at tt, 1.10 us and 6.8 % at ss_cold, 1.86 us and 3.6 % at ss_cold_rhigh, and
0.84 us and 0.0 % at ff_hot, with a VBP slew of 2.0 to 5.6 V/us. Startup gave 0.36 to 0.82 us. At the crossings
of the closing runs the overshoot stays at 6.3 % or less and wake-up within 1.71 us.
