Power-down current over its limit
=================================

What we saw
-----------

``signoff sim`` of ``standby`` at ff_hot (PD high, clock running, codes toggling) gave 12.3 uA against the
specification's 5 uA, before the decoder's own current is counted (it draws none in d_cosim). Of this, AVDD drew
0.13 uA and DVDD 12.2 uA at the end of the run (16 uA averaged from 1 to 2 us).

Cause
-----

The parking scheme works: the array, the reference loop and the cascode bias are cut. The current is sub-threshold
leakage of the DVDD blocks, which hold several millimetres of minimum-length gate between them at 1.98 V and 85 C:
the drivers' hold devices (1.26 um a unit, so 20 um in an MSB cell), the flip-flops' output stages and the clock
buffer. The plan budgets 2.5 uA for all transistors.

Fix
---

Open. The candidates are longer channels on the wide devices that hold static levels in power-down (the drivers'
hold devices, the flip-flops' last stages), and cutting DVDD to the drivers in power-down once the switches are
parked. The row stays in the pending list with its figure.
