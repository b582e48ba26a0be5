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

While the bridge runs, the loop closes through it: the bridge output OUTN
takes the DAC inverter's place in the feedback, so the dead time, the
switches' drops and the ripple of the output supply are inside the loop, and
the receiver hears what the loop computes. While the bridge is off the DAC
inverter closes the loop and keeps the integrator settled.

The modulator core (replica, integrator, comparator with its flip-flop, DAC
and feedback select) is drawn as one cell, lulvox_core, and signed off on its
extracted netlist. The non-overlap generator and the bridge stay schematic
and return to their own ground pin, PGND. A synthesised sequencer,
lulvox_seq, releases the bridge once the input network has settled, a
clock-loss detector, lulvox_clkdet, turns the bridge off when the clock stops,
and a VDD-good detector, lulvox_vddgood, holds it off until the filtered core
supply has caught up with the cell. A real-number model of the loop with its
output stage, characterised from the extracted core and the output stage at
each corner, gives the SNDR at the receiver, and a production trim procedure
sets the dead time.

2. Pins
=======

The macro has the pins below. VDDO and VDDD sit on the cell, and VDD comes
from the cell through the application filter of section 3.6.

=========  =========  ========================================================
Pin        Direction  Function
=========  =========  ========================================================
IN         input      Audio input after the external coupling capacitor
VMID       output     Input bias, the replica's input at the trip point
CLK        input      10 MHz clock, watched by the clock-loss detector
RESET_B    input      Flip-flop reset and sequencer clear, active low
EN         input      Enable of the output stage, synchronised by the sequencer
HOLD1..0   input      Sequencer hold length, static straps (section 3.3)
TRIM3..0   input      Dead-time code, 0 is the shortest
BS         output     PDM bitstream (flip-flop Q)
OUTP/OUTN  output     H-bridge outputs to the receiver
VDD        supply     Modulator core (replica, integrator, comparator, DAC)
VDDO       supply     Non-overlap generator, gate drivers and bridge
VDDD       supply     Sequencer, its RUN buffer and the clock-loss detector
VSS        ground     Core and logic ground
PGND       ground     Ground of the non-overlap generator, drivers and bridge
=========  =========  ========================================================

VSS and PGND are joined off the macro beside the input source's reference,
so the bridge's return current does not flow in the core's ground (section
3.6).

3. Operation
============

3.1 Modulator
-------------

The integrator inverter's input X is the virtual ground. The input current
flows through Rin (10 rppd units of 18.18 kohm) from IN, and the DAC current
through its own resistors from the DAC inverter, which inverts Q. A 5 pF
cap_cmim in series with Rz (one rppd unit) runs from X to the
output and
integrates the sum. Three inverters slice the integrator output, and the kit
flip-flop sg13g2_dfrbp_1 samples it on the rising clock edge.

The inverter trips at r = 0.41 of the supply at tt, slow and fast rather than
at one half, because only a trip ratio near 0.41 stays flat from the slow to
the fast corner with channels long enough for the gain. The feedback drives
X from both rails through Rdac (11 units), so the full scale is

    FS = Rin VDD / (2 Rdac) = 0.4545 VDD

Both DAC levels leave the same node through the same resistor, so a rising
and a falling edge see one network, and the charge that the DAC delivers in a
clock does not depend on the bits before it.

While RUN is high, the feedback into Rdac is the bridge output OUTN, which
is low while Q is high as the DAC inverter's output is. Two transmission gates
in lulvox_dac pass either the inverter's node (RUN low) or OUTN (RUN high) to
Rdac, and the inverter drives its own node at all times, so no node of the
select floats. In a symmetric bridge OUTP and OUTN sum to VDDO at every
instant, dead time included, because the coil's current leaves one output as
it enters the other, so OUTN carries the differential output. The loop
therefore holds the mean of OUTN, not the bitstream's density, to the input:
the density moves by the switches' drop against the supply (about 0.013 at
+0.5 FS at slow), and the full scale follows VDDO while the bridge runs.

With X at the trip point Vt rather than at mid-rail, the feedback alone would
push (VDD - 2 Vt) / (2 Rdac) into X at a density of one half, 0.52 uA at tt.
Rx (4 rhigh units, 874 kohm) from X to VSS takes Vt / Rx, which cancels it at
a trip ratio of 0.407. The rest, which follows the trip point's spread, comes
from the replica's output BAL through the balance resistor Rbal (4 rhigh
units, 727 kohm). The replica is a full-width copy of the integrator
inverter. Its input sees an exact copy of the DC network of X: RF from BAL
equal to Rbal, the feedback at a density of one half as 22 units to VDDO and
22 to VSS, and a copy of Rx. Its loop holds that input at the trip point and
sets BAL where the network draws no current, so X balances at a density of
one half for any trip point and any sheet resistance. Each copy is of the
same material as the branch that it copies, and the copy of the feedback
sits on VDDO, the supply of the feedback that closes the loop while the
bridge runs. Rb (5 rhigh units, 1 Mohm) biases IN from VMID, an inverter of
one integrator unit of each type with its input tied to its output, which
rests at the trip point apart from the balance loop. No DC then flows in Rin
at rest, and a coupling capacitor at IN leaves the density where a
DC-coupled source at VMID puts it. The density of Q is D = 0.5 + x / (2 FS)
for an input x above VMID.

Rz sets the zero that the feedforward through C would put at gm / (2 pi C),
below the clock, and with it how much of the X movement at each DAC edge
reaches OUT and the comparator. Rz is one unit (18.2 kohm, 2/gm at tt and
1.1/gm at slow), the count of one to four units in parallel with the highest
worst-case SNDR on the loop model (section 8.3).

3.2 Output stage
----------------

Q = 1 selects phase 1, in which GPA is low (P switch of OUTP on) and GNB high
(N switch of OUTN on). Q = 0 selects phase 2 with the other pair. A
cross-coupled NOR latch generates the two phases. Each NOR senses both gates
of the other phase, GNx directly and GPx through an inverter whose threshold
is skewed toward VDDO, so a switch turns on only after the other switch of its
leg has turned off. With RUN low both phases are off and the bridge is
tristated.

Each latch node carries a 4-bit binary bank of cap_cmim units (1.33 fF, 1 to
8 units, 20 fF in all) switched to ground by the TRIM pins, which lengthens
the dead time. At +0.5 FS the coil current never reverses, so every rising
edge is hard-switched and a longer dead time lowers the VDDO current. The
minimum-current trim therefore picks the top code, at a log resolution finer
than the step between codes (section 7), which is the committed code 15.

Every hard-switched edge that the bank delays also moves the receiver current
away from the bitstream, outside the loop. The bank is therefore small against
the latch's own gap. Its whole range adds 0.13 ns to the 0.77 ns of dead time
at slow and code 0. On the earlier core the receiver current then held the
bitstream's SNDR within 1 dB at code 15 at every corner. Behind the present
core's better bitstream it misses that at slow, where the output stage's own
distortion sets the receiver's figure (section 8.5).

3.3 Sequencer
-------------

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

The hold is set on HOLD1 and HOLD0 as in the next table, because the
coupling capacitor is the system's choice. At power-up and after every
reset the capacitor charges through Rb (1 Mohm) and Rin (182 kohm) in
parallel, 153.8 kohm, and RUN must wait five of those time constants.

======  ============  =========  =====================================================
HOLD    Clocks        Time       Use
======  ============  =========  =====================================================
00      32            3.2 us     DC-coupled or precharged input, the loop settles from reset
01      8192          819 us     Five time constants of 160 us (Cc 1.04 nF)
10      32768         3.28 ms    Five time constants of 655 us (Cc 4.2 nF)
11      65536         6.55 ms    Five time constants of 1.31 ms (Cc 8.5 nF)
======  ============  =========  =====================================================

The whole-circuit benches strap HOLD to 00.

RUN rises on the (N + 2)th rising edge of CLK after EN and RESET_B are both
high, where N is the hold in the table above. Two of those edges belong to the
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

In the whole circuit at tt the last bridge switch is off 3.4 ns after RESET_B
falls mid-run (reset bench, ``signoff sim signoff/lulvox.toml reset --corner
tt``, off_clocks = 0.0338), against the specification's 2 clocks, and the
receiver current over the last 1 us of the reset is 0.0062 uA. RESET_B
reaches the sequencer through the AND gate of the clock-loss detector
(section 3.4), which added 0.25 ns to the 3.1 ns of the run without it.

3.4 Clock-loss detector
-----------------------

With EN high and the clock stopped, Q holds its level and one bridge diagonal
stays on, so VDDO drives the receiver through 470 ohm (2.3 mA at 1.1 V,
2.7 mA at 1.3 V) for as long as the clock stays stopped. An oscillator most
likely stalls as the cell sags, when the system cannot be trusted to drop EN
first. lulvox_clkdet therefore clears the sequencer when the clock stops, and
RUN turns every switch off. It is a schematic block on VDDD and adds no pin.

The detector holds two RC timers. The low-phase timer charges a 0.76 pF
cap_cmim from VDDD through a PMOS switch and four rhigh units of 0.5/154 um
(1.82 Mohm at tt) while CLK is low, and an NMOS empties it while CLK is high.
The high-phase timer does the same on the inverted clock. At 10 MHz each
timer charges for 50 ns and stays under 5 % of VDDD. When the clock stops at
either level, one timer keeps charging and passes the threshold of an
sg13g2_nor2_1 (0.46 to 0.54 of VDDD), whose output CLKGOOD then falls. An
sg13g2_and3_1 on VDDD combines CLKGOOD and VDDGOOD (section 3.5) with
RESET_B into the sequencer's asynchronous clear, so RUN falls without a clock. The core's flip-flop keeps
RESET_B alone.

The trip time is RC ln(1 / (1 - threshold)), so it follows the rhigh sheet
resistance (1360 ohm/sq typical, 1020 bcs, 1700 wcs, -2300 ppm/K) and the
cap_cmim spread. It is shortest with fast transistors, bcs passives, 85 C and
1.3 V (the fast corner), and longest with wcs passives at -20 C (the slow
corner). The table below gives the range of each figure over the 14 process,
passive, supply and temperature cases of the one-block sweep of section
8.7, against the limits of the design.

======================================  ================  =====================
Figure                                  Range             Limit or budget
======================================  ================  =====================
CLKGOOD falling after the last edge     0.62 to 1.72 us   under 5 us
Timer level at 10 MHz, of VDDD          1.6 to 4.3 %      the NOR's threshold,
                                                          46 to 54 %
Detector current on VDDD at 10 MHz      0.58 to 1.54 uA   1 uA at tt (0.88 uA)
======================================  ================  =====================

A clock that holds one level for less than 0.6 us therefore never trips the
detector, which rides out a few missing clock pulses.

The first edge of a restarted clock empties the charged timer within 20 ns at
the slow corner, and CLKGOOD rises 3.7 ns after that edge at tt. The sequencer
then runs a whole hold, as after a new EN, because the integrator railed and
IN drifted behind the coupling capacitor while the clock was stopped. RUN
rises on the (N + 2)th rising edge of CLK after the first edge of the
restart, the same count as after EN, since the clear is released only after
that first edge. A clock that restarts soon after the trip finds its timer
only just past the threshold, so CLKGOOD can rise within a few hundred ps of
the first edge, and the restart can then take one edge more, as an EN near
an edge can. That case was not simulated.

The detector also holds the sequencer cleared at power-up while CLK has not
started, once a timer has charged (every whole-circuit bench starts with
CLKGOOD low, from its operating point with CLK low). A clock that runs from power-up leaves it idle, so
the power-up rule of section 3.6 stands.

3.5 VDD-good detector
---------------------

In the hearing aid the core supply VDD comes from the cell through the
application filter (47 ohm and 22 uF, 1 ms), while VDDO and VDDD sit on the
cell. At power-up VDD therefore lags the cell, and with HOLD 01 it would
stand at 55 % of the cell when the hold ends. lulvox_vddgood holds the
sequencer in its clear until VDD has caught up: its output VDDGOOD is the
third input of the clear gate, so RUN stays low while VDD is low and a hold
runs in full once it is good. It is a schematic block on VDDD and adds no
pin.

A ladder of rhigh strips 0.5 um wide across VDDD (4000 um in all, 11.8 Mohm)
gives two taps, at 38/40 and 37/40 of VDDD: a strip of 3700 um, one of 100 um
and one of 200 um, each a whole count of the 100 um unit. A StrongARM latch,
reset while CLK is low, compares VDD, through one ladder unit and 0.5 pF, with
the tap that the present decision selects, and a NOR latch keeps the decision
while the clock is stopped. VDDGOOD rises when VDD passes 0.95 of VDDD and
falls when it drops under 0.925, at every cell voltage, because both taps are
ratios of lengths of one strip width. Behind the filter VDD rests about 1.4 mV
under the cell, and every row of this datasheet is signed with VDD equal to
the cell, so the release point lies between the two. VDD reaches only a gate,
so the detector draws no DC current from VDD.

The vdd_good bench ramps VDD by 1 % of VDDD a microsecond with the clock
running and EN high, and gives the figures below on the schematic.

=======================================  ==========  ==========  ==========
Figure                                   tt          slow        fast
=======================================  ==========  ==========  ==========
VDD/VDDD at which VDDGOOD rises          0.9485      0.9515      0.9465
VDD/VDDD at which VDDGOOD falls          0.9155      0.9155      0.9165
Clocks of RUN high with VDD under it     0           0           0
Clocks from VDDGOOD to RUN, HOLD 00      34          34          34
VDDD current of the detector (uA)        1.92        1.40        2.70
=======================================  ==========  ==========  ==========

These figures come from the vdd_good bench in the fresh-clone CI run of
commit 5c845ef (section 9), on the present schematic, whose ladder is three
strips of rhigh (3700, 100 and 200 um long, in place of 37, one and two units
in series). Section 8.1 gives every corner.

The comparator's pair is 4/2 um and its latch 2/0.5 um, because the inputs
sit near VDDD, where the pair has little gain, and the latch's mismatch
reaches the input nearly whole. A Monte Carlo of the detector alone at tt
(56 samples) put the rising threshold between 0.936 and 0.968 of VDDD, 0.8 %
at one sigma, so RUN is released in every sample with VDD resting 1.4 mV
under VDDD. The first sizes (1/1 and 0.3/0.13 um) spread it by 3 % and held
RUN low in one density mismatch sample of eight (design notes 9.8). Each
decision moves the pair's channel charge through the ladder, so the
detector draws 1.9 uA from VDDD at tt, over the 0.5 uA budgeted for it
(``signoff/pending``). Deciding once in eight clocks met the budget both
times it was tried, but the count cost either a quarter more time in every
whole-circuit run (48 devices in the cell) or 1.85 uA more in the sequencer
(six kit flip-flops), so neither was kept (design notes 9.12).

3.6 Application rules
---------------------

The rules below bind the system around the macro.

* VDDO and VDDD are fed from the cell, and VDD from the cell through 47 ohm
  and 22 uF. VDD-good then releases the sequencer about 3.1 ms after the
  cell rises (three filter time constants, to 0.95 of the cell), and RUN
  follows after the hold.
* VSS and PGND are joined off the macro beside the reference of the input
  source, and no ground path that carries the bridge's current is shared
  with the core's beyond the resistance that section 8.11 gives.
* EN or RESET_B must stay low until VDDD is valid and CLK runs, because
  nothing else clears the sequencer's registers at power-up.
* HOLD 00 suits a DC-coupled input, or one that the system brings back to
  VMID before EN rises. Under reset the loop's flip-flop holds Q low and
  the integrator rails, so IN drifts from VMID behind a coupling capacitor,
  and every release of EN or RESET_B needs the hold of that capacitor.
* The HOLD straps are static. A change while the hold counts ends it once
  the new length has passed, and never lowers RUN.
* A clock that stops with EN high turns the bridge off within 2 us
  (section 3.4), and a restarted clock waits out the whole hold again. A
  system that stops the clock on purpose may still drop EN first, which
  turns the bridge off at once.
* The trim procedure of section 7 runs every code from the same reset, with
  reset held long enough for the integrator to rail, so that the die
  repeats its bitstream from code to code.

4. Block design
===============

The table below gives the main devices of each block. Every rppd unit of the
core is 1 um by 70.5 um, so that every ratio of the loop is a count of one
unit. The balance branch (Rbal, RF and both Rx), which carries only the
residual current of the balance, is of rhigh units, four to a branch, each
copy of the same unit as the branch that it copies.

==================  ==========================================================
Block               Devices
==================  ==========================================================
lulvox_integrator   Inverter of 6 NMOS 0.8/6 um and 6 PMOS 2.1/7 um, 7.7 uA
                    at tt. Rin 10 units, Rdac 11 units, Rbal 4 rhigh units
                    of 0.5/56 um, Rx 4 rhigh units of 0.5/67.4 um, Rz 1
                    unit, C 5 pF. Rb 1 Mohm to VMID, five rhigh units of
                    0.5/62 um
lulvox_replica      6 + 6 of the integrator's unit devices with a copy of
                    the DC network of X (RF and Rx copy 4 rhigh units each,
                    22 units to VDDO and 22 to VSS), 2 pF on BAL. VMID from
                    1 + 1 unit devices with input tied to output
lulvox_comparator   First stage 2 + 2 integrator units, then 0.3/1 and
                    0.3/0.13 um inverters into sg13g2_dfrbp_1
lulvox_dac          Inverter NMOS 2/0.13 um, PMOS 4/0.13 um on its own node,
                    two transmission gates of the same sizes to Rdac (from
                    the inverter while RUN is low, from OUTN while it is
                    high), RUN inverter 0.3 and 0.6/0.13 um
lulvox_core         The four blocks above, the drawn cell
lulvox_nog          NAND of Q and RUN, 3-input NOR with 7 um PMOS stack, banks
                    of 1 to 8 units of 1.33 fF (the unit is two 2.66 fF
                    plates in series), drivers tapered by about 4, on PGND
lulvox_bridge       P switches 288/0.13 um (48 fingers), N switches 88/0.13 um
                    (22 fingers), 0.4 pF wire estimate per output, on PGND
lulvox_seq          Synthesised RTL, 72 kit cells with 19 flip-flops, 1528
                    um2, RUN through an sg13g2_buf_1
lulvox_clkdet       Two timers of a 0.3/0.13 um PMOS switch, four rhigh
                    units of 0.5/154 um, a 22.4 um square cap_cmim and a
                    0.5/0.13 um NMOS reset, sg13g2_inv_1 and sg13g2_nor2_1
lulvox_vddgood      rhigh ladder of 40 units of 0.5/100 um in three strips,
                    two 0.5 pF cap_cmim, a StrongARM latch of 4/2 um input
                    pair and 2/0.5 um latch, two sg13g2_nor2_1 and an
                    sg13g2_inv_1
lulvox (top)        lulvox_core, lulvox_seq, lulvox_clkdet, lulvox_vddgood,
                    lulvox_nog, lulvox_bridge, sg13g2_and3_1 joining
                    RESET_B, CLKGOOD and VDDGOOD
==================  ==========================================================

The core current's parts at tt and 0 FS come from ``make core-parts``, which
runs the core's blocks on the schematic, each from its own supply source, in
the hold loop (RUN low). The flip-flop's part is read from a copy of it
driven by the same D, clock and reset, and the slicer's is the comparator's
less it.

==========================================  ===========
Part                                        Current
==========================================  ===========
Replica inverter (6 + 6 units)              7.61 uA
Integrator inverter (6 + 6 units)           7.68 uA
Comparator slicer (three inverters)         2.50 uA
Flip-flop at 10 MHz                         0.73 uA
DAC inverter and its load through Rdac      1.91 uA
Trip-point reference (1 + 1 units)          1.27 uA
Sum on VDD                                  21.70 uA
Copy of the feedback network, on VDDO       1.63 uA
==========================================  ===========

The trip-point reference biases IN through 1 Mohm only, so one unit of each
type serves, where two drew 2.5 uA. The copy of the feedback network draws
from VDDO, the supply of the feedback that it copies. With RUN high the DAC
inverter drives only its own node and the feedback's current comes from
VDDO, so the whole-circuit core_current row (RUN high, extracted core) reads
less than the sum above.

5. Layout
=========

lulvox_core is drawn by ``scripts/draw_core.py`` (``make layout``) from the
kit's PCells and the kit's flip-flop layout, and ``make layout-plot`` writes
the picture below. The cell is 188.7 um by 174.4 um (32917 um2).

* The integrator (6 + 6), replica (6 + 6), VMID reference (1 + 1) and
  comparator first-stage (2 + 2) units form one common-centroid row of each
  device type, with a dummy at each end whose gate is tied to its source
  rail.
* The 66 rppd units of Rin, Rdac, Rz and the replica's copy of the feedback
  stand in one row at a 1.36 um pitch, interleaved so that the centroid of
  every chain lies near the centre of the row, with two dummy units at each
  end tied to VSS.
* The 21 rhigh units of Rb, Rbal, RF and both Rx stand in a second row at the
  same pitch, interleaved so that each chain's centroid lies at the row's
  centre and each copy sits beside its original, with two dummies at each
  end. At a 0.86 um pitch a short unit's head met its longer neighbour's
  salicide block (Sal.d), so the row keeps the rppd pitch.
* The DAC's inverter, transmission gates and RUN inverter, and the
  replica's end switches with their own RUN inverter, sit beside the
  comparator's small devices. A device whose source is a signal net reaches
  it through the gate channel rather than a rail stub.
* The two cap_cmim (BAL decoupling, integrating C) sit above the devices,
  each top plate reached by a TopMetal1 tab and a Metal5 island.
* A ptap row runs under the NMOS row and the resistor rows, and an ntap row
  under the VDD rail. The rails are 1.6 um Metal1 with 1.2 um Metal3 risers.

The table below gives the sign-off of the drawn core, from ``signoff run
signoff/lulvox_core.toml`` in the fresh-clone CI run of commit 5c845ef
(section 9).

==================================  ==========================================
Check                               Result
==================================  ==========================================
DRC (kit KLayout deck)              no violation
LVS (Magic and Netgen)              match, 186 devices and 13 ports in order
PEX (capacitance only)              1527 fF of wiring in 1354 capacitors
Quiescent current, tt, extracted    23.6 uA, limit 30 uA
Planted layout slip                 caught by LVS
==================================  ==========================================

.. image:: plots/core_layout.png

The stability bench must open the integrator and replica loops, which close
inside the drawn cell, so it builds both blocks from their own inner
subcircuits with a probe at each inverter gate, and adds the extracted wire
capacitance of the loop nodes (X 84 fF, OUT 89 fF, the replica's input
95 fF, BAL 51 fF, VMID 29 fF), summed from the extracted netlist of the core
as now drawn. Its rows therefore come from the schematic. Every other row that
involves the core simulates the extracted netlist.

6. Loop model
=============

``model/lulvox_loop.sv`` is a real-number SystemVerilog model of the modulator
loop that runs in Icarus (``iverilog -g2012``). Between DAC edges the core is a
linear network, which the model solves exactly over each interval by the
matrix exponential of the network augmented with its inputs. The DAC edges
fall at their measured delays inside the period, so 131072 clocks take about
27 s. ``model/lulvox_loop_tb.sv`` drives it with the benches' clock (first
rising edge at 50 ns, reset released at 30 ns) and records Q and OUT at every
edge.

The module has the ports below. Icarus 13 carries the real ports as declared.

===========  =========  ========================================================
Port         Direction  Function
===========  =========  ========================================================
clk          input      10 MHz sampling clock
reset_b      input      Flip-flop reset, active low
vin          input      Source voltage (V) ahead of Rs and the coupling capacitor
supply_high  input      Core supply (V) over the coming period if Q goes high
supply_low   input      Core supply (V) over the coming period if Q goes low
bs           output     Bitstream, flip-flop Q
out_v        output     Integrator output (V), updated at each rising edge
===========  =========  ========================================================

The parameters are read at time 0 from the file named by ``+params=FILE``,
one "name value" line each in SI units. A missing, repeated, unknown or
unreadable entry stops the run.

6.1 Network
-----------

The states are the coupling capacitor voltage, X, the voltage across C (ZERO
less OUT) and OUT. IN has no capacitance of its own and is solved from its
three branches. With the DAC at level V_d through R_d the equations are

.. code-block:: text

    i_s           = (vin - v_cc - v_in) / Rs          Cc  dv_cc/dt = i_s
    i_s           = (v_in - VMID) / (Rb + R_vmid) + (v_in - X) / Rin
    i_z           = (X - v_c - OUT) / Rz              C   dv_c/dt  = i_z
    Cx  dX/dt     = (v_in - X) / Rin + (V_d - X) / R_d + (V_bias - X) / R_bias - i_z
    Cout dOUT/dt  = i_z - gm (X - Vt) - (gm / A) (OUT - Vt)

The inverter is linearised at its trip point Vt, where OUT equals X, with its
transconductance gm and DC gain A, so the finite-gain leak and the X movement
of I/gm at each DAC edge are both in the equations. Rz carries the feedthrough
to OUT that the zero-nulling resistor leaves. With Q high the DAC is V_low
through R_low, and with Q low V_high through R_high. The balance branch (BAL
through Rbal, and Rx) is one Thevenin source, V_bias through R_bias. OUT stays
at a rail while the inverter and C push it further out, which is how the loop
leaves the reset point.

Every level of the core (VMID, Vt, the DAC levels, V_bias, the comparator
threshold and the rails) is taken to follow the core supply in proportion, so
the constant input of the network carries the period's supply over the
nominal one. The testbench gives the supply for each period from
``+cell=OHMS``: the bridge connects the receiver (470 ohm, 1 mH) across the
cell with the polarity of Q, so the cell carries the receiver current,
reversed while Q is low. With ``+filter=SECONDS`` the core takes the cell's
voltage through a first-order RC filter of that time constant. The supply
rejection that the proportional levels give is checked against the
transistors in section 8.11.

6.2 Comparator and flip-flop
----------------------------

The comparator's first stage S1 follows cmp_trip - cmp_gain (OUT - vth)
through one pole, cmp_tau_s, and stays between its rails cmp_low and cmp_high.
The flip-flop takes Q = 1 at a rising edge when S1 was above cmp_trip
cmp_delay_s before it, the delay of the two later stages less the clock pin's
own. The DAC follows Q after dac_fall_s or dac_rise_s. The period is solved at
its first edge, and the source is held over it at the value that the
testbench sets half a period ahead.

6.3 Parameters
--------------

The model bench characterises the extracted lulvox_core at the corner that
signoff gives it, with three ngspice decks that include the corner's header
and the extracted netlist (``benches/model_dc.sp``, ``model_ac.sp``,
``model_tran.sp``): four DC sweeps, one AC run at 1, 3 and 5 MHz with a .noise
run, and one transient of 600 ns. The table below gives each parameter, where
it comes from, and its value at tt from ``signoff sim signoff/lulvox.toml model
--corner tt`` on the extracted core, run while designing on the core as it
is now drawn.

===============  ==================================================  ====================
Parameter        Source                                              tt
===============  ==================================================  ====================
vt, gain         DC sweep of IN, OUT free: OUT equals X, slope       446.4 mV, 75.9
gm               DC sweep of IN, OUT held at vt through 1 kohm       107.4 uS
rin, rb          Source current against IN-X and IN-VMID             181.8 k, 1.005 M
dac_high_v/r     X against the DAC current, Q held low               1.100 V, 201.2 k
dac_low_v/r      X against the DAC current, Q held high              0.0 V, 200.8 k
fb_high/low_r    Rdac and the gate from FB, RUN high, FB held        200.6 k, 200.4 k
bias_v/r         Balance branch against X, both sweeps, Rb apart     235.2 mV, 411.1 k
bias_vddo        Balance level against VDDO, a sweep of VDDO         -1.009 V/V
bias_bridge      Balance level against FBP, a sweep with RUN high    -1.007 V/V
vmid, r_vmid     VMID against the currents of Rb and BAL, at rest    446.2 mV, 55.8 k
vth              DC sweep of OUT: D crosses half the supply          446.1 mV
cmp_trip/gain    S1 at vth, slope of S1 against OUT                  469.4 mV, 77.8
cmp_low/high     S1 range over the sweep                             51, 1038 mV
c_x, rz, c_int   Node currents at X and ZERO in the AC run           1.43 pF, 18.5 k, 4.93 pF
c_out            OUT node in the AC run, gm from DC                  0.67 pF
cmp_tau_s        S1 against OUT at 1 MHz                             100.5 ns
dac_fall_s       Charge-equivalent step of the falling edge          0.86 ns
dac_rise_s       Charge-equivalent step of the rising edge           0.83 ns
cmp_delay_s      S1 crossing cmp_trip to D crossing, less CLK pin    2.77 ns
q_rise/fall_s    Clock edge to Q, timing transient                   0.65, 0.64 ns
core_a           VDD current at the operating point                  26.3 uA
noise_v          .noise, see section 8.3                             389 uV
ron_p, ron_n     Output-stage deck, OUTN level against the current   7.81, 8.14 ohm
outn tables      Output-stage deck, OUTN edge after Q, 11 currents   0.89 to 1.30 ns
edge_charge      Output-stage deck, VDDO charge of the drivers       1.99 pC
===============  ==================================================  ====================

The network at X is read from two DC sweeps of IN with OUT free, one with Q
held low by reset and one with Q held high by a 10 ohm override of the
flip-flop's output. The current that Rin brings is fitted jointly over both
against the DAC, BAL and ground terms, which gives Rdac, Rbal and Rx apart.
The DAC held at one level sends far more current to BAL than the running
loop, and the sweeps pull VMID through Rb, so VMID and the balance branch are
fitted against those currents and taken at the rest point, with X at the trip
point, no current in Rb, and BAL sending what the DAC at a density of one half
and Rx leave.

In the transient OUT is driven through 1 kohm below the threshold until
90 ns, so Q rises at the first clock edge. It then ramps at 0.55 mV/ns, one
DAC step a clock, up across the threshold near 163 ns and down across it
near 353 ns. The slowest comparator (slow corner) takes about 60 ns from the
crossing to D, so Q falls at 250 ns and rises at 450 ns at every corner. The
bench takes the DAC edges at the clock edges where Q changed, and fails
unless Q rose at the first edge, fell once between the ramps and rose once
after the down ramp, at least 100 ns later and 50 ns before the end.

The source resistance (1 kohm, as in the density bench) and the coupling
capacitor (10 nF, a 100 Hz corner with Rb parallel to Rin) are application
values. The bench takes about 5 minutes on one core at tt: 67 s of ngspice and
228 s of model runs (``signoff sim signoff/lulvox.toml model --corner tt`` on
the core as now drawn, the run that gave the table above).

6.4 Output stage in the loop
----------------------------

While RUN is high the model takes its feedback from OUTN, as the macro does,
and the replica's copy of the feedback ends on OUTP and OUTN, so the balance
follows the bridge's common mode (bias_bridge, section 6.3).
The output-stage deck (``benches/model_output.sp``) drives lulvox_nog and
lulvox_bridge at the committed trim code from Q and QB sources, with a DC
current source between OUTP and OUTN in place of the coil, which holds its
current over a few ns. At 11 coil currents from -1.2 to +1.2 mA it gives the
charge-equivalent time of each OUTN edge after the Q edge, rising and
falling, and the switches' resistances. A hard-switched edge waits out the
dead time and a soft one is carried by the coil's current, so the two tables
cross near zero current. In the equations below the voltages are against the
joined VSS and PGND, s is +1 while Q is high, and i is the receiver current
from OUTP to OUTN.

.. code-block:: text

    OUTN          = VDDO + ron_p i   (Q low),   ron_n i   (Q high)
    i_fb          = (OUTN - X) / fb_r            in place of the DAC's (V_d - X) / R_d
    t_edge        = q_delay + outn_table(direction, i)
    s VDDO - (ron_p + ron_n) i = 470 i + v_L,   i = i_L + v_L / 1.26 Mohm,   1 mH di_L/dt = v_L
    I_cell        = s i + I_edge + I_logic + I_vdd
    VDDO = VDDD   = vdd - (R_cell + R_gnd) I_cell
    C_f dVDD/dt   = (VDDO - VDD) / 47 ohm - core_a       (with the filter)
    V_bias        = bias_v VDD / vdd + bias_vddo (VDDO - VDD)                   (RUN low)
    V_bias        = bias_v VDD / vdd + bias_bridge (OUTP + OUTN - VDD)          (RUN high)
    OUTP + OUTN   = VDDO - s (ron_p - ron_n) i
    source seen   = vin - R_gnd I_cell

The interval solutions of section 6.1 stay exact for the nominal edge time.
An edge that the table moves by dt from it enters X as the charge dt times
the change of the feedback current, since dt is a few ns against the
network's time constants. The receiver current is solved exactly over each
part of the period, before and after the edge. I_edge is the drivers' charge
per edge over the period, and I_logic a 1 uA estimate of the logic's current,
which was not simulated. While RUN is low the model is the hold-mode loop of
section 6.1, and with RUN held low it reproduces the earlier model's bits
over 16384 clocks.

The ports run (input), cell_ohm, filter_s and ground_ohm (real inputs, from
``+cell``, ``+filter`` and ``+ground``) and load_a (real output, the receiver
current) are added to the table of section 6. The testbench raises RUN 5 ns
after clock edge 33, as the sequencer does at HOLD 00 (``+hold=N``, 0 keeps
it low).

7. Trim procedure
=================

The dead time of the bridge is set by the 4-bit binary cap_cmim bank of
lulvox_nog, coded on TRIM3..TRIM0. Code 0 is the shortest dead time. Each die
is trimmed once on the tester at 1.1 V with a DC input of +0.5 FS, and the
picked code is then held on the TRIM pins.

For every code from 0 to 15 the tester asserts RESET_B, sets the code, releases
reset, raises EN and waits at least 200 clocks, because the receiver's time
constant is 21 clocks. It then reads the mean VDDO current over a window of a
whole number of clocks, which is the same for every code, and captures BS over
the same window. Every code starts from the same reset with the same input, so
the bitstream normally repeats from code to code. On silicon, noise at the
comparator makes a decision near its threshold random, so a good die can show
one 1 more or less, or one pair of edges more or less, at some code. The tester
then runs that code again, up to three attempts in all. It writes one line per
attempt into the log described in section 7.1, and the procedure is run on it:

    python3 -m lulvox.trim LOG

It prints ``pick = N`` and exits with status 0, or prints one line that starts
with ``error:`` and exits with status 1. For every code the procedure takes
the first attempt whose count of ones and count of rising edges both equal
those of code 0, and it refuses the die when a code has no such attempt.
Readings with other counts cannot be compared. One more 1 in the 40-clock
window raises the mean VDDO current by 75 to 110 uA, the more the earlier it
falls (an estimate for an ideal bridge into the receiver). That is about 130
to 190 times the 0.58 uA that separates code 0 from code 15 at tt (section
8.5). One more pair of edges adds the charge of one more switching cycle,
which is not small against the step between codes (section 8.5). A window
with the same counts in another order is taken.

The pick is the code of least mean VDDO current among the attempts taken.
Each reading is first rounded to whole steps of the resolution stated in the
log, and codes whose readings fall in the same step are equal, so the lower
code wins (the shorter dead time). At tt the steps between codes are 0.028 to
0.056 uA (section 8.5), so the pick is code 15 only with a resolution finer
than the smallest step. A coarser resolution puts codes in one step, and the
lowest of them is picked.

At +0.5 FS the coil current never reverses, so every rising edge of an output
is hard-switched, and the bridge is outside the loop. Each added ns of dead
time delays the hard-switched edge and lowers the mean load voltage, and with
it the load current and the mean VDDO current. The minimum VDDO current
therefore lies on code 15 at every corner. Code 15 is also the least efficient
code at every corner, because the added dead time is spent in diode conduction
and the load power falls faster than the supply power. With the earlier bank
of 99 fF its efficiency was 0.14 points below that of code 0 at tt and 0.66
points below at slow, from the trim sweep of section 8.5
(``doc/trim_sweep.csv``). With the present bank of 20 fF the trim search at tt
gave 0.02 points. The sweep at the other corners was not repeated with it.
The procedure thus picks the code that moves the load voltage most, not the
code of least loss. Code 15 is the committed code, and the efficiency rows
are met with it.

7.1 Tester's log
----------------

The log is plain text. Blank lines and lines that start with ``#`` are
skipped. The first other line is the header, and every line after it holds the
reading of one attempt at one code. Each line is a list of ``name=value`` words
separated by spaces, in any order, and every name must be present exactly
once. The header line starts with the word ``lulvox-trim`` and holds the fields
below.

=============  ============  ======================================  ============
Field          Type          Meaning                                 Required
=============  ============  ======================================  ============
vdd_v          number        Supply of VDD, VDDO and VDDD (V)        1.1 +- 0.01
input_fs       number        DC input above VMID, in full scale      0.5 +- 0.005
resolution_ua  number        Step of the current readings (uA)       above 0
=============  ============  ======================================  ============

Each code line holds the fields below.

=========  ============  ===========================================  ==============
Field      Type          Meaning                                      Required
=========  ============  ===========================================  ==============
code       whole number  TRIM code                                    0 to 15
attempt    whole number  Run of the code, counted from 1              1 at code 0,
                                                                      1 to 3 at
                                                                      the others
start      whole number  Clocks from RUN to the window's start        200 or more
clocks     whole number  Window length in clocks                      equal at
                                                                      every code
ones       whole number  Count of ones of BS in the window            code 0's on
                                                                      the attempt
                                                                      taken
rises      whole number  Count of clocks of the window whose bit is   code 0's on
                         1 after a 0, the clock before the window     the attempt
                         included                                     taken
signature  8 hex digits  Lower-case CRC-32 of the window's bits,      form only
                         first bit first, each bit as the character
                         0 or 1
iddo_ua    number        Mean VDDO current over the window (uA)       above 0
=========  ============  ===========================================  ==============

The clock before the window counts for rises because the switching charge of
an edge into the window falls inside it, so a window of n clocks with k ones
holds at most the smaller of k and n - k + 1 rising edges. Code 0 is the
reference and is logged once. The attempts of any other code are logged in
turn, from 1, and may be placed anywhere after the header. No attempt may
follow a matching one, because the tester repeats only a code that did not
match. The signature is kept for failure analysis and is not compared.

The trim search bench (section 8.5) writes a log of this form with one
attempt a code, because a simulated code repeats its bits. Its log from
``signoff sim signoff/lulvox.toml trim_search --corner tt`` of 2026-12-23 begins
as follows. The procedure picked code 15 from it, and its readings equal those
of section 8.5 to the last digit.

::

    lulvox-trim vdd_v=1.100 input_fs=0.500 resolution_ua=0.01
    code=0 attempt=1 start=200 clocks=40 ones=30 rises=10 signature=3b02e0b2 iddo_ua=573.95
    code=1 attempt=1 start=200 clocks=40 ones=30 rises=10 signature=3b02e0b2 iddo_ua=573.74

The procedure refuses a log in each of the cases below and gives no pick.

=========================================  ====================================
Case                                       Reason
=========================================  ====================================
No file, no header, header not first       the conditions are unknown
A line that does not parse                 the log is garbled
A missing or repeated field, or an         the log is garbled
unknown one
A value that is not a number, or a code,   the log is garbled
attempt, start, clocks, ones or rises
that is not whole
More rising edges than the window's ones   the log is garbled
and clocks allow
A code missing or outside 0 to 15          the sweep is incomplete
Code 0 logged twice, or an attempt out     the retest did not follow the
of turn, repeated, above 3 or after a      tester's rule
matching one
Supply or input off the trim conditions    the currents belong to another point
A window starting before clock 200         the receiver has not settled
Windows of different lengths               the readings are not comparable
A code with no attempt whose ones and      the bitstreams differ, so the
rises equal code 0's                       readings are not comparable
A current of zero or below                 the reading is not a supply current
=========================================  ====================================

Every attempt must pass these checks, including the attempts that are not
taken.

7.2 Tests
---------

``tests/test_trim.py`` runs the procedure on the logs in ``tests/cases``
(``trim_*.log``) and checks the pick or the refusal. ``make test`` runs them
with the project's other tests. In these logs a window with one 1 more or
less than code 0's reads about 110 uA more or less. The cases
are given in the next table.

====================================  ===================================  ========
Case                                  Curve                                Expected
====================================  ===================================  ========
trim_inner                            minimum at code 6                    6
trim_falling                          falling 0.18 uA a code               15
trim_rising                           rising 0.18 uA a code                0
trim_equal_ascending                  equal minima at 4 and 11             4
trim_equal_descending                 same, lines from 15 down to 0        4
trim_equal_step_upper_lower           4 and 11 in one step, 11 less        4
trim_equal_step_lower_lower           4 and 11 in one step, 4 less         4
trim_equal_retest_descending          equal minima at 4 and 11, code 4     4
                                      matching on its second attempt,
                                      lines from 15 down to 0
trim_unequal_lower_first              4 one step below 11                  4
trim_unequal_upper_first              11 one step below 4                  11
trim_second_attempt                   minimum at code 9, which matches     9
                                      on its second attempt
trim_second_attempt_low_miss          minimum at code 6, code 3 lowest     6
                                      on a first attempt with one 1 less
trim_third_attempt                    code 12 lowest on its third          12
                                      attempt, after one with one 1 more
                                      and one with one rising edge more
trim_bitstream                        code 8 with other bits and the       15
                                      same counts, falling curve
trim_garbled                          a letter in a current                refused
trim_unparsed                         a line that is no record             refused
trim_missing_field                    no signature at code 5               refused
trim_old_format                       no attempt and rises fields          refused
trim_short                            no code 9                            refused
trim_twice                            code 9 twice as attempt 1            refused
trim_reference_twice                  code 0 logged again                  refused
trim_order                            attempt 2 of code 4 logged before    refused
                                      attempt 1
trim_gap                              attempts 1 and 3 of code 4           refused
trim_four_attempts                    code 7 logged four times             refused
trim_after_match                      code 5 repeated after a match        refused
trim_no_match                         code 7 matching in none of three     refused
                                      attempts
trim_ones                             code 13 with one more 1              refused
trim_rises                            code 8 with one more rising edge     refused
trim_impossible_rises                 12 rising edges with 30 ones in 40   refused
trim_early                            code 3 read from clock 150           refused
trim_lengths                          code 12 read over 36 clocks          refused
trim_supply                           logged at 1.0 V                      refused
trim_input                            logged at 0.25 FS                    refused
trim_no_header                        no header line                       refused
====================================  ===================================  ========

The same file checks the count of rising edges on known bit patterns and
against every pattern of 8 clocks, and tests the search bench's own figures
on a synthetic record with a known VDDO current, load current and bitstream
(an inverted Q must read 10 ones in place of 30, and an added 1 must read 31
ones and 9 rising edges). It also covers the log that the bench writes, its
refusal of a code whose bits differ from code 0's, and the reading of the
committed code. All 66 tests passed (``python3 -m pytest -q
tests/test_trim.py``).

8. Characteristics
==================

8.1 Sign-off rows
-----------------

The table below gives the worst value of each row at each corner, from
``signoff run signoff/lulvox.toml`` in the final CI run of 2026-12-25 on a
fresh clone. The corners are tt (1.1 V, 27 C), slow (ss, 0.95 V, -20 C, wcs
passives), fast (ff, 1.3 V, 85 C, bcs passives), and sf and fs (1.1 V, 27 C,
typical passives). The last column gives the netlists that each row's runs
simulated. The density error is counted over 256 clocks, so it moves in steps
of 1/256. Rows with no value stand in ``signoff/pending``.

.. include:: results.rst

The table and plots come from the fresh-clone CI run of commit 5c845ef
(section 9). The density error lay between -0.0117 and +0.0156 at every
corner and input, the coupled density at 0 FS between -0.0015 and +0.0032,
and the 8 mismatch samples at 0 FS read 0 to +0.0039 (coupled -0.0012 to
+0.0043). Every density run has the bridge switching in the loop from clock
34. The density_running row counts the bitstream over the efficiency window
(200 clocks, steps of 0.005) of the density run at +0.5 FS, which runs on to
33.6 us for it, and the efficiency row reads the same window of the same run.
The planted Rin fault moved the full_scale row past its limit, the replica
fault density_silence, and the hold-counter fault logic_bench.

.. image:: plots/density_error.png

.. image:: plots/integrator_transfer.png

8.2 Density budget
------------------

The density budget shares the 0.02 limit between the sources below. A bound
is the largest share that the named run or calculation allows at any corner.

===========================================  ========  ======================
Source                                       Bound     Note
===========================================  ========  ======================
Balance point at the skewed corners          0.008     replica's I/gm, model
                                                       at silence, fs
Replica and reference against integrator,    0.004     common-centroid row
mismatch
256-clock window                             0.004     one count
Finite-gain leak                             0.0025    INT anywhere in its
                                                       swing, 36.6 dB
Resistor ratio, source, DAC on-resistance    0.002
Comparator offset through the gain           0.0005
===========================================  ========  ======================

The bounds sum to 0.021, just over the limit, because they do not all meet
at one corner and input. The balance error is largest at sf and fs, and the
leak bound takes INT at the end of its swing, where it spends little time.
The density rows at every corner are the measure of the sum.

8.3 SNDR and agreement
----------------------

The SNDR is measured on the bitstream of a 991.8 Hz sine at -6 dBFS, with full
scale 0.455 VDD peak after the coupling network as in the density bench. The
source amplitude is raised by the coupling network's loss at the tone. The
record is 131072 clocks from reset, with the tone on bin 13, a prime count of
cycles. The bitstream is taken as +-1, windowed by a Hann window of the record's
length and transformed. The signal is bins 12 to 14, and the noise and
distortion are bins 2 to 131 (153 Hz to 9.99 kHz) less the signal. Bins 0 and 1
hold the window's DC lobe. The figures are from the model with parameters
extracted at each corner.

The zero-nulling resistor Rz is drawn as parallel rppd units of 18.18 kohm,
and its count was chosen on this figure. The table below gives the SNDR for one
to four units. The four-unit column is from ``signoff sim signoff/lulvox.toml
model --corner CORNER`` on the extracted core with four units, run while
designing, and the other columns from the same parameter files with rz scaled
to the count, so they leave out the small change of the extracted wiring.

=====  =========  ======  ======  ======  ======  ======  =====
Units  Rz (tt)    tt      slow    fast    sf      fs      Worst
=====  =========  ======  ======  ======  ======  ======  =====
1      18.7 k     64.9    66.2    65.8    65.5    63.8    63.8
2      9.35 k     60.2    59.7    59.8    62.7    62.3    59.7
3      6.23 k     62.9    61.2    57.5    62.6    61.6    57.5
4      4.67 k     62.0    61.2    58.8    61.6    62.4    58.8
=====  =========  ======  ======  ======  ======  ======  =====

One unit gives the highest worst case and is the design. With the earlier DAC,
whose high side settled late, one unit had given 45.5 dB at fast, because the
charge error of each DAC edge then depended on the count of edges, and four
units were chosen. With both DAC edges on one network the charge of a clock is
linear in the bits, and a higher Rz keeps more of the integrator's own
response. The CI figures at every corner are in section 8.1.

The model starts the coupling capacitor at the DC voltage that the running
loop holds across it, with X at the trip point, and starts the sine at the
phase atan(w tau) at which the capacitor's steady state has no AC part. Both
parts of its voltage therefore start on their steady state, and no decaying
term enters the record. To show that the figure does not depend on this, the
tt parameters were run with Cc set to 0 (DC-coupled, the source amplitude
then equal to the level after the network) by ``python3 -m lulvox.model sweep
--params P --levels -6 --table T``, with P a copy of the tt parameter file
with cc 0. It gave 60.6 dB against 60.8 dB with Cc, on the earlier core.

The agreement bench compares the model with the density bench's run of the
macro (extracted core, latch, bridge, receiver and the sequencer through
d_cosim) at the same corner and input level, so the transistor run of each
case serves both rows. It reads the model bench's characterisation of the
corner, runs the model from the same reset at the source level of the run,
with RUN 5 ns after clock edge 33 as the sequencer raises it, and compares
the 128 clocks from 8 to 135 after RUN.

The integrator state is OUT, the integrator output (port INT), read at the
rising clock edges 42 to 170. On transistors it is interpolated at the edge
instants (50 ns + k 100 ns), and the model records it at each edge before the
DAC moves. Q of clock k is Q read 40 ns after edge k. Both densities over
clocks 42 to 169 are taken as

    d = (ones - (OUT(170) - OUT(42)) / step) / 128

A one pulls the feedback's low current out of X and raises OUT, so a rise of
OUT over the window stands for ones that the input did not call for. The
step is the change of OUT per count measured on the transistor window. OUT
at an edge also holds a feedthrough of the feedback level of the clock
before it, so the change over clock k is fitted by least squares as b + step
Q(k) + f (Q(k) - Q(k-1)), and both densities use the transistors' step. Where
the bits strictly alternate, step and f cannot be told apart, and the bench
takes the step of OUTN's two currents at the trip point over C
(step_measured 0). The model's own fit is printed beside it (step_model_mv).

The table below gives the density difference (model less transistors) and the
rising edges of both in the window, from the agreement bench in the
fresh-clone CI run of commit 5c845ef. Where the transistors ran the strict
1010 pattern (tt, fast and fs at 0 FS) the step cannot be measured, and the
bench takes the step of the feedback's currents. The limit of
model_agreement is 0.01 and that of the project row model_edges 10 %.

======  ======  ============  ===========  =================  ==========  =========
Corner  xfs     density_diff  Edges model  Edges transistors  Difference  Step (mV)
======  ======  ============  ===========  =================  ==========  =========
tt      -0.5    -0.0024       31           31                 +0.0 %      90.9
tt      +0.0    -0.0000       32           63                 -49.2 %     111.2
tt      +0.5    -0.0004       31           30                 +3.3 %      93.9
slow    -0.5    -0.0015       16           15                 +6.7 %      63.9
slow    +0.0    -0.0043       25           25                 +0.0 %      63.3
slow    +0.5    -0.0024       15           15                 +0.0 %      63.0
fast    -0.5    +0.0018       31           32                 -3.1 %      130.0
fast    +0.0    +0.0002       63           64                 -1.6 %      160.4
fast    +0.5    +0.0004       32           31                 +3.2 %      132.8
sf      -0.5    +0.0035       31           31                 +0.0 %      91.1
sf      +0.0    -0.0003       64           48                 +33.3 %     93.8
sf      +0.5    -0.0001       31           31                 +0.0 %      93.7
fs      -0.5    -0.0003       31           31                 +0.0 %      90.8
fs      +0.0    -0.0001       63           63                 +0.0 %      111.1
fs      +0.5    -0.0004       31           31                 +0.0 %      94.0
======  ======  ============  ===========  =================  ==========  =========

The density agrees within 0.0043 in every case, so model_agreement is met at
every corner and input. The edges agree within 10 % in 13 of the 15 cases.
The model_edges row is missed at 0 FS at tt (49 % low), where the
transistors run the 1010 pattern and the model keeps runs of two, and at sf
(33 % high), where the model runs the 1010 pattern and the transistors
partly run in pairs. At 0 FS the loop sits between these limit cycles, and a
few mV at the comparator decide which one it keeps. The row stands in
signoff/pending with these figures.

ngspice has no periodic noise analysis, so the noise of the clocked loop is an
estimate. The model bench runs .noise on the extracted core with OUT held at
its trip point by a bench-only 1 GH inductor, which is open in the band, and
integrates the input-referred noise from 100 Hz to 10 kHz. In the CI run of
commit 5c845ef it gave 17.4 uV rms at tt, 14.9 uV at slow, 21.7 uV at fast,
17.5 uV at sf and 17.2 uV at fs, more than the earlier core's 11.5 uV at tt
because the balance branch and the replica now reach X. A lone rppd unit in the same deck must show 0.9 to 1.3
times its thermal noise, or the bench fails.

The estimate enters the model at the source as one seeded Gaussian sample a
clock, held for the clock. Samples of deviation v held for T have a one-sided
density of 2 v^2 T sinc^2(f T), which is flat within 3 ppm up to 10 kHz at T =
100 ns, so the power from 100 Hz to 10 kHz is 2 v^2 T (9900 Hz). The deviation
that gives the .noise power is therefore

    v = v_band / sqrt(2 T (B - f_low)) = 17.36 uV / sqrt(2 x 100 ns x 9900 Hz)
      = 17.36 uV / 0.0445 = 390 uV

at tt. The band power lies some 81 dB below the -6 dBFS tone.

The planted fault ``tests/faults/replica_without_rx.patch`` leaves the copy
of Rx out of the replica's network, in both the layout script and the
schematic, so LVS still matches. BAL then settles where the network without
Rx balances, and X carries the whole current of Rx, about -0.09 of density.
The fault entry builds the patched copy and expects the density_silence row
of the loop model to fail (section 8.1 gives the run).

8.4 Output spectrum and SNDR against level
------------------------------------------

``make spectrum`` runs the model for 2^20 clocks with a 991.8 Hz sine on bin
104 and the Hann window, once at -6 dBFS and once at -40 dBFS, with the tt
parameters of the CI run of section 8.1 (``build/model_runs/tt.params``, a
copy of that run's model.params). Each plot is scaled to the tone.

At -6 dBFS the SNDR is 64.5 dB. The band holds the tone, its low harmonics
and the first-order shaped quantization noise, which rises by 20 dB a decade
above the band.

.. image:: plots/output_spectrum.png

At -40 dBFS the SNDR is 34.3 dB. The band holds a comb of the tone's
harmonics from the second upward, which rise with their order from about
-48 dBc at the second to about -42 dBc at the ninth, so the worst of them lies
near -82 dBFS, with the shaped noise 20 to 30 dB below them. The comb is the
idle pattern of the loop, which the tone moves in and out of the dead band
around a density of one half (design notes 1.18): a small input is followed
in steps, not smoothly. Above the band the largest lines are the 1010 pattern
at 5 MHz and the 1100 pattern near 2.5 MHz.

.. image:: plots/output_spectrum_40.png

``make sndr-sweep`` runs the model for 131072 clocks at each level and each
corner, with the measurement of section 8.3 and the parameters of the CI run
at each corner, and writes ``doc/sndr_sweep.csv`` and the plot below. The
SNDR in the band in dB is given in the next table.

============  ======  ======  ======  ======  ======
Level (dBFS)  tt      slow    fast    sf      fs
============  ======  ======  ======  ======  ======
-60           2.78    25.12   8.52    25.62   26.11
-55           9.22    16.62   14.02   30.79   31.15
-50           18.18   18.47   13.14   35.49   35.92
-45           27.51   23.32   17.05   40.52   40.67
-40           34.82   35.00   30.48   32.31   32.18
-35           43.75   41.59   31.70   40.32   38.86
-30           47.81   46.91   41.85   48.93   49.36
-25           54.78   55.91   51.23   52.24   53.95
-20           57.78   56.95   55.59   57.38   58.06
-12           61.72   61.65   62.47   62.44   61.01
-6            64.73   64.37   65.57   64.37   63.32
-3            65.99   63.68   67.92   66.53   65.24
-1            66.32   60.96   68.75   67.08   65.38
0             66.37   60.92   68.26   64.69   63.30
============  ======  ======  ======  ======  ======

The in-band noise and distortion, the level less the SNDR, stays at or below
-62.0 dBFS from -60 to -20 dBFS at every corner, which is the
noise_floor row of section 8.11 at five of these levels. The SNDR reaches 64
to 69 dB between -6 and -1 dBFS, and at slow it falls to 60.9 dB at full
scale, where the loop's patterns grow long.

.. image:: plots/sndr_level.png

8.5 Output stage and trim
-------------------------

The on-resistance of each bridge switch with its gate at the rail and 1.2 mA
in its drain is given below, from ``signoff sim signoff/lulvox.toml
bridge_ron`` of 2026-12-23 at each corner. The bound is the efficiency that
conduction in two switches leaves with the 470 ohm receiver.

======  =========  =========  =========
Corner  P (ohm)    N (ohm)    Bound (%)
======  =========  =========  =========
tt      7.9        8.2        96.7
slow    11.7       11.7       95.3
fast    5.5        7.5        97.3
sf      7.0        8.5        96.8
fs      8.6        8.1        96.6
======  =========  =========  =========

The command bench trim_search (``python3 -m lulvox.trim_search``) plays the
tester on the schematic of lulvox_nog, lulvox_bridge and the kit flip-flop
sg13g2_dfrbp_1, through the corner header and cells that signoff gives it.
For every code it writes a copy of ``benches/trim_search.sp`` into a folder
of its own and runs ngspice on it. The deck drives the latch and bridge from
the flip-flop with the first-order loop's +0.5 FS pattern (0111) into the
470 ohm and 1 mH receiver, releases reset at 0.15 us, raises RUN at 1.05 us
and stops at 25.1 us. The window is clocks 200 to 239 after RUN, ten whole
patterns. The bench fails when ngspice fails at any code, when a window
does not hold 30 ones, or when a window's bits differ from those of code 0,
because the deck feeds every code the same bits.

The bench writes ``trim.log`` and ``trim.csv`` into its run folder, runs the
procedure on the log, and prints ``pick`` and ``pick_offset``, the pick less
the code committed in ``benches/lulvox_bench.inc``. The project row trim_code
holds pick_offset at exactly 0 at tt. The current and efficiency at each code
are printed as ``iddo_ua_code_N`` and ``eff_pct_code_N``, which no row judges.

The trim search was run at tt with the present bank on 2026-12-23, one code
at a time on one core, with the corner header and cells that signoff gives
the bench. It picked code 15, the committed code, so pick_offset is 0 and the
trim_code row is met. The 16 runs took 503 s of ngspice CPU time. The current
falls by 0.028 to 0.056 uA at every step, 0.58 uA from code 0 to code 15, so
every step is at least twice the 0.01 uA resolution of the log. The readings
are given in the next table.

=====  =========  ========
Code   VDDO (uA)  Eff. (%)
=====  =========  ========
0      574.05     94.773
1      574.01     94.772
2      573.97     94.771
3      573.93     94.770
4      573.88     94.769
5      573.84     94.767
6      573.78     94.767
7      573.74     94.766
8      573.70     94.765
9      573.67     94.763
10     573.64     94.762
11     573.60     94.760
12     573.57     94.759
13     573.53     94.758
14     573.50     94.756
15     573.46     94.755
=====  =========  ========

The trim search deck uses trapezoidal integration at reltol 5e-4 like the output_stage
bench, and sets trtol back to the default of 7 from the header's 1. That
halves the run time. The settings tried at code 15 are given below, from
single ngspice runs of the deck at tt with the earlier bank of 6.6 fF units.
The 0.03 uA by which they moved a reading is as large as the smallest step
between codes of the present bank, so the deck's settings must not be loosened.

=====================================  ==========  ==============
Options                                CPU (s)     VDDO (uA)
=====================================  ==========  ==============
trap, reltol 5e-4, trtol 1             54          571.217
trap, reltol 5e-4, trtol 1, tstep 50n  54          571.204
trap, reltol 1e-3, trtol 1             40          571.248
trap, reltol 2e-3, trtol 1             30          571.278
trap, reltol 5e-4, trtol 3             39          571.246
trap, reltol 5e-4, trtol 7 (used)      30          571.240
=====================================  ==========  ==============

The sweep at every corner below was made with the earlier bank of 6.6 fF
units (99 fF in all, five times the present bank) and has not been repeated
with the present bank. ``make trim-sweep`` (``scripts/trim_sweep.py``) ran the
trim search once at each corner with ``signoff sim signoff/lulvox.toml
trim_search --corner X``, two corners at a time, from 06:22 to 06:48 UTC on
2026-12-23. It wrote ``doc/trim_sweep.csv``, which names the run folder and
start time of each corner, and the plot below. The corners are tt (1.1 V,
27 C), slow (ss, 0.95 V, -20 C, wcs passives), fast (ff, 1.3 V, 85 C, bcs
passives), and sf and fs (1.1 V, 27 C). Each corner took 489 to 562 s of
ngspice CPU time, the slow corner the longest. The mean VDDO current (uA) and
the efficiency (%) at each code are given in the next table.

=====  =======  =====  =======  =====  =======  =====  =======  =====  =======  =====
Code   tt uA    %      slow uA  %      fast uA  %      sf uA    %      fs uA    %
=====  =======  =====  =======  =====  =======  =====  =======  =====  =======  =====
0      573.95   94.77  482.08   93.03  686.75   95.16  574.73   94.88  573.33   94.66
1      573.74   94.77  481.45   92.99  686.85   95.16  574.57   94.87  573.12   94.66
2      573.57   94.76  481.03   92.95  686.65   95.16  574.41   94.86  572.93   94.65
3      573.38   94.75  480.51   92.91  686.60   95.16  574.24   94.86  572.72   94.64
4      573.20   94.75  480.01   92.87  686.59   95.16  574.08   94.85  572.52   94.64
5      573.02   94.73  479.45   92.82  686.50   95.15  573.97   94.84  572.32   94.63
6      572.84   94.73  478.89   92.77  686.44   95.15  573.76   94.83  572.12   94.62
7      572.66   94.72  478.40   92.73  686.39   95.14  573.60   94.82  571.91   94.61
8      572.48   94.71  478.02   92.69  686.34   95.14  573.44   94.81  571.71   94.60
9      572.30   94.70  477.51   92.65  686.30   95.13  573.28   94.81  571.51   94.59
10     572.12   94.69  476.97   92.60  686.25   95.13  573.10   94.80  571.32   94.58
11     571.94   94.68  476.47   92.55  686.21   95.12  572.95   94.78  571.11   94.56
12     571.77   94.67  475.97   92.51  686.15   95.12  572.79   94.77  570.92   94.55
13     571.57   94.66  475.42   92.47  686.11   95.12  572.65   94.77  570.70   94.54
14     571.39   94.65  475.00   92.43  686.08   95.11  572.49   94.76  570.51   94.53
15     571.24   94.63  474.43   92.38  686.01   95.11  572.33   94.74  570.30   94.52
=====  =======  =====  =======  =====  =======  =====  =======  =====  =======  =====

.. image:: plots/trim_sweep.png

The outcome at each corner is summarised in the next table. The lowest code
is the procedure's rule applied to the log of that corner. At slow and fast
the procedure refused the log, as it must, because the supply was not 1.1 V.
The dead time at codes 0 and 15 is that of the nog_gap bench with the earlier
bank (runs of 2026-12-22), which was not run at sf and fs.

======  ======  ==============  ============  ===========  ==================
Corner  Supply  Dead time (ns)  Fall, code    Lowest code  Procedure
        (V)     code 0 to 15    0 to 15 (uA)
======  ======  ==============  ============  ===========  ==================
tt      1.1     0.36 to 0.60    2.71          15           pick = 15
slow    0.95    0.79 to 1.36    7.66          15           refused, 0.95 V
fast    1.3     0.20 to 0.31    0.74          15           refused, 1.3 V
sf      1.1                     2.39          15           pick = 15
fs      1.1                     3.03          15           pick = 15
======  ======  ==============  ============  ===========  ==================

With the earlier bank the minimum lay on code 15 at every corner, for the
reason given in section 7. The current falls by 11 uA per ns of added dead time at tt, 13 uA at slow
and 7 uA at fast, and the mean load current falls with it (1.1283 to 1.1248
mA at tt), because the hard-switched rising edge starts later and the output
rests on the body diode meanwhile. The efficiency is highest at code 0 at every
corner, and code 15 cost 0.14 points at tt, 0.66 at slow and 0.06 at fast.
At fast the earlier bank added only 0.11 ns, so the current fell by 0.05 uA a
code, and the reading at code 1 was 0.10 uA above that at code 0. The cause of
that step was not looked into. It did not move the minimum, which was 0.74 uA
below code 0. The present bank adds 0.03 ns at fast, and the trim search was
not run there with it.

Closing the loop around the bridge, so that the minimum of the supply current
becomes the optimum of efficiency, is later work.

The dead time and the smallest gap of a leg with the present bank, from the
nog_gap bench with a 01010011 pattern (``signoff sim signoff/lulvox.toml
nog_gap --corner X --at code=N``, runs of 2026-12-23), are given in the next
table. The figure is the smaller of the two legs.

======  =====  ==============  ==============
Corner  Code   Dead time (ns)  Leg gap (ps)
======  =====  ==============  ==============
tt      0      0.35            334
tt      15     0.40            385
slow    0      0.77            694
slow    15     0.89            816
fast    0      0.19            189
fast    15     0.22            212
======  =====  ==============  ==============

A switch counts as on once its gate is 0.3 V past its off rail, which is below
the switch threshold at every corner, so any conduction shows as overlap.

Before the loop was closed around the bridge, the bitstream reached the
listener through the latch, its dead time and the bridge, all outside the
loop, so the command bench receiver (``python3 -m lulvox.receiver``) judged
the receiver current itself. The bench has no row now and ``make
receiver-open`` runs it. It characterises the
extracted core at its corner as the model bench does, runs the loop model for
a -6 dBFS tone on bin 3 of a 16384-clock record (1.83 kHz) after 64 clocks of
settling, and drives the schematic of lulvox_nog and lulvox_bridge with that
bitstream at the committed code into the 470 ohm and 1 mH receiver. Q and QB
come from sources with 0.2 ns edges 0.15 ns after each clock edge, because in
a record this long the kit flip-flop at trtol 7 held Q through single-clock
pulses. Both N gates are read 60 ns after every clock edge, and the bench fails
when one of them does not follow its bit. The figure is the SNDR in 10 kHz
(Hann window) of the clock-mean receiver current less that of the bitstream.
The project row receiver_sndr held it at -1 dB or more at every corner. With
the loop closed around the bridge the bitstream carries the output stage's
correction, so that comparison no longer describes the macro, and the row was
retired once receiver_loop_sndr (section 8.11) was met at every corner
(design notes 9.16).

The results at code 15 with the present bank and the present core are given
in the next table, from the fresh-clone CI run of commit a35a63e.

======  ==============  =============  ==========  ==================
Corner  Bitstream (dB)  Receiver (dB)  Difference  HD3 bitstream /
======  ==============  =============  ==========  ==================
tt      64.56           63.64          -0.92       -65.3 / -64.1
slow    64.03           56.33          -7.70       -65.8 / -56.8
fast    65.18           65.90          +0.72       -71.3 / -73.7
sf      63.92           63.59          -0.33       -64.1 / -63.8
fs      62.78           62.75          -0.03       -64.0 / -63.7
======  ==============  =============  ==========  ==================

Behind the present core's bitstream the receiver current holds its SNDR within
1 dB at tt, fast, sf and fs, and misses it at slow by 6.7 dB, where its third
harmonic rises to -56.8 dBc (design notes 8.3); closing the loop around the
bridge answered it. On the earlier core the receiver current read above the bitstream at tt, sf
and fs, with a lower HD3. The cause was not looked into further. Each run took 408 to 631 s of
ngspice CPU time for the output stage and 21 to 27 s for the characterisation
and the model. The bench no longer runs in CI.

The same bench with the earlier bank of 6.6 fF units lost 0.35 dB at tt and
4.58 dB at slow at code 15, with an HD3 of -52.7 dBc at slow. At slow it lost
1.06 dB at code 5 (33 fF) and 0.50 dB at code 3 (20 fF), which set the size of
the present bank (Lulvox design notes, section 2.7). With the present bank the
efficiency bench gave 95.03 % at tt and at fast, and the trim search at tt
cost 0.02 points of efficiency from code 0 to code 15.

8.6 Reset
---------

The reset bench runs the whole circuit at +0.5 FS, asserts RESET_B after 80
clocks of running loop and holds it for 40 clocks. The figures are the time
until the last of the four switches is off, in clocks, and the mean receiver
current over the last 1 us. The rows reset_off_clocks (at most 2 clocks) and
reset_load_ua (at most 10 uA) hold them at every corner (section 8.1). The
coil current empties through the switches' body diodes in about 0.5 us.

8.7 Clock loss
--------------

The clock_loss bench runs the whole circuit at +0.5 FS with HOLD 00 and
trim code 15, and stops the clock four times with EN high: low with Q high,
low with Q low, high with Q high and high with Q low. A gate of XSPICE
digital primitives on the bench side arms each stop over a window and closes
at the first clock edge with the wanted level of Q, so every case is reached
at any corner. Each stop lasts about 11 us, and each restart runs until RUN
has risen again. The post step (``python3 -m lulvox.clock_loss clock_loss``)
takes every gap of more than 1 us between clock edges as a stop. For each
stop it prints the time from the last edge until every switch is off, the
mean receiver current over the 1 us that ends 10 us after the last edge, and
the rising edges from the first edge of the restart until RUN rises, and the
rows hold the worst stop. The run fails if CLKGOOD falls while the clock
runs, if a case is missing, or if RUN is still high when the clock restarts.

The next table gives the three rows' figures from the CI run of section 8.1,
on the core as now drawn. The row clock_loss_load_ua is printed in uA as its
limit is, and its values are some pA.

======================================================  ========  ========  ========  ========  ========  ============
Figure                                                  tt        slow      fast      sf        fs        Limit
======================================================  ========  ========  ========  ========  ========  ============
Last edge to every switch off, worst stop (us)          1.118     1.710     0.654     1.211     1.026     at most 5
Receiver current 10 us after the last edge (pA)         5.9       14.4      6.3       7.9       4.8       at most 10 uA
Rising edges from the restart until RUN, every stop     34        34        34        34        34        exactly 34
======================================================  ========  ========  ========  ========  ========  ============

Earlier runs on the previous core at tt, slow and fast, made by hand with
``signoff sim``, also gave the time to CLKGOOD falling (1.114, 1.695 and
0.651 us), 34 rising edges from EN until RUN, and the highest timer level while
the clock runs (2.8, 2.1 and 4.5 % of VDDD).

A stop high trips up to 30 ns (fast) earlier than a stop low, because the
NOR's two inputs have slightly different thresholds, and at slow the two
agree within 2 ns. The switches are off about 4 ns after CLKGOOD falls at tt
and fast, and 16 ns at slow. The coil current empties through the body
diodes, as under reset, and 10 us after the last edge only some pA are left.

The margins of section 3.4 come from a one-block sweep of lulvox_clkdet alone,
run by hand with plain ngspice and the kit's corner libraries from a deck
that is not kept in the project. The deck drives CLK at 10 MHz through
200 ohm, stops it low for 8 us and high for 8 us, and loads CLKGOOD with
5 fF. The trip is CLKGOOD
passing half of VDDD after the last edge, the threshold is the timer level
at that instant, the timer level is the highest over 2 us of running clock,
and the current is the mean VDDD current over those 2 us. The cases are given
in the next table.

=======  ========  =====  ====  ==========  ==========  =========  =======  ======
Process  Passives  VDDD   Temp  Trip, low   Trip, high  Threshold  Timer    VDDD
                   (V)    (C)   (us)        (us)        low/high   10 MHz   (uA)
=======  ========  =====  ====  ==========  ==========  =========  =======  ======
tt       typ       1.1    27    1.11        1.10        0.50/0.50  2.5 %    0.88
ss       wcs       0.95   -20   1.69        1.69        0.50/0.50  1.7 %    0.58
ff       bcs       1.3    85    0.65        0.62        0.50/0.48  4.3 %    1.54
ss       bcs       0.95   -20   0.85        0.85        0.51/0.51  3.3 %    0.87
ff       bcs       0.95   85    0.68        0.66        0.51/0.50  4.3 %    1.08
ss       wcs       0.95   85    1.33        1.33        0.51/0.50  2.1 %    0.71
ss       wcs       1.3    -20   1.66        1.65        0.50/0.50  1.6 %    0.80
ff       bcs       1.3    -20   0.83        0.81        0.50/0.49  3.3 %    1.25
sf       typ       0.95   -20   1.37        1.37        0.54/0.54  2.3 %    0.70
fs       typ       0.95   -20   1.12        1.13        0.47/0.47  2.2 %    0.70
sf       typ       1.3    85    1.03        0.99        0.52/0.51  2.9 %    1.20
fs       typ       1.3    85    0.88        0.85        0.47/0.46  2.9 %    1.20
ss       wcs       1.3    85    1.30        1.27        0.50/0.49  2.1 %    0.98
ff       wcs       0.95   -20   1.72        1.71        0.51/0.51  1.6 %    0.58
=======  ========  =====  ====  ==========  ==========  =========  =======  ======

The trip lies between 0.62 and 1.72 us in every case, 2.9 times inside the
5 us limit and 12 times the 50 ns that a running clock holds one level. The
threshold stays within 0.04 of half of VDDD, and N against P skew moves it
most, so the spread of the trip comes from the RC.

8.8 Sequencer logic and flow
----------------------------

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

``scripts/flow.sh`` runs the kit's stock ORFS flow on ihp-sg13g2 under
build/flow with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a
5 % derate and a 100 ns clock. EN, RESET_B and HOLD are false paths, for the
reasons of section 3.3. The next table gives the worst slack of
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

8.9 Power-up
------------

``benches/powerup.sp`` (``make powerup``) now feeds the macro as the
application does: the cell rises from 0 over 10 us behind 10 ohm, VDDO and
VDDD sit on it, and VDD comes through 47 ohm and 22 uF. The coupling
capacitor is fitted (1.04 nF, 160 us with Rb parallel to Rin), RESET_B and
EN rise at 12 us, and HOLD is strapped to 01. VDD-good rises when VDD reaches
0.95 of the cell, three filter time constants or about 3.1 ms after the cell,
and RUN 8194 clocks later, near 3.93 ms, so the run spans about 39600
clocks of the whole circuit. At the cost of the runs of section 9 that is
about ten hours on one core, and it was not run for this datasheet. What it
would show is covered in part by shorter runs:

* the vdd_good bench shows RUN low while VDD is under 0.95 of VDDD, and RUN
  rising after the full hold once it is good, at every corner (section 3.5);
* at the release VDD still rises by about 25 mV/ms (1.1 V cell), so VMID
  rises by about 10 mV/ms and IN lags it by the coupling time constant,
  about 1.6 mV, or 0.3 % of full scale, against the 11.7 mV of clock ripple
  that the earlier run found at RUN.

The earlier power-up run, with all three supplies ramped together and no
filter, gave RUN at 831.35 us, a peak receiver current of 209 uA and a mean of
69.8 uA over the first 20 clocks after RUN, with IN 11.7 mV from VMID at RUN
(core before the loop was closed around the bridge).

8.10 Crossings
--------------

Each block's shortest bench was run once at the crossings of the
specification's ranges that the sign-off corners do not cover.
``scripts/crossings.py`` (``make crossings``) ran every case on the schematic
of the core with the final DAC, between 00:53 and 02:24 UTC on 2026-12-23, and
wrote ``doc/crossings.csv``, which names the run folder and time of each
figure. Passives are bcs with ff and with ss at -20 C, wcs with ss at 85 C,
and typical with sf and fs. The block figures are given in the next table,
with the efficiency of the block-level output_stage bench at code 15.

============  =====  ====  ======  =========  ========  =======  =============  =============  ======
Crossing      V      C     Gain    PM int /   Settle    Dead     Gap A / B      Gap A / B      Eff.
                           (dB)    rep (deg)  (us)      ns,      code 0 (ps)    code 15 (ps)   (%)
                                                        code 15
============  =====  ====  ======  =========  ========  =======  =============  =============  ======
ss, bcs       0.95   -20   38.29   92.7/86.9  0.044     1.26     713/730        1187/1209      92.50
ff            0.95   85    36.46   83.2/75.8  0         0.60     376/380        585/589        93.88
ss, wcs       0.95   85    37.22   87.4/85.5  0.321     1.22     660/673        1163/1182      92.25
sf            0.95   -20   38.06   81.9/73.9  0.033     0.90     536/545        864/875        93.68
sf            0.95   85    37.12   85.3/79.5  0.079     0.82     498/505        792/794        93.39
sf            1.3    -20   38.17   65.3/54.3  0         0.38     231/231        370/368        95.62
sf            1.3    85    37.48   74.3/63.1  0         0.40     240/240        378/376        95.15
fs            0.95   -20   37.74   81.0/74.5  0.015     0.99     527/537        932/947        93.43
fs            0.95   85    36.72   84.2/80.3  0.064     0.90     495/503        851/863        93.17
fs            1.3    -20   37.83   64.3/54.5  0         0.40     228/230        392/396        95.43
fs            1.3    85    37.09   73.5/63.5  0         0.42     241/243        407/408        94.97
============  =====  ====  ======  =========  ========  =======  =============  =============  ======

Every figure meets its row. The replica's phase margin is lowest at 1.3 V and
-20 C (54 deg), where its gm is highest. The stability figures were taken
before that bench gained the extracted wire loads of its loop nodes, which
lowered the replica's margin by 0.6 to 0.8 deg at tt and fast. The whole-circuit efficiency at the
slow corner with the committed code 15 was 93.13 % in the same set of runs.

The density error at each crossing is given in the next table, with the count
of rising edges in the window in parentheses.

============  =====  ====  ===============  ===============  ===============
Crossing      V      C     -0.5 FS          0 FS             +0.5 FS
============  =====  ====  ===============  ===============  ===============
ss, bcs       0.95   -20   +0.0078 (35)     +0.0117 (57)     +0.0039 (55)
ff            0.95   85    +0.0078 (66)     +0.0078 (95)     +0.0078 (62)
ss, wcs       0.95   85    +0.0117 (46)     +0.0117 (60)     +0.0117 (61)
sf            0.95   -20                    0 (118)
sf            0.95   85                     +0.0039 (88)
sf            1.3    -20                    +0.0039 (127)
sf            1.3    85                     0 (128)
fs            0.95   -20                    not run
fs            0.95   85                     +0.0195 (78)
fs            1.3    -20                    +0.0078 (125)
fs            1.3    85                     +0.0078 (126)
============  =====  ====  ===============  ===============  ===============

The case fs at 0.95 V and -20 C did not run on the schematic, because ngspice
stopped at 20.7 us with "timestep too small" at the clock node (design notes
1.5). The case fs at 0.95 V and 85 C read +0.0195, one count inside the limit.
Both were run again on the extracted core (``signoff sim
signoff/crossings/lulvox_crossings.toml density`` of 2026-12-23, 02:48 UTC),
which gave +0.0078 (86 edges) and +0.0117 (62 edges). At low supply and high
temperature the loop runs in pairs at 0 FS, as at the slow corner, and the
X movement of the density budget is largest there.

8.11 Silence, speech levels and the supply cell
-----------------------------------------------

A coupling capacitor passes no DC, so at silence the loop settles where the
network at X balances with no current from the source. The density bench runs
DC-coupled at 0 FS, and its post step adds the shift that the source's mean
current would cause through Rb parallel to Rin (the lone rppd and rhigh units
of the deck give both at the corner). The model bench runs the source at rest
with the 10 nF capacitor fitted over five of its time constants after 4000
clocks, so that where the run starts cannot set the figure. The table below
gives both figures, the in-band noise and distortion at speech levels and the
receiver's figures at -6 dBFS, from the fresh-clone CI run of commit 5c845ef
(section 9).

======  =======  ======  =======  ======  ======  ====  ====  ========  ========  ==========
Corner  Coupled  Source  Silence  Floor   At      SNDR  SNDR  SNDR      Receiver  Receiver
        density  (nA)    model    (dBFS)  (dBFS)  (dB)  cell  filtered  (dB)      ideal (dB)
======  =======  ======  =======  ======  ======  ====  ====  ========  ========  ==========
tt      -0.0005  3.0     +0.0000  -63.5   -60     57.8  45.8  57.4      62.48     64.64
slow    -0.0015  7.2     +0.0014  -69.1   -50     53.3  45.4  53.0      60.73     63.34
fast    +0.0001  -0.7    +0.0011  -61.5   -50     62.0  45.9  61.0      63.43     65.36
sf      +0.0032  4.4     +0.0000  -63.6   -60     57.8  45.3  57.4      62.58     65.12
fs      -0.0006  3.6     +0.0004  -68.3   -50     57.7  46.4  57.0      61.68     64.08
======  =======  ======  =======  ======  ======  ====  ====  ========  ========  ==========

The SNDR columns judge the bitstream, which with the loop around the bridge
carries the correction of the output stage's errors, so it is no longer what
the listener hears. The receiver columns give the receiver current with
every supply on the 10 ohm cell and VDD through the filter, and with an
ideal output stage on ideal supplies. The first meets receiver_loop_sndr
(60 dB) at every corner since the balance follows the bridge's common mode
(design notes 9.14). Their difference is the receiver_loop_loss row, -1.9 to
-2.6 dB against -1 dB, missed at every corner: the ideal stage on the cell
and the filter loses about as much, so the loss left is the supply term
(design notes 9.9). The floor meets its -60 dBFS at every corner, -61.5
dBFS at fast (design notes 9.10 and 9.14).

The floor is the worst of the five tones at -60, -50, -40, -30 and -20 dBFS,
each 131072 clocks with the measurement of section 8.3, given as the level
less its SNDR. With X balanced, the loop idles at a density of one half in
the dead band that the integrator's finite gain opens around the 1010 pattern,
and a tone smaller than the band is followed only in part, so the floor rises
at the lowest levels (design notes 1.18).

X rests at the trip point, about 0.41 VDD, while behind Cc the source holds
IN, so a change of VDD acts as an input. The supply_step bench runs the core
alone with the source held at its rest level and steps VDD by 100 mV toward
1.1 V at clock 300. It counts the bitstream over clocks 32 to 287 and 332 to
587 and gives the input change that would move the density as much, per volt
of supply. The model takes every level of the core in proportion to its
supply, which gives about -0.41 V/V, and the transistors give -0.40 to -0.51
V/V in the run below.

The next table gives the supply_step bench in the fresh-clone CI run of commit 5c845ef, where the
project row supply_rejection holds it at 5 dB or more.

======  =========  ======  ======  ===========  ==============
Corner  Step (mV)  Before  After   Input (V/V)  Rejection (dB)
======  =========  ======  ======  ===========  ==============
tt      -100       0.5039  0.5508  -0.469       6.6
slow    +100       0.5000  0.4531  -0.405       7.9
fast    -100       0.5000  0.5430  -0.508       5.9
sf      -100       0.5039  0.5508  -0.469       6.6
fs      -100       0.5039  0.5469  -0.430       7.3
======  =========  ======  ======  ===========  ==============

With all three supplies on one zinc-air cell of 10 ohm, the bridge's supply
current carries the receiver current with the polarity of Q. At -6 dBFS its
second harmonic is about 0.28 mA, which moves VDD by 2.8 mV and reaches the
bitstream as an input of about -0.41 of that, so the model's SNDR falls under
the specification's 50 dB at every corner (sndr_cell_db above). The macro
cannot reject this ripple, because the source behind Cc is referred to ground
and X to VDD, so the application filters the core supply:

* VDDO and VDDD connect to the cell directly.
* VDD connects to the cell through 47 ohm, with 22 uF from the VDD pin to
  VSS (a 1 ms time constant). The core's 25 uA drops 1.2 mV across the
  resistor.
* The ripple on the VDD pin must stay below 0.8 mV peak at audio
  frequencies. The filter brings the 2.8 mV of the cell's second harmonic
  at 2 kHz to 0.22 mV.

The limit comes from ``make cell-sweep``, which runs the -6 dBFS tone with
every supply on a cell of 0 to 10 ohm and the core supply taken from the cell
directly, with the model parameters of the fresh-clone CI run of commit
5c845ef copied into build/model_runs (``doc/cell_sweep.csv``, written by that
target). The sndr row's 50 dB holds at every corner up to 5 ohm. Before the
balance on the bridge's common mode it held up to 3 ohm, whose second
harmonic on VDD is about 0.8 mV peak by the estimate above, and the ripple
rule above keeps that margin. The SNDR in the next table is in dB.

==========  ======  ======  ======  ======  ======
Cell (ohm)  tt      slow    fast    sf      fs
==========  ======  ======  ======  ======  ======
0           57.84   53.26   61.96   57.85   57.70
1           57.11   53.26   60.80   57.00   57.38
2           55.92   52.88   57.85   55.50   56.24
3           54.31   52.11   55.36   53.79   54.72
5           51.15   50.07   51.68   50.60   51.86
10          45.79   45.43   45.94   45.29   46.41
==========  ======  ======  ======  ======  ======

The model runs the same -6 dBFS tone with the core supply through that
filter (sndr_filtered_db above), and the project row sndr_filtered holds it
at 50 dB at every corner.

PGND, the return of the latch, drivers and bridge, joins VSS off the macro
beside the source's reference. A resistance shared by the two grounds and
the source's reference lifts the core by the cell's current and enters as an
input. ``make ground-sweep`` runs the receiver figure of the table above at
shared resistances of 0 to 1 ohm with the same model parameters
(``doc/ground_sweep.csv``, receiver SNDR in dB):

==============  ======  ======  ======  ======  ======
Shared (ohm)    tt      slow    fast    sf      fs
==============  ======  ======  ======  ======  ======
0               62.48   60.73   63.43   62.58   61.68
0.1             62.11   60.41   63.21   62.46   61.31
0.2             61.75   59.49   63.17   62.22   60.58
0.3             61.54   58.83   62.77   61.77   60.27
0.5             60.47   57.84   61.66   60.87   59.03
0.7             59.07   56.72   60.44   59.58   58.01
1               57.62   55.27   59.01   58.04   56.47
==============  ======  ======  ======  ======  ======

The receiver row's 60 dB holds at every corner up to 0.1 ohm of shared
resistance, and at slow, the corner that sets it, not at 0.2 ohm (59.49 dB),
so the largest shared resistance for which the receiver row holds is 0.1
ohm, at the steps swept. The loss row is missed at every corner and
resistance (-1.9 to -8.1 dB). Each 0.1 ohm costs 0.1 to 0.9 dB. The
application therefore joins PGND and VSS at the source's reference with no
common path, and at most 0.1 ohm.

9. Verification status
======================

The following was run for this datasheet:

* ``bash .ci/run`` in a fresh clone of commit 60cef44, beside the shared
  folder so that the lock was compared, with an empty HOME, as the last run:
  ``signoff run`` on signoff/lulvox.toml (tt, slow, fast, sf and fs, 8
  mismatch samples of the density at tt, and the planted Rin, replica and
  hold-counter faults) and on signoff/lulvox_core.toml (drc, lvs, pex, the
  quiescent row and the planted layout slip), and ``make test``. It exited
  0 in 104.8 minutes on 8 cores (6285 s from the start of .ci/run to its
  end), over the 60 minutes aimed at and inside the 120-minute cap; the
  sign-off of signoff/lulvox.toml took 5958 s for its rows and 320 s for its
  faults. signoff/lulvox.toml ended in SIGNOFF OPEN, with the lock compared,
  every failure on ``signoff/pending`` and every fault caught,
  signoff/lulvox_core.toml in SIGNOFF PASS, and ``make test`` passed 411
  tests. Its results table equals, figure for figure, those of the same
  runs on commits 671f828 (3726 s) and 5c845ef (3703 s), from which the
  figures of sections 5, 6.3 (noise), 8.1, 8.3 and 8.11 were taken. The
  commits after 671f828 change documents, the run table and
  ``signoff/pending`` only, so its decks are those of 671f828, with the
  same runs and clocks; they took 753.5 CPU minutes of ngspice against
  450.4, from 1.34 times (model) to 2.26 times (clock_loss) by bench. The
  cause of the slower runs on this machine was not looked into. A run of
  the same commit in a clone under /tmp, where the lock was not compared,
  exited 0 in 82.7 minutes (4961 s) earlier that day, with the same three
  rows missed at the same worst values and every fault caught;
* ``make ground-sweep`` and ``make cell-sweep`` (section 8.11) with the
  model parameters of that CI run copied into build/model_runs, and ``make
  core-parts`` (section 4), whose figures equal those of the table there,
  on commit 63e1224, whose circuits and model are those of 5c845ef;
* the sign-off run of commit 7129075 and the fresh-clone CI run of 6319dcd,
  before the balance on the bridge's common mode, for the figures that
  name them (design notes 9.9 and 9.11);
* while designing, one bench at one corner at a time, as named where each
  figure is given (design notes 9).

The commit after 60cef44 changes documents, the run table and
``signoff/pending`` only; CI was not run on it.

The run table below lists every transistor run of the CI run: bench, corners,
runs, clocks simulated in each run and the CPU minutes that ngspice's own
``rusage all`` reports in the run's logs (``python3 scripts/run_table.py``,
which writes ``doc/run_table.rst``). Command benches count every deck that
their command ran; the model's own runs in Icarus are not counted. The
silence bench reads the model bench's characterisation of its corner and
runs no transistor deck of its own, so it stands in the table only under the
planted faults, whose patched cores it characterises itself.

.. include:: run_table.rst

The following was not run on the core as now drawn and stands as made on an
earlier core, with its run named where its figures are given:

* ``make trim-sweep`` at every corner (section 8.5); the trim search bench of
  the CI run covers tt;
* the crossings of section 8.10;
* ``make spectrum`` and ``make sndr-sweep`` (section 8.4);
* ``make powerup`` with the application filter (section 8.9), about ten
  hours on one core; it stands in ``signoff/pending``;
* the receiver bench (section 8.5), whose row was retired; ``make
  receiver-open`` runs it.

The cases below are not covered by any run:

* supply and ground impedance shared by the core and the bridge within one
  run of the transistors, since the benches feed each supply from its own
  source; the loop model's cell and ground runs stand in for it (section
  8.11);
* the sequencer's netlist at 0.95 V, below the kit's slow Liberty corner
  (row 30 of the review);
* the VDD-good detector with mismatch inside a whole-circuit run other than
  the density mismatch samples; its own Monte Carlo (design notes 9.8) ran
  the detector alone.

``signoff/pending`` holds these rows: receiver_loop_loss (every corner,
-1.9 to -2.6 dB against -1 dB), with three attempts recorded; model_edges at
0 FS at tt and sf, with four earlier attempts; and vdd_good_current (1.9 uA
against 0.5 uA), with two attempts recorded, each of which met the budget but
cost more elsewhere. It also holds three parts not built: CI within 60
minutes, the filtered power-up run and the second-order mode.
