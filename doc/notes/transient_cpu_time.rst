Transient benches took too long
===============================

What we saw
-----------

The first ``function`` run at tt (4.2 us of the whole macro) was stopped after 17 CPU minutes, unfinished. Scaled to
the 26 us of the sine record it would have taken more than an hour and a half, where the plan allowed 30 minutes.

Cause
-----

A 300 ns piece of the same deck took 1447 time points, about 100 in every half clock period. Around each clock
edge the clock gate and the 20 flip-flops step at 1 to 30 ps, and the project-wide ``reltol=1e-4`` that the static
sweep needs held the transient to the same tolerance. Each Newton iteration took 11 ms with the default sparse
solver.

Fix
---

- The tight tolerance moved from the sign-off configuration into the static deck, so the transient benches run at
  the default ``reltol=1e-3``. The 300 ns piece then takes 861 time points.
- The transient benches use KLU (``.option klu``). The 300 ns piece fell from 39 s to 22 s of analysis time.

``function`` at tt then ran in 7.5 minutes with a settled-sample error of 0.021 LSB, against 1 LSB.
