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

The model now sets both targets, and their starting levels, from code 0 once it has read its block results: every
cell on IOUTN. With that change ``signoff sim signoff/stadac.toml logic -j 1`` gave 0 failures in 16119 checks and 0
unknown outputs.
