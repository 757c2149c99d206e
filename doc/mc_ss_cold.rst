Mismatch run at ss_cold
=======================

This record is of the first circuit, before the reference amplifier was reworked for its offset and before the
array was drawn. CI's ``signoff run`` now runs the same 30 seeds at every corner on the extracted array, and its
figures are in the README. The record stays because the note on full scale and mismatch starts from it.

``make mc CORNER=ss VDD=1.62 T=-40 SEEDS=30 JOBS=6`` was run once on commit a2be109, on the schematic (no block is
drawn yet), with the PDK's mismatch models and seeds 1 to 30. It took 77 minutes of wall time on six cores
(258 CPU minutes, about 8.6 minutes a seed, see the note on the static sweep's convergence). What it printed:

.. code-block:: text

   static ss_cold dvdd=1.62 temp=-40.0 vdd=1.62 mismatch: dnl_lsb=0.053278..0.17263(sigma 0.0275), inl_lsb=0.071124..0.22179(sigma 0.0334), full_scale_ma=1.0486..1.35(sigma 0.0624)
   row dnl, met on the schematic: 0.172633 LSB (at most 0.5) at ss_cold dvdd=1.62 temp=-40.0 vdd=1.62 sample 21; 30 values from 0.053278 to 0.17263
   row inl, met on the schematic: 0.221794 LSB (at most 1) at ss_cold dvdd=1.62 temp=-40.0 vdd=1.62 sample 25; 30 values from 0.071124 to 0.22179
   row inl_stretch, met on the schematic: 0.221794 LSB (at most 0.5) at ss_cold dvdd=1.62 temp=-40.0 vdd=1.62 sample 25; 30 values from 0.071124 to 0.22179
   Not a sign-off. Schematic of stadac_refamp, stadac_refcell, stadac_casbias, stadac_array, stadac_swdrv and 1 more; runs in build/mc/spec
   python3 -m stadac_measure.worst build/mc 30
   samples = 30
   worst_dnl_lsb = 0.1726 (sample 21)
   worst_inl_lsb = 0.2218 (sample 25)
   full_scale_ma = 1.049 to 1.35

Worst DNL over the 30 seeds is 0.17 LSB and worst endpoint INL 0.22 LSB, so the binding limits (0.5 and 1.0 LSB)
and the stretch INL limit (0.5 LSB) are met on the schematic at ss_cold. The specification judges them on the
extracted array, which is not drawn yet.

The full-scale current spans 1.05 to 1.35 mA. The resistor's low corner alone gives 1.21 mA, and the rest of the
spread is the reference amplifier's offset under mismatch (see the note on full scale and mismatch).
