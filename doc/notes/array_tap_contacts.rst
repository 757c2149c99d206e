Tap contacts missing from some array rows
=========================================

What we saw
-----------

The first drawn array passed the KLayout deck, but Magic's full rules flagged LU.3 (p-diffusion more than 15 um from
an n-tap) on 54 spots in one row of tiles, although every tile has its own tap 1 to 6 um from its diffusion.
Cropping the GDS to a few rows flagged nearly every row.

Cause
-----

The drawing script counts the cuts that fit in a box by floor division of floating-point lengths. For a box exactly
one cut high, placed at some row offsets, the length came out a few 1e-15 um short of one cut, so the count was zero
and the row of tap contacts (and the row of AVDD mcons above it) was left out. Those taps were never tied. The
KLayout deck does not check the distance to a contacted tap.

Fix
---

The count takes a tolerance of 1 nm, and every tile now holds the same shapes apart from its track via (checked by
comparing tiles of different rows). Magic's full rules and LVS pass.
