Model bench
===========

The real-number model (``model/stadac_model.sv``) takes every number from a parameter file, and the model bench
writes that file for each seed from three ngspice runs of the macro at the seed's mismatch draw:

- a DC sweep of the 256 codes (``benches/model_static.sp``), which gives the transistors' output levels and, for
  each cell, the sum of its switch pair's drain currents at each code. That sum does not depend on where the cell
  steers, so a cell whose switch gates are crossed keeps its own current in the model while the transistors'
  transfer curve moves (design review R6). A straight line of each cell's current against the output voltage it
  sees gives ``i_cell`` and ``g_cell``.
- a short transient (``benches/model_switching.sp``) in which one cell of each weight turns on and off once. The
  largest cell's 50 % and 10 % points give ``t_switch`` and ``tau_settle``, and the area beyond the model's
  first-order step gives the glitch charge of each weight, less the area of a quiet period that holds the clock's
  feedthrough alone.
- a wake-up from power-down at code 255 (``benches/model_wakeup.sp``), which gives ``t_wake_delay`` and
  ``tau_wake``.

Icarus then plays the decoder's RTL and the model through the 256 codes as a ramp and through a 4096-sample,
2.29 MHz full-scale sine at 20 MS/s. The bench prints ``inl_diff_lsb``, the largest code-by-code difference between
the model's endpoint INL and the transistors' on the same seed, and ``sfdr_dbc`` of the model's sine. It also prints
the transistors' INL and DNL, full scale, the block results and the CPU time of each run.

Figures
-------

Two seeds at ss_cold, 1.62 V and -40 C, ``signoff sim signoff/stadac.toml model --samples 2`` at commit 741c26b on
an 8-core machine, two runs beside each other. The array is its extracted layout, the other blocks are schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - seed 1 and 2
   * - ``inl_diff_lsb``
     - 0.0012 and 0.0011 LSB
   * - ``sfdr_dbc`` (model)
     - 67.22 and 67.28 dBc
   * - transistor INL, DNL
     - 0.097 to 0.126 LSB, 0.086 to 0.095 LSB
   * - ``t_switch``, ``tau_settle``
     - 1.66 to 1.69 ns, 1.27 to 1.28 ns
   * - wake-up to half an LSB
     - 1.08 to 1.12 us

The same run on a copy with the planted crossed-gates fault gave ``inl_diff_lsb`` of 8.15 and 8.18 LSB, so the
model_inl row fails as design review R6 asks. The 30 seeds of the sign-off run were not run by hand.

CPU time
--------

A seed takes 160 to 170 CPU seconds: 47 for the sweep, 79 for the switching run, 35 for the wake-up and 4 for Icarus.
The switching run spends 24 of its seconds on an operating point that needs gmin stepping. Two settings were tried on
seed 1 and kept:

- the switching run takes the static sweep's gmin of 100 pS. It ran in 72 CPU seconds against 96, and the settling
  time constant moved by 0.7 %. The glitch charges moved by up to 0.4 fC, against about 100 fC of a 16-unit step, and
  both printed figures stayed the same to four digits.
- the wake-up run steps at 10 ns in place of 5 ns. It ran in 28 CPU seconds against 48 with ``t_wake_delay``,
  ``tau_wake`` and the wake-up time the same to four digits. The same run with a gmin of 100 pS moved ``tau_wake``
  by 8 %, so the wake-up run keeps the default gmin.

The 30 seeds of the locked rows cost about 83 CPU minutes, the largest share of the sign-off's aim of 150.
