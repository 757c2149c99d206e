Unit array layout
=================

The unit array, stadac_array, is drawn by ``layout/stadac_array.py`` with klayout.db shapes alone, and the GDS is
built by ``make build/array/stadac_array.gds``. It holds the 255 units of cells/stadac_array.sp and 69 dummies on a
single tile, repeated 18 by 18 without mirroring. The 16 by 16 core holds the units and one spare dummy, and a ring
of dummy tiles surrounds it, so every unit has the same neighbours on all four sides.

.. image:: array_layout.png

.. image:: array_tiles.png

Both pictures are written by ``doc/array_png.py`` from the built GDS (KLayout's LayoutView with the PDK's layer
colours). The second shows the lower left corner: the left-edge buses, the ring dummies and four units.

Tile
----

The tile is 6.0 um wide and 7.1 um tall. The source (pfet_01v8, W/L 5/4) and the cascode (pfet_01v8_lvt, W/L 2/1)
share one diffusion, so the inner node has no contact. From the bottom up the tile holds:

- an n-tap strip, contacted to the AVDD rail, so every tile ties the n-well within 1 um of its own source
- the source contacts, joined to the tap in local interconnect and to the AVDD rail in metal 1
- the source gate, contacted at its left end to the VBP rail (metal 1)
- the inner node, where the diffusion narrows from 5 to 2 um
- the cascode gate under an LVTN strip that runs along the row, contacted at its left end to the VCASC rail
- the drain contacts, taken up in metal 2 to six metal 3 tracks that cross the tile

A dummy tile is the same drawing with its gates, inner node and drain tied to AVDD in local interconnect, and with
no gate contact to the rails and no via to a track. LVS drops the dummies as shorted devices.

Floorplan
---------

The core is divided into four quadrants that are mirror images of each other about both centre lines, so each of
the 15 MSB cells (C0 to C14) has its centroid exactly at the array centre. Each MSB cell holds two units in each of
two rows of a quadrant. The rows and columns were chosen so that the sum of squared distances from the centre lies
within 2 % of its mean in every MSB cell (178 to 184 pitch squared over a quadrant), which evens out the quadratic
part of a gradient as well.

The central 4 by 4 tiles hold the smaller cells. Each NSB cell (C15 to C17) takes one of the three groups of four
positions that are symmetric about both centre lines. C18 takes two diagonally opposite inner positions, and C19
and the spare dummy take the other two, so C19 sits half a pitch from the centre in each direction.

The quadrant map and the centre map are written out in the script, which checks the unit count of every cell and
the centroid of every cell of four units or more before it draws anything.

Wiring
------

Every row carries three metal 1 rails (AVDD, VBP, VCASC) and six metal 3 tracks. Each track of a row belongs to one
cell that has units in that row, and tracks that no cell needs are tied to AVDD, so every unit sees the same metal
above it. A unit's drain reaches its track through the same metal 2 stub in every tile; only the via to the track
moves. A row holds at most six cells (four MSB cells in the outer rows, up to three MSB cells and three central
cells in the middle rows).

- AVDD: the row rails meet a metal 2 strap in every column, and the straps meet metal 1 bars above and below the
  array and metal 2 buses at both sides.
- VBP and VCASC: the row rails meet one metal 2 bus each at the left side.
- C0 to C19: the tracks of each cell run to the left side, where each cell has a metal 4 bus.

Every port is labelled at the top end of its bus, at the left of the top edge.

Results
-------

The figures below come from the extracted layout of commit a8c48c7, from ``signoff run signoff/array.toml -j 2``
(capacitance only, Magic's extraction), which ended in SIGNOFF PASS. The capacitance of a net is the sum of every extracted wiring capacitor
on it, coupling to the other nets included.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - Size
     - 129.1 x 131.6 um, 16990 um2
   * - DRC, KLayout deck and Magic's full rules
     - no violation
   * - LVS, netgen
     - 648 devices and 23 ports match
   * - Wiring capacitance, whole cell
     - 4088 fF
   * - VBP
     - 761 fF (456 fF of it to AVDD)
   * - VCASC
     - 634 fF
   * - MSB lines C0 to C14
     - 117 to 147 fF
   * - NSB lines C15 to C17
     - 69 to 70 fF
   * - C18, C19
     - 65 fF, 31 fF
   * - weight_error, worst of seeds 1 to 30, tt
     - 0.104 LSB (limit 0.25 LSB)
   * - weight_error, worst of seeds 1 to 30, ss_cold and ss_cold_rhigh
     - 0.117 LSB (sample 20)
   * - weight_error, worst of seeds 1 to 30, ff_hot
     - 0.096 LSB
   * - strapped_drain fault
     - caught by LVS (C1 lacks one device, C4 has one more)

The two slow corners give the same weight error, because the bench sets its bias from ideal bench currents and the
resistor and capacitor corners change nothing else at DC.

The cell lines carry more wiring than the estimate that the schematic benches use (80 fF for an MSB line, 25 fF for
an NSB line, 12 fF for a binary line). Every track spans its whole row, so a central cell's line crosses the array
although its units sit in the middle. The MSB lines also couple to each other by 10 to 30 fF a pair.

Each cell's current against its weight
--------------------------------------

The ``array`` bench (benches/array.sp) runs the extracted array alone. VBP comes from a bench current of eight
unit currents through eight units of the array's geometry whose source gates sit on their cascode drain, and VCASC
from five unit currents through the cascode bias generator's diode. Every cell line is held at 0.8 V. The bench
prints the largest difference between a cell's current and its weight times the mean unit current (the total over
255) as ``array.weight_error_lsb``.

The limit of 0.25 LSB is four sigma of a 16-unit cell at the architecture's unit mismatch budget of 1.5 %. A larger
figure means that a unit is missing, shorted or misbiased, or that the units match worse than the plan assumes.

With VCASC from one unit current the sources sat close to triode, and the same bench gave a unit sigma of 2.2 %
where the correct bias gives 0.8 %. The cascode bias must keep the source's drain voltage, as the function bench
prints at each corner, well clear of Vdsat.

Static sweep on the extracted array
-----------------------------------

``make array`` ends with the static bench of signoff/stadac.toml, run through a copy of that configuration which
gives stadac_array its layout, so the array is the extracted netlist and every other block stays schematic.
``make array JOBS=2`` on the drawing of commit a8c48c7 (tt, seeds 1 and 2) printed:

.. list-table::
   :header-rows: 1

   * - Seed
     - DNL
     - INL, endpoint fit
   * - 1
     - 0.082 LSB
     - 0.095 LSB
   * - 2
     - 0.079 LSB
     - 0.109 LSB

These are two seeds at one corner, not the 30 seeds at four corners that the specification's rows ask for.

Run times
---------

Measured with ``/usr/bin/time`` on ``signoff run signoff/array.toml --only CHECK -j 1`` (LVS and extraction share
one Magic extraction, so each of those runs includes it):

.. list-table::
   :header-rows: 1

   * - Step
     - CPU time
   * - Draw (``layout/stadac_array.py``)
     - 0.6 s
   * - DRC, both decks
     - 9 s
   * - LVS
     - 4.3 s
   * - Extraction
     - 4.3 s
   * - ``signoff run signoff/array.toml -j 2``, whole (120 bench runs and the fault)
     - 192 s user and 37 s system, 119 s wall
   * - ``make array JOBS=2`` (the whole run and two static seeds)
     - 17.8 min user, 9.5 min wall
