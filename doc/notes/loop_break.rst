Reference loop broken without its input load
============================================

What we saw
-----------

The loop bench broke the reference loop at FB with a 1 GH inductor and drove the amplifier's input through 1 F. In
AC the inductor is open, so FB no longer carried the amplifier's input pair (two pfet_01v8_lvt, W = 100, L = 3).
FB is a node of about 16 kOhm (Rref below cascoded sources), and the pole that this gate capacitance makes there
was missing from the measured loop gain. The unity-gain frequency hardly moved (3.84 against 3.78 MHz at tt), so
the error is the phase of the missing pole, and it grows with the unity-gain frequency.

Fix
---

The bench now breaks the loop at the same point by double injection. A series voltage source (``vinj``, from FB to
the amplifier's input) and a shunt current source into FB (``iinj``) each drive one AC run:

- voltage run: Tv = -v(FB) / v(amplifier's input)
- current run: Ti = -i(from the reference cell into FB) / i(on into the amplifier's input)
- loop gain: T = (Tv Ti - 1) / (Tv + Ti + 2)

This is Middlebrook's combination ("Measurement of loop gain in feedback systems", section on the general case)
in the form that Tian, Visvanathan, Hantgan and Kundert give it ("Striving for small-signal stability", section on
the double-injection method). Both sources are 0 V and 0 A at DC, so the operating point is that of the closed
loop. ``stadac_measure.post.loop`` combines the two runs and keeps the phase-margin helper. tests/test_measure.py
checks the combination against a loaded single-pole loop in closed form, and runs the same break in ngspice on a
small loop (tests/cases/double_injection.sp), where it gives the transconductor's return ratio to within 0.01 deg.
The voltage run alone is more than 5 deg off there.

The two AC runs take 21.1 CPU seconds for the two ff_hot runs (REFSEL low and high) against 15.7 with the
inductor, side by side on one machine.

Figures
-------

``signoff sim signoff/stadac.toml loop`` at the four corners, and ``signoff sim signoff/extra/closing.toml loop``
at the two crossings at ff, 1.98 V, -40 C, each with REFSEL low and high: the inductor break from commit 9783234
and double injection from its working tree with the new bench. The circuit is that of commit f275981 in both
(schematic blocks, extracted array, nominal device).

================= ======= ============= ================= ============================
corner            REFSEL  inductor, deg double inj., deg  double inj., UGF (MHz)
================= ======= ============= ================= ============================
tt                low     81.1          72.2              3.78
ss_cold           low     78.0          71.9              3.55
ss_cold_rhigh     low     84.2          76.5              3.54
ff_hot            low     78.9          69.7              3.69
tt                high    65.9          60.4              3.38
ss_cold           high    66.2          61.6              3.31
ss_cold_rhigh     high    71.3          66.2              3.18
ff_hot            high    63.3          57.3              3.32
ff_cold_rlow      low     73.5          60.8              6.63
ff_cold_rhigh     low     72.2          56.2              6.93
ff_cold_rlow      high    56.3          50.2              5.49
ff_cold_rhigh     high    54.8          48.8              5.42
================= ======= ============= ================= ============================

The error is 5 to 9 deg at the four corners and 6 to 16 deg at ff and -40 C, where the unity-gain frequency is
highest. On mismatch seeds 1 and 2 the crossings at ff and -40 C give 61.3 to 62.8 deg (resistors low) and 57.1 to
59.4 deg (high) with REFSEL low, and 50.7 to 52.2 deg and 49.6 to 51.6 deg with REFSEL high. The other four
crossings keep 70.9 to 80.6 deg with REFSEL low and 59.7 to 68.0 deg with REFSEL high (nominal device).

So the specification's 50 deg holds at the four corners with either reference, and on the VREF pin at every
crossing. It is missed with REFSEL high at ff, 1.98 V, -40 C with the resistors and capacitors high (48.8 deg),
and the project's own 60 deg (``loop_pm_internal``) is missed at ff_hot with REFSEL high (57.3 deg). Both stand in
signoff/pending. The planted fault (the Miller capacitor a tenth of its area) still fails ``loop_pm``, at -5.5 to
-19.5 deg. No circuit change was made with the bench's.

The bandgap bench breaks its own amplifier's loop at the amplifier's gates with inductors in the same way, so its
margin also leaves out their gate capacitance on VA and VB. It has not been run by double injection yet.
