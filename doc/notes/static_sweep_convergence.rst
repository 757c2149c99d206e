Static sweep restarts its operating point at every code
=======================================================

What we saw
-----------

The first ``signoff sim`` run of ``static`` at ss_cold with mismatch went past 16 CPU minutes where a hand run of the
same deck had taken under two. Every code of the DC sweep fell back to dynamic gmin stepping, about 570 Newton
iterations a code against 5 to 20 for a well-behaved sweep.

Cause
-----

The sign-off tool runs ngspice with ``ngbehavior=hsa``, which the PDK's models need, and our hand runs had not set
it. We reduced the circuit by hand until the effect stayed (runs in the lead's scratch folder, not committed):

- Under ``hsa`` each point of a DC sweep costs exactly one operating point from scratch, even when the swept
  source is an unconnected dummy. Without ``hsa`` the sweep starts each point from the last one and converges in a
  few iterations.
- From scratch, the reference loop alone (stadac_refamp closing around a cascoded PMOS source into a resistor)
  needs gmin stepping. An ideal tail current in the amplifier, or no cascode, lets it converge directly. The
  amplifier on its own, the reference cell with VBP fixed, and the loop closed by an ideal gain of up to 1e6 all
  converge directly.
- ``.nodeset`` of VBP near ``vdd - 1.4`` and FB at 0.5 V lets the loop alone converge at all four corners, but the
  whole core (drivers and switches added) still needs gmin stepping at most codes.
- ``itl2``, ``reltol``, ``gmin``, ``rshunt`` and the pivot options change nothing. KLU makes it ten times worse
  (71619 iterations for 11 codes against 6321), so the static deck keeps the default solver.

Fix
---

None yet in the circuit. The static sweep keeps one point per code, so a run costs about 256 operating points
from scratch (2 s each at ss_cold on this machine), and the results are exact. We tried ramping the driver inputs
between codes over sub-code steps first; it made the run five times longer, because every sub-step also started
from scratch, and was withdrawn. A quasi-static transient was no faster (1.6 s a code).

The CPU time goes into the CI time and into ``make mc``. Making the core's operating point converge from scratch
(the amplifier's tail sources are the first suspect) is open work.
