String parameter not passed on in Icarus
========================================

What we saw
-----------

Icarus Verilog 13.0 stopped the functional bench at elaboration::

   error: Unable to bind variable `MODEL_FILE' in `stadac_logic_tb'

A three-line test gave the same error for any ``string`` parameter or localparam of a module used as the override
of an instance's ``string`` parameter, while a literal in the same place worked.

Cause
-----

Icarus cannot evaluate a string parameter of the parent as the value of a child's string parameter.

Fix
---

Both benches give the model's file as a literal in the instance (``.PARAMETERS("tests/cases/model_nominal.par")``),
read from the project's root, where the script runs them.
