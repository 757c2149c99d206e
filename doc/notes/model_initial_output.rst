Model output before the first switching
=======================================

What we saw
-----------

In the decoder's functional bench the model gave IOUTN = 0 A at the first code 0 after wake-up, where 1 mA is due.
IOUTP was right, and every later check of either output agreed within 0.01 LSB.

Cause
-----

The model computes the settled levels of both outputs (target_p, target_n) only in its process on a change of
``steered``. ``steered`` starts at 0 and stays there until some cell first switches, so both targets keep their
initial value of 0 A. At code 0 IOUTP is due 0 A and passes, and IOUTN, which should carry every cell, reads 0 A
until the first code that is not 0. Any run of the model that starts at code 0 sees this, including a static sweep
from code 0.

Fix
---

The model is not changed here. A copy of it in /tmp that sets target_n (and start_n) to the level of all cells
steered to IOUTN once the block results are read gave 0 failures in the same bench. The model should compute both
targets from ``steered`` after it reads its parameters, for example by running the update of its steering process
once at time zero.
