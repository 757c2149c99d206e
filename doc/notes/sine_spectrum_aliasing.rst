SFDR read high from point samples of the output
===============================================

What we saw
-----------

The sine bench computed SFDR from the continuous differential output resampled at 8 points a clock period, so that
the switching glitches would be in the spectrum. Two runs of the same circuit at tt with different solver settings
(`signoff sim sine --corner tt` on commit 0ff9695, schematic, with the settings of the note on transient CPU time)
gave 60.00 and 60.70 dBc, where their settled samples agreed within 0.005 LSB. Resampling the very same waveforms at
other densities gave:

.. list-table::
   :header-rows: 1

   * - points a period
     - 1
     - 4
     - 8
     - 16
     - 64
     - 512
   * - first run, dBc
     - 50.0
     - 58.0
     - 60.0
     - 57.5
     - 58.0
     - 58.2
   * - second run, dBc
     - 50.0
     - 58.0
     - 60.7
     - 57.8
     - 58.2
     - 58.2

Cause
-----

A glitch lasts a few hundred picoseconds, far less than the 6.25 ns between resampled points. Point samples at a
fixed phase catch whatever part of each glitch falls on them and alias the rest into the band, so the figure hung on
the phase of the grid against the edges. At 8 points a period the aliased terms happened to cancel part of the third
harmonic. One sample a period, taken on the edge, reads 50 dBc for the same reason.

Fix
---

The bench now takes the Fourier series of the piecewise-linear waveform that ngspice writes, integrated exactly over
each segment between its time points (``line_power`` in the measurement package). Nothing aliases, and the figure
no longer moves with the start of the record. The two runs above read 58.19 and 58.24 dBc this way, and a third with the default settings, which had printed
60.39 dBc, reads 58.19 dBc. The row's limit
is 56 dBc, so it is still met, but the earlier 60.4 dBc was about 2 dB optimistic.
