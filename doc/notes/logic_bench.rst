Decoder benches in Icarus
=========================

The decoder (rtl/stadac_decoder.sv, with the kit's clock gate sky130_fd_sc_hd__dlclkp_1) drives the real-number
model (model/stadac_model.sv) in two self-checking SystemVerilog benches. The model reads the nominal block results
of tests/cases/model_nominal.par, in which every cell gives its weight times 1 mA / 255 with no output conductance
and no glitch charge, so a settled IOUTP is exactly code × 3.9216 uA and IOUTN the rest. The clock runs at 20 MHz,
and the codes change on its falling edge, half a period away from the register's capture.

The benches are compiled with ``iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1`` from the project's own rtl/ and
model/ into the run folder, and run with vvp by benches/logic/run.sh. The script is the command of the ``logic``
bench in signoff/stadac.toml and the first step of ``make logic`` (into build/logic). It exits non-zero when
iverilog or vvp fails or a bench leaves out one of its figures.

Functional bench
----------------

stadac_logic_tb holds PD high for 8 periods and waits 100 periods (5 us) after its release, so that the model's
wake-up has settled. It then plays 5373 codes:

- codes 0 to 255 and back down to 0,
- the triple c, c + 1, c for every c from 0 to 254, so every bit and every thermometer boundary switches both ways,
- 4096 codes from ``$random`` with seed 1.

Each code is checked three times:

.. list-table::
   :header-rows: 1

   * - check
     - when
     - expected
   * - t[19:0]
     - 20 ns after the rising edge that registers the code, 5 ns before the cells capture it
     - a run of ones of length code / 16 in t[14:0], (code mod 16) / 4 in t[17:15], bit 1 of the code on t[18] and bit 0 on t[19]
   * - IOUTP
     - 48 ns after that rising edge, 23 ns after the outputs switched
     - code × 1 mA / 255 within 0.01 LSB
   * - IOUTN
     - with IOUTP
     - (255 − code) × 1 mA / 255 within 0.01 LSB

The expected pattern is built in the bench as ``(1 << n) - 1`` for each field, not by the decoder's comparisons. A
nan or infinite current fails its check. The bench prints ``failures``, ``checks`` and ``codes``, and stops with
``$fatal`` (so vvp exits non-zero and no figure is printed) if it made fewer than three checks a code or did not
finish within its time limit.

Reset test
----------

stadac_reset_tb holds PD high from time zero for 8 periods and releases it 10 ns after a falling edge. A new random
code (seed 7) is applied at every falling edge from time zero, through power-down too. After 40 periods PD is
asserted for 5 periods, and after 40 more a 10 ns pulse of PD falls inside the clock's high phase. At every falling
edge from the first one on the bench counts every unknown (x or z) bit of t and every output that is not finite,
and compares t with the code of its own reference register. That register holds code 0 while PD is high and on the
first two rising edges after PD falls, and takes the code on every later edge. The test prints ``reset_unknowns``
(unknown bits and outputs), ``failures`` (wrong codes) and ``checks``.

Figures
-------

signoff judges both ``failures`` lines under the logic_bench row, so a wrong code around reset fails that row as a
mismatch. Mismatches are reported on lines that begin with "Mismatch" or "Unknown or wrong", because signoff voids
a command's run on any line that begins with "Error:".

The run below was ``signoff sim signoff/stadac.toml logic -j 1`` with the model's code 0 mended (the note "Model
output before the first switching"):

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - value
   * - stadac_logic_tb
     - failures
     - 0 of 16119 checks
   * - stadac_reset_tb
     - reset_unknowns
     - 0
   * - stadac_reset_tb
     - failures
     - 0 of 402 checks

Before that change the functional bench missed one check, IOUTN at the first code 0, where the model gave 0 A.

The same script on a copy of the project with tests/faults/decoder_off_by_one.patch applied gave 15156 failures in
the functional bench and 127 in the reset test, with no unknown.

We also ran the script on copies of the decoder with other slips, none committed: a synchroniser without its
asynchronous reset (3 wrong codes), a synchroniser of one flop (3), a register without its reset (10), the NSB
comparison one off (12018 and 104) and the two binary bits swapped (8344 and 59). None left an unknown on t at a
falling edge, because PD high from time zero resolves every flop before the first check.

CPU time
--------

The functional bench takes 1.06 s of CPU in vvp and the reset test 0.03 s. The whole ``signoff sim`` of the bench
took 1.9 s wall and 2.4 s user at that commit, compilation included.
