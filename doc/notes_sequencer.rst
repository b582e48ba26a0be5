.. ----------------------------------------------------------------------------
.. notes_sequencer.rst    Sequencer design failures, with cause and fix
.. ----------------------------------------------------------------------------

========================
Sequencer design notes
========================

Each note gives a failure met while building the sequencer and putting it in
the whole circuit, its cause and its fix.

1. Whole circuit
================

1.1 RUN never rose in the whole-circuit benches
-----------------------------------------------

The first reset run with the sequencer in d_cosim printed "This VVP
simulation has already run and can not be reused" three times, and then
"mismatched XSPICE/co-simulator input counts: 5/0". The benches set the input
level with three ``op`` analyses ahead of the transient, and every analysis
starts the co-simulation again. Icarus' libvvp stays loaded in the ngspice
process after its first run and refuses a second, so the transient ran with
the sequencer cut off and RUN undriven.

Fix: the operating points are taken with ``tf`` analyses, which solve the
same point without starting the co-simulation, and a probe in the bench
(a B source of v(vmid) times a 0 V source) returns v(vmid) as the transfer
function. The transient is then the first analysis that starts Icarus. The
printed input level at +0.5 FS (0.50000026 FS) equals the one of the ``op``
version.

1.2 The tf analyses saved nothing
---------------------------------

With the bench's ``save`` list in force, ``tf`` stopped with "no data saved
for transfer function analysis". A save list names node vectors only and
drops the tf results.

Fix: the input level is set ahead of the bench's ``save`` line.

1.3 Efficiency moved by two points with the sequencer in
--------------------------------------------------------

With the sequencer, efficiency at tt read 95.53 % against 93.66 % in the last
run with the AND gate. The window held 150 ones in 200 clocks against 149
before, and the load current rose by 3 % and the VDDO current by 3.9 %. The
window now starts 34 clocks later in the loop's run, so it meets another
phase of the bitstream. One count more or fewer in the window moves the
figure by about two points, so no design change follows.

2. Flow
=======

2.1 Power rings did not fit
---------------------------

With a core margin of 4 um the platform's grid stopped with PDN-0351, rings
12.2 um too wide in x. The platform's rings need its default margin of
17.5 um, which the configuration now keeps.

3. Benches
==========

3.1 Reference count missed a clear between two edges
----------------------------------------------------

The bench's reference counted clocks from the last edge at which EN and
RESET_B were both high, so an EN pulse low for 10 ns between two edges left
the count running while the sequencer restarted, and the bench reported RUN
late. The reference now restarts on every falling edge of EN or RESET_B, as
the sequencer does.

3.2 Reset test sampled on an input edge
---------------------------------------

The reset test sampled RUN on a 5 ns grid that met the whole-ns instants at
which the inputs change, and read RUN before the clear had acted, 9 false
failures in 216099 checks. The grid is now offset by 0.5 ns.

3.3 Power-up data refused
-------------------------

The power-up run wrote its time column with 9 digits, and 76 of its 1987261
points repeated the time before them, which the reader refuses. The deck now
writes 12 digits.
