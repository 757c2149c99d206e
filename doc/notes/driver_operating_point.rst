Drivers took most of a static code's iterations
===============================================

The rework that this note describes was withdrawn, and the drivers are the landed ones again (see "Withdrawn" at
the end). The note stays as the record of the attempt.

What we saw
-----------

The static sweep solves every code as a new operating point (see "Static sweep restarts its operating point at
every code"), and with the drivers in place a code took about four times the Newton iterations that it took with
the switch gates tied to the code. To see the drivers' share we solved the 20 drivers and switch pairs alone: the
array on VBP and VCASC held at the core's operating point, 500 Ohm on each output, and every Q and QB set from the
code through 1 kOhm. Each of the 256 codes was an ``op`` from scratch under ``ngbehavior=hsa`` with the
``signoff sim`` model files (schematic, hand runs not kept in the project, iterations from ``rusage``).

======================================  =====================  =====================
switch gates driven by                  ss_cold, iterations    ff_hot, iterations
======================================  =====================  =====================
the inputs through 1 Ohm (no driver)    2048 (8 a code)        1280 (5 a code)
the old driver                          8960 (35 a code)       6656 (26 a code)
the new driver                          4608 (18 a code)       5632 (22 a code)
======================================  =====================  =====================

No code needed gmin stepping in any of these runs. Every code of a run took the same count.

Note that ngspice must be given ``reset`` before each ``op`` of such a run. Without it an ``op`` that follows
``alter`` does not start from scratch, and the counts (and the codes that fall back to gmin stepping) depend on
the codes solved before. Our first runs lacked it and pointed at the wrong cause.

Cause
-----

Each gate was a NOR of its own input and the other gate, with a diode-connected NMOS below the pull-up stack.
We tried the parts one at a time on every third code at ss_cold (86 codes, iterations a code):

- The stack nodes mp, dp, mn and dn floated between two off devices on the side that was low. Tying them alone
  gave 38, against 35.
- The high gate level was set by that diode at leakage current. Cutting the cross-coupling of the holds at DC
  and tying the stack nodes gave 28 to 29, with or without 1 MOhm from each gate to VSS to give the diode a
  defined current.
- A keeper that takes the high gate to DVDD, with the stack nodes tied but the holds still cross-coupled, gave 28.

All three together gave 18.

Rework, since withdrawn
-----------------------

The driver kept its timing scheme (a gate falls on its input edge through the L = 2 NMOS and rises once the
other gate is low, through a diode drop), and every node had a conducting path in both input states:

- The pull-up is fed from an inverter of the other gate, so its top node is always driven, and the node below
  the input PMOS is pulled to VSS while the other gate is high.
- The hold NMOS sits in series with an NMOS on the opposite input, so it holds the gate only through a
  transition and the gates form no latch at DC.
- A weak keeper (0.42 um a unit, L = 1), gated by the cell's own input, takes the high gate to DVDD after the
  fast rise.

In power-down the weight 16 driver drew 0.24 nA at ff_hot (2.3 nA before).

The full-swing gate moves the common node more (the accumulated switch oxide couples into C), and the heavier
gates on Q slowed the MSB cells. The flip-flop's last two output stages doubled in width, and the binary drivers
are sized above their weight (see "Binary cells crossed late at ss_cold"). ``signoff sim signoff/stadac.toml
function`` (schematic, seed 1, 38 CPU minutes for the four corners) gave:

=============  =============  ========  =====================  =====
corner         settled error  crossing  common-node excursion  skew
=============  =============  ========  =====================  =====
tt             0.0024 LSB     0.202 V   0.190 V                31 ps
ss_cold        0.0033 LSB     0.071 V   0.152 V                48 ps
ss_cold_rhigh  0.0013 LSB     0.070 V   0.177 V                48 ps
ff_hot         0.0047 LSB     0.347 V   0.205 V                82 ps
=============  =============  ========  =====================  =====

Against the driver before, the crossing fell (0.130 V to 0.071 V at ss_cold), the settled error fell about
fourfold because the high gate no longer creeps, the skew fell, and the excursion rose (0.163 V to 0.205 V at
ff_hot). The excursion kept 45 mV to its 0.25 V budget at ff_hot.

Withdrawn
---------

With the reworked driver in the whole macro, ``signoff sim signoff/stadac.toml sine --corner tt`` gave 55.57 dBc
on the extracted array, under the specification's 56 dBc, with the largest spur the third harmonic. The same run
with the landed driver gave 56.86 dBc (commit ea1eeee with the driver and its cell weights put back, 1427 CPU
seconds), and with the reworked driver on the schematic array 56.92 dBc. So the rework cost 1.3 dB of SFDR. The
full-swing gate moves the common node more, and that charge reaches the output at every transition.

Two things made the rework worth less than it first seemed. The static sweep no longer solves each code from
scratch (see "Static sweep restarts its operating point at every code"), so the driver's restarts cost far less
than this note's first table shows. And the hvt flip-flops and clock gate alone brought the power-down current
within its budget (see "Power-down current over its limit"). So the driver went back to the landed one, with the
binary cells at weights 2 and 1, and the flip-flop's doubled output stages stayed.
