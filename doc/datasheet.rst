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

The modulator core (replica, integrator, comparator with its flip-flop, DAC) is
drawn as one cell, lulvox_core, and signed off on its extracted netlist. The
non-overlap generator, the bridge and the run gate stay schematic.

2. Pins
=======

The macro has the pins below. All three supplies come from the cell at the
same voltage.

=========  =========  ========================================================
Pin        Direction  Function
=========  =========  ========================================================
IN         input      Audio input after the external coupling capacitor
VMID       output     Input bias from the replica, the DAC's balance point
CLK        input      10 MHz clock
RESET_B    input      Flip-flop reset, active low, also turns the bridge off
EN         input      Enable of the output stage, qualified by RESET_B
TRIM3..0   input      Dead-time code, 0 is the shortest
BS         output     PDM bitstream (flip-flop Q)
OUTP/OUTN  output     H-bridge outputs to the receiver
VDD        supply     Modulator core (replica, integrator, comparator, DAC)
VDDO       supply     Non-overlap generator, gate drivers and bridge
VDDD       supply     Run gate, and later the sequencer
VSS        ground     Common ground
=========  =========  ========================================================

3. Operation
============

3.1 Modulator
-------------

The integrator inverter's input X is the virtual ground. The input current
flows through Rin (10 rppd units of 18.18 kohm) from IN, and the DAC current
through its own resistors from the DAC inverter, which inverts Q. A 5 pF
cap_cmim in series with one rppd unit (Rz) runs from X to the output and
integrates the sum. Three inverters slice the integrator output, and the kit
flip-flop sg13g2_dfrbp_1 samples it on the rising clock edge.

The inverter trips at r = 0.41 of the supply at tt, slow and fast rather than
at one half, because only a trip ratio near 0.41 stays flat from the slow to
the fast corner with channels long enough for the gain. The DAC's two sides
are unequal to match. The low side is Rdac (9 units) and the high side adds Rp
(4 units) in series with the DAC's PMOS, so both sides add to 22 units and the
full scale is

    FS = Rin VDD / (Rdac + Rdac + Rp) = 0.4545 VDD

The density of Q is D = 0.5 + x / (2 FS) for an input x above the rest level
of IN. The rest level is VMID, which the replica sets at the DAC's balance
point rather than at the trip point. The replica is a half-width copy of the
integrator inverter. Its input GATE sits at the trip point Vt, with 10 units
from VMID, 26 units to VDD and 18 units to VSS, so that

    (VMID - Vt) / 10 = Vt / 18 - (VDD - Vt) / 26

which is the current that cancels the DAC's mean at a density of one half for
any trip point. At tt VMID lies within 3 mV of Vt. At sf and fs, where N and P
move apart, VMID moves 17 to 23 mV away from Vt and the density stays centred.
The network draws 1.4 uA.

Rz cancels the zero that the feedforward through C would put at gm / (2 pi C),
below the clock, so OUT no longer jumps the wrong way at a DAC edge. At
+-0.5 FS the loop then gives the 0111 and 1000 patterns of a first-order loop
at every corner but slow, and at 0 FS 75 to 128 rising edges in 256 clocks at tt, sf,
fs and fast, against 128 for 1010. The slow corner still runs in pairs.
Rz is 18.2 kohm, near 1/gm at slow and above it at tt and fast, where the
small residual step goes the right way.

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

3.3 Reset, power-up and trim rules
----------------------------------

RUN is EN AND RESET_B, from a kit AND gate on VDDD. RESET_B low holds Q low,
and without the gate one bridge diagonal would stay on for as long as reset is
held. With the gate, every switch is off within 2.3 ns of RESET_B falling at
every corner (section 6.4).

The sequencer is not built yet. Two rules bind the parts still to be built.
First, RUN must stay low for at least five time constants of the input
coupling capacitor with Rb (1 Mohm) parallel to Rin, or IN must be precharged
to VMID during the hold. A 100 Hz input corner gives a time constant of
1.6 ms, far above the planned 128-clock hold, and a bridge started with IN far
below VMID drives the receiver with full DC. Second, the trim procedure must
run every code from the same reset with the same bitstream and read the VDDO
current no earlier than 200 clocks after RUN, because the coil's time constant
is 21 clocks. On the tester each code is averaged over at least 10 ms.

4. Block design
===============

The table below gives the main devices of each block. Every rppd unit of the
core is 1 um by 70.5 um, so that every ratio of the loop is a count of one
unit.

==================  ==========================================================
Block               Devices
==================  ==========================================================
lulvox_integrator   Inverter of 6 NMOS 0.8/6 um and 6 PMOS 2.1/7 um, 7.6 uA
                    at tt. Rin 10 units, Rdac 9 units, Rz 1 unit, C 5 pF.
                    Rb 1 Mohm to VMID, five rhigh units of 0.5/62 um
lulvox_replica      3 + 3 of the integrator's unit devices, balance network
                    of 10, 26 and 18 units, 2 pF decoupling
lulvox_comparator   First stage 2 + 2 integrator units, then 0.3/1 and
                    0.3/0.13 um inverters into sg13g2_dfrbp_1
lulvox_dac          NMOS 2/0.13 um, PMOS 4/0.13 um, Rp of 4 units on the
                    PMOS side with a 0.27 pF speed-up cap_cmim across it
lulvox_core         The four blocks above, the drawn cell
lulvox_nog          NAND of Q and RUN, 3-input NOR with 7 um PMOS stack, banks
                    of 1 to 8 units of 6.6 fF, drivers tapered by about 4
lulvox_bridge       P switches 288/0.13 um (48 fingers), N switches 88/0.13 um
                    (22 fingers), 0.4 pF wire estimate per output
lulvox (top)        lulvox_core, sg13g2_and2_1 run gate, lulvox_nog,
                    lulvox_bridge
==================  ==========================================================

5. Layout
=========

lulvox_core is drawn by ``scripts/draw_core.py`` (``make layout``) from the
kit's PCells and the kit's flip-flop layout, and ``make layout-plot`` writes
the picture below. The cell is 130.3 um by 172.3 um
(22456 um2).

* The integrator (6 + 6), replica (3 + 3) and comparator first-stage (2 + 2)
  units form one common-centroid row of each device type, in the order
  I R I C I R I C I R I, with a dummy at each end whose gate is tied to its
  source rail.
* The 78 rppd units of Rin, Rdac, Rz, Rp and the replica network stand in one
  row at a 1.36 um pitch, interleaved so that the centroid of every chain lies
  on the centre of the row (Rdac within 0.06 of a column), with two dummy units
  at each end tied to VSS. The five rhigh units of Rb stand beside the row.
* The three cap_cmim (VMID decoupling, integrating C, DAC speed-up) sit above
  the devices, each top plate reached by a TopMetal1 tab and a Metal5
  island.
* A ptap row runs under the NMOS row and the resistor row, and an ntap row
  under the VDD rail. The rails are 1.6 um Metal1 with 1.2 um Metal3 risers.

The table below gives the sign-off of the drawn core, from
``signoff run signoff/lulvox_core.toml`` in the CI run of 2026-12-23.

==================================  ==========================================
Check                               Result
==================================  ==========================================
DRC (kit KLayout deck)              no violation
LVS (Magic and Netgen)              match, devices, ports and port order
PEX (capacitance only)              1402 fF of wiring
Quiescent current, tt, extracted    17.5 uA, limit 30 uA (see below)
Planted layout slip                 caught by LVS
==================================  ==========================================

The quiescent current is from ``signoff sim signoff/lulvox_core.toml
core_quiescent`` after the CI run, once its bench took the input level from the
same operating points as the other benches. The CI run gave 17.9 uA with VMID
read while VIN sat at 0.5 V.

.. image:: plots/core_layout.png

The stability bench must open the integrator and replica loops, which close
inside the drawn cell, so it builds both blocks from their own inner
subcircuits with a probe at each inverter gate, and adds the extracted wire
capacitance of the loop nodes (X 69 fF, OUT 74 fF, GATE 65 fF, VMID 62 fF).
Its rows therefore come from the schematic. Every other row that involves the core simulates the extracted
netlist.

6. Characteristics
==================

6.1 Sign-off rows
-----------------

The table below gives the worst value of each row at each corner, from
``signoff run signoff/lulvox.toml`` in the final CI run of 2026-12-23 on a
fresh clone. The corners are tt (1.1 V, 27 C), slow (ss, 0.95 V, -20 C, wcs
passives), fast (ff, 1.3 V, 85 C, bcs passives), and sf and fs (1.1 V, 27 C,
typical passives). The last column gives the netlists that each row's runs
simulated. The density error is counted over 256 clocks, so it moves in steps
of 1/256. Rows with no value stand in ``signoff/pending``.

.. include:: results.rst

The density runs printed 33 to 128 rising edges in the window (64 at -0.5 FS
and 75 at 0 FS at tt), and the 8 mismatch samples at 0 FS read -0.0039 to 0.
The planted Rin fault (11 units, drawn and netlisted alike) moved the density
error at tt to +0.0234 at -0.5 FS and -0.0234 at +0.5 FS, one count past the
limit at both inputs, and the density_typical row caught it.

.. image:: plots/density_error.png

.. image:: plots/integrator_transfer.png

6.2 Density budget
------------------

The density budget shares the 0.02 limit between the sources below. A bound
is the largest share that the named run or calculation allows at any corner.

===========================================  ========  ======================
Source                                       Bound     Note
===========================================  ========  ======================
Balance point, replica against integrator    0.005     replica output current
                                                       over gm, sf and fs
Replica against integrator, mismatch         0.004     common-centroid row
256-clock window                             0.004     one count
X movement with unequal DAC sides            0.008     I / gm against 9 and
                                                       13 units, slow
DAC high side settling at 1010               0.002     with the speed-up
                                                       cap (design notes
                                                       1.11)
Finite-gain leak                             0.0025    INT anywhere in its
                                                       swing, 36.6 dB
Resistor ratio, source, DAC on-resistance    0.002
Comparator offset through the gain           0.0005
===========================================  ========  ======================

The bounds sum to 0.028, more than the limit, because they do not all meet
at one corner and input. The X movement is largest at slow, where the
balance-point error is smallest, and the leak bound takes INT at the end of
its swing, where it spends little time. The density rows at every corner are
the measure of the sum.

6.3 Output stage and trim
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

The block-level bench output_stage drives the latch and bridge from the kit
flip-flop with a fixed 0111 bitstream, every code from the same reset, and
reads 200 clocks after 200. ``make trim-sweep`` of 2026-12-22 gave the curve
below at tt. The VDDO current falls by about 0.18 uA a code from 574.0 uA at
code 0 to 571.2 uA at code 15, so code 15 is committed. The same bench gave
94.6 % at tt, 92.4 % at slow and 95.1 % at fast at code 15. The output stage
has not changed since that sweep.

.. image:: plots/trim_sweep.png

The dead time and the smallest gap of a leg, from the nog_gap bench with a
01010011 pattern (runs of 2026-12-22), are given in the next table.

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

6.4 Reset
---------

The reset bench runs the whole circuit at +0.5 FS, asserts RESET_B after 80
clocks of running loop and holds it for 40 clocks. The figures are the time
until the last of the four switches is off, in clocks, and the mean receiver
current over the last 1 us. The rows reset_off_clocks (at most 2 clocks) and
reset_load_ua (at most 10 uA) hold them at every corner (section 6.1). The
coil current empties through the switches' body diodes in about 0.5 us.

6.5 Crossings
-------------

Each block's shortest bench was run once at the crossings of the
specification's ranges that the sign-off corners do not cover.
``scripts/crossings.py`` (``make crossings``) ran every case on the schematic
of the core with the final DAC, between 00:53 and 02:24 UTC on 2026-12-23, and
wrote ``doc/crossings.csv``, which names the run folder and time of each
figure. Passives are bcs with ff and with ss at -20 C, wcs with ss at 85 C,
and typical with sf and fs. The block figures are given in the next table,
with the efficiency of the block-level output_stage bench at code 15.

============  =====  ====  ======  =========  ========  ======  =============  =============  ======
Crossing      V      C     Gain    PM int /   Settle    Dead    Gap A / B      Gap A / B      Eff.
                           (dB)    rep (deg)  (us)      ns,     code 0 (ps)    code 15 (ps)   (%)
                                                        code 15
============  =====  ====  ======  =========  ========  ======  =============  =============  ======
ss, bcs       0.95   -20   38.29   92.7/86.9  0.044     1.26    713/730        1187/1209      92.50
ff            0.95   85    36.46   83.2/75.8  0         0.60    376/380        585/589        93.88
ss, wcs       0.95   85    37.22   87.4/85.5  0.321     1.22    660/673        1163/1182      92.25
sf            0.95   -20   38.06   81.9/73.9  0.033     0.90    536/545        864/875        93.68
sf            0.95   85    37.12   85.3/79.5  0.079     0.82    498/505        792/794        93.39
sf            1.3    -20   38.17   65.3/54.3  0         0.38    231/231        370/368        95.62
sf            1.3    85    37.48   74.3/63.1  0         0.40    240/240        378/376        95.15
fs            0.95   -20   37.74   81.0/74.5  0.015     0.99    527/537        932/947        93.43
fs            0.95   85    36.72   84.2/80.3  0.064     0.90    495/503        851/863        93.17
fs            1.3    -20   37.83   64.3/54.5  0         0.40    228/230        392/396        95.43
fs            1.3    85    37.09   73.5/63.5  0         0.42    241/243        407/408        94.97
============  =====  ====  ======  =========  ========  ======  =============  =============  ======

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

7. Verification status
======================

The following was run for this datasheet:

* ``signoff run`` on signoff/lulvox.toml (tt, slow, fast, sf and fs, 8
  mismatch samples of the density at tt, and the planted Rin fault) and on
  signoff/lulvox_core.toml (drc, lvs, pex, the quiescent row and the planted
  layout slip), in the run named in section 6.1;
* ``make test``, the known-answer tests of the bench measurements in
  ``lulvox/measure.py``, ``lulvox/blocks.py`` and ``lulvox/output_stage.py``;
* the crossings of section 6.5, and the bridge_ron bench at every corner.

The following was not run or not built. Each item stands in
``signoff/pending``:

* the real-number loop model, its SNDR rows and the agreement bench;
* the sequencer, its bench, its flow and the power-up run with the coupling
  capacitor fitted;
* the production trim procedure and its code row;
* the integrator fault, which needs the model, and the sequencer fault.

The final CI run of 2026-12-23 took 35 minutes on 8 cores, over the 30 minutes
aimed at. The whole-circuit transients on the extracted core take most of it.
