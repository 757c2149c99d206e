Decoder co-simulation stopped at start
======================================

What we saw
-----------

ngspice aborted at the first time point of every bench with the decoder in d_cosim::

   ERROR: NULL handle passed to vpi_scan.
   ngspice: vpi_iter.cc:71: __vpiHandle* vpi_scan(vpiHandle): Assertion `0' failed.

Cause
-----

The decoder is compiled with the PDK's cell library for its clock gate (sky130_fd_sc_hd__dlclkp). Every cell module
that the decoder does not instantiate became a root of the Icarus design, and d_cosim expects exactly one root with
one input and one output vector.

Fix
---

The Makefile names the root (``iverilog -s stadac_decoder_cosim``). A hand deck of the bridge then released the
register on the second rising clock edge after PD fell and put out code 181 as the thermometer pattern that the
decoder table gives.
