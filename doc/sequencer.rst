.. ----------------------------------------------------------------------------
.. sequencer.rst    Datasheet section of the run sequencer lulvox_seq
.. ----------------------------------------------------------------------------

========================
Run sequencer lulvox_seq
========================

1. Design
=========

lulvox_seq releases the H-bridge once the input network has settled. It is
synthesisable SystemVerilog (``rtl/lulvox_seq.sv``) on VDDD, built from the
kit's standard cells by the stock OpenROAD flow. EN passes through a two-stage
synchroniser clocked by CLK, a 16-bit counter then counts the hold, and RUN is
set on the clock that ends it. RUN stays high until EN or RESET_B falls.

EN low or RESET_B low clears the synchroniser, the counter and the RUN
register asynchronously, so RUN falls at once and every new rise of EN starts
a full hold, however short the pulse on EN was. The synchroniser alone
releases on CLK. The counter and RUN hold their cleared state until its second
stage rises, so the release of the clear is never a timed capture.

In the macro RUN drives the non-overlap latch through an sg13g2_buf_1 on VDDD.
The whole-circuit benches run the RTL itself in Icarus through ngspice's
d_cosim, with that buffer at transistor level.

2. Pins
=======

The sequencer has the pins below. HOLD1 and HOLD0 are pins of the macro too.

=========  =========  ========================================================
Pin        Direction  Function
=========  =========  ========================================================
CLK        input      10 MHz clock, shared with the modulator
RESET_B    input      Asynchronous clear, active low
EN         input      Enable, asynchronous, synchronised inside
HOLD1..0   input      Hold setting, static straps, changed only while EN is low
RUN        output     Bridge enable, high after the hold
VDDD       supply     Sequencer supply
VSS        ground     Common ground
=========  =========  ========================================================

3. Hold settings
================

At power-up the coupling capacitor charges through Rb (1 Mohm) and Rin
(182 kohm) in parallel, 153.8 kohm, and RUN must wait five of those time
constants. The capacitor is the system's choice, so the hold is set by the
straps as in the next table.

======  ============  =========  =====================================================
HOLD    Clocks        Time       Use
======  ============  =========  =====================================================
00      32            3.2 us     DC-coupled or precharged input, the loop settles from reset
01      8192          819 us     Five time constants of 160 us (Cc 1.04 nF)
10      32768         3.28 ms    Five time constants of 655 us (Cc 4.2 nF)
11      65536         6.55 ms    Five time constants of 1.31 ms (Cc 8.5 nF)
======  ============  =========  =====================================================

The whole-circuit benches strap HOLD to 00.

4. Timing
=========

RUN rises on the (N + 2)th rising edge of CLK after EN and RESET_B are both
high, where N is the hold of section 3. Two of those edges belong to the
synchroniser. An EN that rises within a few hundred picoseconds of an edge
can take one edge more. RUN falls when EN or RESET_B falls, with no clock.
The delays in the next table come from ``scripts/flow.sh`` (flow/report.tcl
on the routed and extracted block, 5 % derate, sg13g2_buf_1 driving each
input).

===========================================  ========  ========
Delay                                        slow      fast
===========================================  ========  ========
EN falling to RUN falling                    1.30 ns   0.52 ns
RESET_B falling to RUN falling               1.29 ns   0.52 ns
===========================================  ========  ========

In the whole circuit at tt the last bridge switch is off 3.1 ns after RESET_B
falls mid-run (reset bench, ``signoff sim signoff/lulvox.toml reset --corner
tt``, off_clocks = 0.0313), against the specification's 2 clocks, and the
receiver current over the last 1 us of the reset is 0.0056 uA.

5. Verification
===============

The logic bench (``python3 -m lulvox.logic``, the command bench logic) runs
three Icarus simulations and prints the sum of their failures. Each check is
listed below.

=================  ================================================================
Run                Checks
=================  ================================================================
bench_rtl          RTL with the loop model. At every clock edge RUN is low while EN or
                   RESET_B is low and high from exactly N + 2 edges after release.
                   1 ns after EN or RESET_B falls RUN is low. With RUN high the
                   bitstream never holds one bridge diagonal for 16 clocks.
                   Sequences cover every order of EN and RESET_B, EN dropped
                   mid-run, pulses on EN shorter than the synchroniser latency,
                   a glitch at every clock of the hold, and every HOLD setting
reset_rtl          RTL. Inputs start unknown, RESET_B is asserted at 230 ns, then
                   3000 clocks of seeded random changes. RUN is never x or z,
                   is low while EN or RESET_B is low, and rises at least once
reset_netlist      The same on the stock flow's synthesised netlist with the kit's
                   cell models
=================  ================================================================

Under signoff the loop model takes its parameters from the drawn core,
characterised in the run's netlist at tt, with a DC-coupled input at
+0.5 FS. ``signoff sim signoff/lulvox.toml logic --corner tt`` printed
failures = 0 (433080, 216099 and 216099 checks). The planted fault
tests/faults/hold_count_short.patch ends the hold one clock early, and the
same bench then printed failures = 57, all of them RUN early.

6. Flow
=======

``scripts/flow.sh`` runs the kit's stock ORFS flow on ihp-sg13g2 under
build/flow with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a
5 % derate and a 100 ns clock. EN, RESET_B and HOLD are false paths, for the
reasons of section 1. The next table gives the worst slack of
``python3 -m lulvox.flow``.

==============================  ==========  ==========
Figure                          slow        fast
==============================  ==========  ==========
Worst setup slack               73.75 ns    74.19 ns
Worst hold slack                1.065 ns    0.157 ns
==============================  ==========  ==========

The block holds 72 cells (19 flip-flops) in 1528 um2 before placement. The
detailed router left 0 violations and the antenna check found 0. The flow took
59 s on this machine. The worst setup path is RUN to its output, which is
given a quarter of the period.

7. Whole circuit
================

The whole-circuit benches run the sequencer's RTL in Icarus through d_cosim
(``make seq-vvp`` builds build/seq/lulvox_seq.vvp, which .ci/run calls ahead
of sign-off). Each input bridge is loaded by the routed block's pin
capacitance (2.3 fF, 2.6 fF on CLK), and RUN reaches the latch through an
sg13g2_buf_1 at transistor level. libvvp runs once in an ngspice process,
so the benches take their operating points with tf analyses and the
transient is their first analysis to start the RTL. With HOLD at 00 RUN rises
34 clocks after EN. The efficiency window (clocks 100 to 299) is counted from
RUN, and the reset bench asserts RESET_B 80 clocks after RUN.

The next table gives the figures at tt with the sequencer in the circuit,
from ``signoff sim signoff/lulvox.toml BENCH --corner tt``, against those of
the kit AND gate that RUN came from before.

=================  ==============  ==============  ==============================
Row                Sequencer       AND gate        Limit
=================  ==============  ==============  ==============================
efficiency         95.53 %         93.66 %         at least 80 %
reset_off_clocks   0.0313 clocks   0.0120 clocks   at most 2 clocks
reset_load_ua      0.0056 uA       0.0085 uA       at most 10 uA
core_current       17.51 uA        17.51 uA        at most 30 uA
=================  ==============  ==============  ==============================

The density bench at +0.5 FS printed an error of 0 (192 ones in 256
clocks) with the sequencer in the circuit. The efficiency window held 150
ones against 149 with the AND gate, because
it now starts 34 clocks later in the loop's run, and one count moves the
figure by about two points. The reset figure is 3.1 ns, of which 2 ns are the
input bridge and d_cosim delays that stand for the block's 1.3 ns. The
co-simulation costs no measurable time per simulated microsecond. The reset
bench took 162 s for 17.4 us against 130 s for 14 us with the AND gate, both
at tt on one core, so the added time is that of the 34 clocks of hold and
synchroniser.

8. Power-up
===========

``make powerup`` runs benches/powerup.sp at tt on one core with the coupling
capacitor fitted. The source sits at 0 V ahead of Rs (1 kohm) and Cc
(1.04 nF, 160 us with Rb parallel to Rin). All three supplies ramp from 0
over 10 us, the clock starts after the ramp, RESET_B and EN rise together at
12 us, and HOLD is strapped to 01 (8192 clocks), so RUN rises at about
831.4 us. The run ends 50 clocks later. Its post step prints RUN's time, the
peak and mean receiver current over the first 20 clocks after RUN, and IN
less VMID at RUN, and the make target writes doc/plots/powerup.png.

The run took 118 minutes on one core (``signoff sim signoff/lulvox.toml
powerup --corner tt --out build/powerup``). Its data held 76 repeated time
points, which the post step refused, so the figures below and the plot were
computed from the same data with the repeats dropped (benches/powerup.sp now
writes 12 digits). The next table gives the result.

=================================================  ==========
Figure                                             tt
=================================================  ==========
RUN rises at                                       831.35 us
Peak receiver current, first 20 clocks after RUN   209 uA
Mean receiver current, first 20 clocks after RUN   69.8 uA
IN less VMID at RUN                                +11.7 mV
=================================================  ==========

IN carries about 15 mV of clock ripple from the running loop, which sets the
offset at RUN. The receiver current is the ripple of a bitstream near 0 FS
and decays from the first clock, against about 2.3 mA of DC that a bridge
started with IN at 0 V would drive.

.. image:: plots/powerup.png
