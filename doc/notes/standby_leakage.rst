Power-down current over its limit
=================================

What we saw
-----------

``signoff sim`` of ``standby`` at ff_hot (PD high, clock running, codes toggling) gave 12.3 uA against the
specification's 5 uA, before the decoder's own current is counted (it draws none in d_cosim). Of this, AVDD drew
0.13 uA and DVDD 12.2 uA.

Cause
-----

The parking scheme works: the array, the reference loop and the cascode bias are cut. The DVDD current is
sub-threshold leakage, and we first blamed the drivers' wide hold devices. An ngspice operating point of each DVDD block
alone in its power-down state, with the ff_hot model files that ``signoff sim`` uses (schematic, hand runs not
kept in the project), showed otherwise:

=================================  ======================
block in power-down                DVDD current at ff_hot
=================================  ======================
stadac_retime, one flip-flop       590 nA
stadac_clkgate, CLK high           190 nA
stadac_swdrv, weight 16            2.3 nA
stadac_swdrv, weight 1             0.7 nA
=================================  ======================

So the 20 flip-flops drew 11.8 uA. A pfet_01v8 of L = 0.15 leaks 52 nA per um at ff_hot with its gate at its
source and DVDD across it (5 pA at L = 0.25), and every flip-flop holds about 11 um of such PMOS off with the full
supply across them in power-down (the output buffers' pull-ups of Q, b2 and q1, and the ckb inverter). The NMOS
of the same length leak 47 pA per um. The clock buffer's first PMOS (4.4 um, off while the gated clock idles
high) drew most of the clock gate's share.

Fix
---

Every PMOS of stadac_retime and stadac_clkgate is now pfet_01v8_hvt, the device of the PDK's own logic cells. At
L = 0.15 it leaks 74 pA per um at ff_hot and gives about two thirds of the pfet_01v8 current (0.68 at ff_hot, 0.64
at ss_cold, with 1.98 V and 1.62 V of gate drive), so each width grew by half to keep the edges. The keepers stay at
0.42 um. Both output chains of the flip-flop changed alike, so Q and QB still pass the same mix of devices.

In its power-down state a flip-flop now draws 0.52 nA and the clock gate 0.19 to 0.43 nA (schematic, the same hand
runs at ff_hot). A rework of the driver for its operating point drew 0.24 nA at weight 16, but it was withdrawn
(see "Drivers took most of a static code's iterations"), so the landed drivers' 2.3 nA at weight 16 are in the
figure below.

In the fresh-clone ``.ci/run`` of commit 44df053 (schematic blocks, extracted array), ``standby`` at ff_hot gave
0.39 uA, of which AVDD drew 0.14 uA and DVDD 0.25 uA (averaged from 1 to 2 us). Most of the DVDD figure is the
charge of clkb, the one node that still toggles in power-down. The function bench of the same run gave a settled
error of 0.027 to 0.109 LSB over the four corners.

The transistors are now well inside the 2.5 uA that the budget allows them, but the row stays pending until the
standby bench runs the decoder's gate netlist on the PDK's transistor cells, whose leakage is not in the figure.

With the decoder's routed gate netlist on the PDK's transistor cells in the bench (note "Decoder through the stock
OpenROAD flow"), ``signoff sim`` of ``standby`` at ff_hot on commit 84e3f4f gave 2.21 uA, of which AVDD drew
0.14 uA and DVDD 2.07 uA. The decoder draws 1.83 uA of it, nearly all of it charge from the clock and the toggling
codes, so the row is met.
