.. ----------------------------------------------------------------------------
.. notes_trim.rst    Design failures met on the trim
.. ----------------------------------------------------------------------------

=================
Lulvox trim notes
=================

1. Trim search
==============

1.1 Search too slow at the header's settings
--------------------------------------------

The first deck ran the output stage for 251 clocks at each code with the
trapezoidal method at reltol 5e-4, as the output_stage bench does, and with the
header's trtol of 1. One code took 54 s at tt, so the 16 codes would have taken
14 minutes on one core against the 8 minutes aimed at. A tstep of 50 ns in
place of 10 ns saved nothing, because the clock and bridge edges set the step.
A reltol of 1e-3 or 2e-3 gave 40 s and 30 s but moved the mean VDDO current by
0.03 and 0.06 uA at code 15, a third of the 0.18 uA step between codes.

Fix: the deck sets trtol back to the default of 7 at reltol 5e-4. One code
takes 28 to 31 s and the readings at codes 0 and 15 moved by 0.03 and 0.02 uA.
Gear with a loose trtol lost bits at slow in the output-stage work, so the
search refuses any window that does not hold the 30 ones of the 0111 pattern,
and the procedure refuses differing signatures.
