.. ----------------------------------------------------------------------------
.. datasheet.rst    Lulvox macro datasheet
.. ----------------------------------------------------------------------------

================
Lulvox datasheet
================

1. Description
==============

Lulvox is a first-order continuous-time sigma-delta class-D driver for a
hearing-aid receiver, a hard macro on IHP SG13G2. It runs from a zinc-air cell
at 0.95 to 1.3 V, and drives the receiver directly from an H-bridge with no LC
filter. Every amplifier of the loop is a CMOS inverter on sg13_lv devices held
in its linear region, after the architecture of the paper "First-Order
Sigma-Delta Audio Band Power Amplifier for Hearing Aids". The clock is 10 MHz
and the audio band is 10 kHz.

2. Pins
=======

The macro has the pins below. All three supplies come from the cell at the
same voltage.

=========  =========  ========================================================
Pin        Direction  Function
=========  =========  ========================================================
IN         input      Audio input after the external coupling capacitor
VMID       output     Mid-rail bias from the replica, for the input network
CLK        input      10 MHz clock
RESET_B    input      Flip-flop reset, active low
EN         input      Enable, drives RUN of the output stage directly
TRIM3..0   input      Dead-time code, 0 is the shortest
BS         output     PDM bitstream (flip-flop Q)
OUTP/OUTN  output     H-bridge outputs to the receiver
VDD        supply     Modulator core (replica, integrator, comparator, DAC)
VDDO       supply     Non-overlap generator, gate drivers and bridge
VDDD       supply     Sequencer, no load until the sequencer is placed
VSS        ground     Common ground
=========  =========  ========================================================

3. Operation
============

3.1 Modulator
-------------

The integrator inverter's input X is the virtual ground. The input current
flows through Rin (10 rppd units of 18.18 kohm) from IN, and the DAC current
through its own resistors from the DAC inverter, which inverts Q. A 5 pF
cap_cmim from X to the output integrates the sum. Three inverters slice the
integrator output, and the kit flip-flop sg13g2_dfrbp_1 samples it on the
rising clock edge.

The inverter trips at r = 0.41 of the supply at every corner rather than at
one half, because only a trip ratio near 0.41 stays flat from the slow to the
fast corner with channels long enough for the gain. The DAC's two sides are
therefore unequal. The low side is Rdac (9 units) and the high side adds Rp
(4 units) in series with the DAC's PMOS. At balance the density of Q is

    D = 0.5 + x / (2 FS),   FS = Rin VDD / (Rdac + Rdac + Rp) = 0.4545 VDD

where x is the input above VMID, provided that r equals Rdac / (2 Rdac + Rp)
= 9/22 = 0.409. Both ratios are unit counts of one rppd segment, so they
track over process and temperature. The replica is a half-width copy of the
integrator inverter with its input tied to its output, so VMID sits at the
trip point.

3.2 Output stage
----------------

Q = 1 selects phase 1, in which GPA is low (P switch of OUTP on) and GNB high
(N switch of OUTN on). Q = 0 selects phase 2 with the other pair. A
cross-coupled NOR latch generates the two phases. Each NOR senses both gates
of the other phase, GNx directly and GPx through an inverter whose threshold
is skewed toward VDDO, so a switch turns on only after the other switch of its
leg has turned off. With RUN low both phases are off and the bridge is
tristated.

Each latch node carries a 4-bit binary bank of cap_cmim units (6.6 fF, 1 to 8
units) switched to ground by the TRIM pins, which lengthens the dead time. At
+0.5 FS the coil current never reverses, so every rising edge is
hard-switched and a longer dead time lowers the VDDO current. The
minimum-current trim therefore picks the top code, which is the committed
code 15.

3.3 Power-up and trim rules
---------------------------

The sequencer is not built yet, and the top level ties RUN to EN. Two rules
bind the parts still to be built. First, RUN must stay low for at least five
time constants of the input coupling capacitor with Rb (1 Mohm) parallel to
Rin, or IN must be precharged to VMID during the hold. A 100 Hz input corner
gives a time constant of 1.6 ms, far above the planned 128-clock hold, and a
bridge started with IN far below VMID drives the receiver with full DC.
Second, the trim procedure must run every code from the same reset with the
same bitstream and read the VDDO current no earlier than 200 clocks after RUN,
because the coil's time constant is 21 clocks. On the tester each code is
averaged over at least 10 ms.

4. Block design
===============

The table below gives the main devices of each block. Junction areas are given
on every device and every net carries an estimated wire load.

==================  ==========================================================
Block               Devices
==================  ==========================================================
lulvox_integrator   Inverter of 6 NMOS 0.8/6 um and 6 PMOS 2.1/7 um, 7.6 uA
                    at tt. Rin 10 and Rdac 9 rppd units (1/70.5 um). C 5 pF.
                    Rb 1 Mohm rhigh to VMID
lulvox_replica      3 + 3 of the integrator's unit devices, 2 pF decoupling
lulvox_comparator   First stage 2 + 2 integrator units, then 0.3/1 and
                    0.3/0.13 um inverters into sg13g2_dfrbp_1
lulvox_dac          NMOS 2/0.13 um, PMOS 4/0.13 um, Rp of 4 rppd units on the
                    PMOS side
lulvox_nog          NAND of Q and RUN, 3-input NOR with 7 um PMOS stack, banks
                    of 1 to 8 units of 6.6 fF, drivers tapered by about 4
lulvox_bridge       P switches 288/0.13 um (48 fingers), N switches 88/0.13 um
                    (22 fingers), 8 ohm at tt, 0.4 pF wire estimate per output
==================  ==========================================================

5. Characteristics
==================

All figures in this section come from the schematic, every block as
transistors with junction areas and estimated wire loads. None comes from an
extracted layout or from the model, which are not built yet.

5.1 Sign-off rows
-----------------

The table below gives the worst value of each row at each corner, from
``signoff run signoff/lulvox.toml`` of 2026-12-22. The corners are tt (1.1 V,
27 C), slow (ss, 0.95 V, -20 C, wcs passives) and fast (ff, 1.3 V, 85 C, bcs
passives). The density error is counted over 256 clocks, so it moves in steps
of 1/256.

=========================  ==============  ==========  ==========  ==========
Row                        Limit           tt          slow        fast
=========================  ==============  ==========  ==========  ==========
Density error, 3 inputs    within 0.02        0.0039      0.0117      -0.0078
Density error, 8 samples   within 0.02     0.0078
Efficiency at +0.5 FS      >= 80 %         95.6 %      95.8 %      95.8 %
Integrator DC gain         >= 30 dB        37.6 dB     38.3 dB     36.6 dB
Core current at 0 FS       <= 30 uA        15.5 uA
Integrator phase margin    >= 45 deg       102 deg     109 deg     101 deg
Replica phase margin       >= 45 deg       87.9 deg    88.9 deg    87.6 deg
VMID settling after ramp   <= 10 us        0 us        0 us        0 us
Leg gap, code 0            >= 0 ps                                 193 ps
=========================  ==============  ==========  ==========  ==========

VMID enters its 1% band before the 10 us supply ramp ends at every corner
(9.84 to 9.99 us), so the settling figure is 0. The integrator trip point is
0.446 V at tt, 0.388 V at slow and 0.535 V at fast.

.. image:: plots/density_error.png

.. image:: plots/integrator_transfer.png

5.2 Output stage and trim
-------------------------

The block-level bench output_stage drives the latch and bridge from the kit
flip-flop with a fixed 0111 bitstream, every code from the same reset, and
reads 200 clocks after 200. ``make trim-sweep`` of 2026-12-22 gave the curve
below at tt. The VDDO current falls by about 0.18 uA a code from 574.0 uA at
code 0 to 571.2 uA at code 15, so code 15 is committed. The same bench gave
94.6 % at tt, 92.4 % at slow and 95.1 % at fast at code 15.

The whole-circuit efficiency is higher than the block-level figure because the
loop emits longer runs than 0111 at +0.5 FS (32 rising edges in 256 clocks at
tt and 21 at slow, against 64), so fewer edges are hard-switched. The
block-level figure is the bound for a busier bitstream.

.. image:: plots/trim_sweep.png

The dead time and the smallest gap of a leg, from the nog_gap bench with a
01010011 pattern, are given in the next table.

======  =====  ==============  ==============
Corner  Code   Dead time (ns)  Leg gap (ps)
======  =====  ==============  ==============
tt      0      0.36            342
tt      15     0.60            569
slow    0      0.79            714
slow    15     1.36            1280
fast    0      0.20            194
fast    15     0.31            296
======  =====  ==============  ==============

A switch counts as on once its gate is 0.3 V past its off rail, which is below
the switch threshold at every corner, so any conduction shows as overlap.

The plots are written by ``scripts/plots.py`` from the sign-off run and the
trim sweep.

6. Verification status
======================

The following was run for this datasheet:

* ``signoff run signoff/lulvox.toml`` at tt, slow and fast, with 8 mismatch
  samples of the density at tt. It ends in SIGNOFF OPEN, because the rows of
  the model, the agreement bench and the sequencer stand in
  ``signoff/pending``.
* ``make test``, the known-answer tests of the bench measurements in
  ``lulvox/measure.py``, ``lulvox/blocks.py`` and ``lulvox/output_stage.py``.
* The trim sweep and the nog_gap bench at codes 0 and 15 at every corner.

The following was not run or not built. Each item stands in
``signoff/pending``:

* the real-number loop model, its SNDR rows and the agreement bench;
* the sequencer, its bench, its flow and the power-up run with the coupling
  capacitor fitted;
* the production trim procedure;
* the drawn and extracted core;
* the four planted faults;
* the crossings outside CI (slow transistors with bcs passives, fast
  transistors at 0.95 V and 85 C, sf and fs at 1.1 V). A single-inverter
  sweep puts the trip ratio at 0.428 (sf) and 0.385 (fs), about 0.02 from the
  resistor null, so those crossings are expected near the density limit.
