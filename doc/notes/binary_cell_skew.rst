Binary cells crossed late at ss_cold
====================================

This case arose with a reworked driver that was later withdrawn (see "Drivers took most of a static code's
iterations"). The flip-flop's stronger output stages stay; the binary drivers went back with the landed driver.

What we saw
-----------

With the reworked driver (see "Driver operating point needed gmin stepping") sized to each cell's weight, a
hand-run testbench (the clock gate, the 20 flip-flops, drivers and switch pairs on the array with VBP and VCASC
held, 15 codes, schematic) gave a crossing skew of 122 ps at ss_cold, with the MSB cells last. After the
flip-flop's output was made stronger, ``signoff sim signoff/stadac.toml function`` (schematic, seed 1) gave
111 ps at ss_cold, over the 100 ps budget, with the weight 1 cell last. At ff_hot it gave 66 ps.

Cause
-----

The same testbench timed each stage of the GN rise after one edge at ss_cold. The weight 1 cell lost 10 to 50 ps in
every stage against the weight 4 cell: each device's junction carries a fixed 0.58 um of perimeter beside its
width, and the new driver has more internal nodes, so a small driver is slower than its weight. At ff_hot the
same cell was early. The MSB cells had been late because the series hold NMOS and the keeper add 12.8 um2 of gate on Q
in a weight 16 cell, nearly doubling the flip-flop's load.

Fix
---

- The flip-flop's last two output stages (both Q and QB) doubled in width. This stays.
- The binary drivers took weight 2.3 and 1.7 in place of 2 and 1, with their switches at weights 2 and 1. This
  went with the reworked driver.

The same testbench then gave 46 ps at ss_cold and 73 ps at ff_hot, and the function bench 31 to 82 ps over the
four corners (the table in the note on the driver's operating point).

With the landed driver back at weights 2 and 1 and the doubled flip-flop outputs, the function bench of the
fresh-clone ``.ci/run`` of commit 44df053 (extracted array, nominal device) gave a skew of 32 ps at tt, 54 ps at
ss_cold, 51 ps at ss_cold_rhigh and 59 ps at ff_hot. At the crossings of ss and ff with 1.62 V and 85 C it passes
100 ps, with the weight 1 cell last (see the record of the closing runs).
