.. ----------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

===================
Lulvox design notes
===================

Each note gives a failure met while designing, its cause and its fix. The
figures come from ngspice runs of the named bench or of a one-block sweep.

1. Modulator core
=================

1.1 Trip ratio moves with the corner
------------------------------------

An integrator inverter sized for a trip point of VDD/2 at tt tripped at 0.477
VDD at the slow corner and 0.535 VDD at the fast one (DC sweep of one inverter,
Wn = 0.5 um, L = 2 um). The density is 1 - r for a trip ratio r with a single
Rdac, so the loop would have been 0.03 off at both ends. For every pair of
channel lengths there is a PMOS width at which r is equal at slow and fast, but
that r lies near 0.41 for channels long enough for 36 dB at fast, never at 0.5.

Fix: the inverter is sized for a flat trip ratio (0.406 tt, 0.408 slow, 0.412
fast), and the offset is nulled by resistor ratios. The DAC has 4 rppd units in
series with its PMOS, so its high side is 13 units and its low side 9. The
balance then falls at r = 9/22 = 0.409, and the full scale stays at 0.4545 VDD
because the two sides add to 22 units against 10 for Rin. The replica stays a
true half-width copy.

The null tracked process only where N and P moved together. At sf and fs the
trip ratio is 0.428 and 0.385, about 0.02 from the null, which note 1.8 repairs.

1.2 Wider NMOS units spread the trip ratio
------------------------------------------

With 1.35 um NMOS units the trip-ratio spread over slow and fast grew from
0.004 to 0.009, because the narrow-width shift of the NMOS threshold helps to
match the PMOS temperature and supply behaviour. The integrator uses six units
of 0.8/6 um NMOS and 2.1/7 um PMOS, which gives 7.6 uA at tt.

1.3 DAC step against integrator transconductance
------------------------------------------------

This note describes the first circuit. Note 1.10 removes the OUT jump.

The DAC current (2.75 uA) against the inverter's 107 uS (tt) or 60 uS (slow)
moves X by 30 to 40 mV with the DAC state, so OUT jumps 70 to 80 mV at each DAC
edge against a 46 mV integration step. The loop then runs in runs of ones and
zeros (111000) and INT swings about 190 mV peak to peak. With the unequal DAC
sides the X movement also shifts the null slightly. The density rows are met,
but the errors reach 0.016 at slow. Three attempts were recorded: the design as
built (errors above), C halved to 2.5 pF (worse, -0.022 at fast), and 1.5 times
the integrator current (+0.005 at slow, but over the current budget once the
replica and comparator follow). The design keeps the budgeted current.

1.4 Gain bench with no crossing
-------------------------------

With the DAC held at VDD the divider keeps X above 0.43 VDD, above the trip
point, so OUT never equals X over a sweep of IN from 0 to VDD. The first gain
bench held Q high with a bench source, so the DAC sat at VSS. Once the bench
drives the whole lulvox_core, Q comes from the kit flip-flop and is held low by
reset, so the sweep of IN starts at -0.5 V, where X passes the trip point at
every corner (note 1.12).

1.5 Whole-circuit transients stop with "timestep too small"
-----------------------------------------------------------

Five of eight mismatch samples of the density bench stopped with "timestep too
small" with the gear method at reltol 1e-4, at nodes IN and CLK at random
times. The trapezoidal method, looser abstol and vntol, a larger itl4 and bench
capacitors on IN and CLK each cleared some runs and failed others, and the
failures stayed when the rppd and rhigh units were replaced by ideal resistors
for a test, so the kit's resistor model is not the cause. Gear with trtol 1
ran every case tried, and one mismatch sample of the full sign-off still
stopped at VDDO. Gear at reltol 1e-4 with trtol 1 and rshunt 1e11 (100 Gohm
on every node, a few pA) ran every run of the sign-off. A whole-circuit run
then takes 100 to 150 s on one core, over the planned 90 s.

The same failure came back once in the crossings, at fs, 0.95 V and -20 C on
the schematic core, at the clock node after 207 clocks. The same case on the
extracted core ran through. No setting was changed for it.

1.6 Equal time stamps in the data
---------------------------------

With gear's short steps, two time points printed at nine digits came out equal,
and the measurement refused the file ("time does not rise"). The benches write
fifteen digits.

1.7 Hold inductor in a transient
--------------------------------

The stability bench's 1 GH inductor from OUT to X stops a transient at t = 0.
It is used in the DC and AC analyses only.

1.8 Resistor null at the skewed corners
---------------------------------------

A density of one half at 0 FS needs the mean DAC current to vanish, which the
unit ratios of note 1.1 give only at a trip ratio of 9/22. At sf and fs the
trip ratio moves by about 0.02, worth -0.019 and +0.025 of density at 0 FS.

Fix: IN is biased at the DAC's balance point rather than at the trip point.
The replica inverter's input GATE gets 10 units from VMID, 26 units to VDD and
18 to VSS, so GATE rests at the trip point Vt and
(VMID - Vt)/10 = Vt/18 - (VDD - Vt)/26. The input current through Rin then
cancels the DAC's mean at a density of one half at any trip point. The network
draws 1.4 uA, and the replica loop keeps 67 deg of phase margin at tt
(stability bench).

1.9 Equal DAC sides with the balance network
--------------------------------------------

With the balance network the DAC no longer needs unequal sides, so 11 units a
side without Rp was tried, with a 5/11/11 network. VMID then sits 80 mV below
the trip point, and the replica inverter must sink the 0.9 uA that the
feedback resistor carries. Its input moves by I/gm, 17 mV at tt, and the density
was off by +0.023 to +0.047 at every corner. These figures come from ngspice
runs of the core alone with the density bench's stimulus, made while
designing and not kept, as do those of notes 1.10 and 1.11. The 13/9 sides
with Rp were kept, where VMID stays within 25 mV of the
trip point and the replica's output current stays under 0.15 uA.

1.10 Zero-nulling resistor
--------------------------

The feedforward through C moved OUT the wrong way by I/gm at each DAC edge
(note 1.3), so the loop ran in pairs (1100 at 0 FS and tt, 32 rising edges
in 256 clocks at +0.5 FS). One rppd unit (18.2 kohm) in series with C, near
1/gm at slow and above it at tt and fast, removes that jump. The core alone
then gave 114 to 125 rising edges at 0 FS at tt, sf, fs and fast, and 61 to
65 at +-0.5 FS, close to the 128 and 64 of a first-order loop. The slow corner
still runs in pairs at 0 FS (63 edges), because there 1/gm is nearest the
resistor and INT swings least. With the DAC's speed-up capacitor (note 1.11)
and the extracted core, the CI run of 2026-12-23 gave 60 to 66 edges at
+-0.5 FS except at slow (33 to 60), and 75 (tt), 100 (sf), 128 (fs), 125
(fast) and 56 (slow) at 0 FS.

The loop model later showed that a single unit costs SNDR, and Rz became four
units in parallel (note 4.2.1), which brings the pairs back at +-0.5 FS.

1.11 DAC high side settles slowly
---------------------------------

The four Rp units sit between the DAC PMOS and the DAC node, so on the high
side the node and the 9 units of Rdac charge through 73 kohm, while the low
side discharges through the NMOS alone. Each rppd unit has about 10 fF to the
substrate, and the high level arrives about 2.8 ns late. With X held at its
trip point by a source in a bench of the DAC and Rdac alone, the mean DAC current moved by -0.070 to -0.095 uA
between a static and a 1010 pattern over the corners, worth -0.013 to -0.017
of density at 0 FS, where a first-order loop toggles every clock. The whole
circuit with the extracted core read -0.0195 at sf and 0 FS, one count from
the limit.

Fix: a 0.27 pF cap_cmim across Rp, sized so that Rp Cs equals the time
constant of the DAC node, makes both edges equally fast. The pattern error is
then between -0.002 and +0.012 uA at tt, slow, fast and fs (0.002 of density).
A sweep of Cs at sf gave -0.081 uA with no capacitor, -0.052 at 96 fF,
-0.017 at 216 fF and +0.004 at 294 fF. Equal DAC sides would avoid the error
too, at the cost of note 1.9.

1.12 Integrator gain from the drawn core
----------------------------------------

The integrator gain row must come from the extracted core, so the gain bench
drives lulvox_core with its clock stopped and reset held. The DAC then sits at
VDD and X stays above the trip point unless IN goes below ground, so IN is
swept from -0.5 V to VDD. The gain is read where OUT equals X, as before.

1.13 Input level against a moving VMID
--------------------------------------

A bench that forces IN to a DC level drives x / Rb into VMID, and VMID's
output resistance of about 31 kohm (1/gm of the replica over its 0.51 feedback
factor) moves the pin by 3 % of x. Behind a coupling capacitor IN rests at
VMID with no current in Rb, so the benches take the rest level from an
operating point with VIN on VMID and apply x on top of it. The run log prints
the input against the rest level and against the moved pin (0.5 and 0.485 FS
at +0.5 FS, tt).

1.14 Probe names in the extracted core
--------------------------------------

signoff rewrites a bench's probe of an inner net to the extracted netlist's
flat name, so v(xdut.xint.x) is written to the data file as
v(xdut.xint_x), and the gain measurement found no X column on the drawn
core. The measurement now takes exactly one of the two names and fails on
none or both.

1.15 Operating-point vectors do not survive the next point
-----------------------------------------------------------

The first shared input-level block kept the rest level of VMID in a vector
and read it after the next operating point, which had replaced the plot, so
every whole-circuit bench stopped with "vector is not available". The rest
level now rides in a control variable, and VIN is read back from its source.

1.16 Density behind the coupling capacitor
-------------------------------------------

With the balance network of note 1.8 the current that cancels the DAC's
imbalance flowed from VMID through Rin. A coupling capacitor passes no DC, so
that current had to come through Rb, and only Rin / (Rin + Rb + r_vmid), about
15 %, of it flowed. The DC-coupled benches forced IN through 1 kohm and never
saw it. The loop model with Cc fitted read +0.023 of density at fs, with
about 0.1 mA of DC in the receiver, and the error followed rhigh's spread and
temperature coefficient.

Fix: the balance current reaches X through its own resistor Rbal from the
replica's output BAL, and Rb biases IN from a node at the trip point (note
1.22). Rx (24 narrow units) from X to VSS takes most of the
DAC's imbalance, so BAL supplies only what the trip point's spread leaves. The
replica became a full-width copy whose input sees an exact copy of the DC
network of X, which halves its I/gm offset. The DC-coupled density bench now
also prints the density that a coupled input settles to, from the source's
mean current through Rb parallel to Rin, and the density_coupled rows judge
it. On the schematic at fs it read 0.0022 against 0.023 before.

1.17 DAC charge that depends on the bits before it
---------------------------------------------------

The high side of the DAC settled through Rp and Rdac's substrate capacitance,
so the charge that it delivered in a clock depended on the bit pattern before
it, and the loop model with each corner's parameters gave an in-band noise and
distortion of -37 to -57 dBFS at some speech levels. The speed-up capacitor of
note 1.11 matched the two edges only in the mean.

Fix: the DAC inverter drives X from both rails through the same 11 units, with
no Rp and no speed-up capacitor. Both edges then see one network, so the
charge of a clock is a linear function of the bits, which the loop filters in
band like any input. The unequal sides that note 1.9 kept are no longer
needed, because the balance no longer passes through VMID. The model of the
high side's shortfall was taken out with them.

1.18 Dead band of the idle pattern at small levels
--------------------------------------------------

The first drawing of note 1.16 had Rbal of 10 wide units (182 kohm). The loop
model of the extracted core at tt then gave -58.6 dBFS of noise and
distortion for a tone at -60 dBFS, with spurs at the second harmonic 3 dB
below the tone. With X balanced exactly, the loop sits at a density of one
half in the dead band that the finite-gain leak opens around the 1010 pattern,
and a tone smaller than the band is not followed. The leak grows with the
conductance at X, which Rbal and Rx had raised by 63 %. The same model with a
density offset of 0.002 gave -66 dBFS or better at every level, which is how
the earlier network's offsets had hidden the band, and with the gain raised
twofold -63.6 dBFS.

Fix: Rbal and its copy RF are 20 narrow units (727 kohm). They carry only the
residual current, so their matching matters little. On the model, with the
balance branch at 397 kohm and its current unchanged, the floor moved to
-61.9 dBFS, and the redrawn core gave -65.2 dBFS at tt.

1.19 Zero-nulling resistor with the symmetric DAC
-------------------------------------------------

With the DAC of note 1.17 the four units of Rz chosen in note 4.2.1 were no
longer best. The loop model of the extracted core at each corner, with Rz
scaled to one, two and three units, gave a worst-case SNDR of 63.8, 59.7 and
57.5 dB against 58.8 dB for four units. Rz is one unit again, and its planted
fault, one unit where the design had four, no longer applies. It was replaced
by a replica network without its copy of Rx.

1.20 VMID in the operating point is not its rest level
-------------------------------------------------------

The benches took the rest level of IN from an operating point with Q held low
by reset. The DAC held high sends far more current to BAL than the running
loop, and the replica answers by moving VMID, 7 mV away from its rest at tt.
The density bench's 0 FS was off by that much, 0.008 of density, and the loop
model's VMID by the same.

Fix: the benches first took VMID with BS held high and then low through a
10 ohm override of the flip-flop's output and used the mean. Once VMID came
from its own trip-point reference (note 1.22), the DAC's state no longer
moved it, and the benches went back to one operating point with no override.
The model fits VMID and the balance branch against the currents of Rb and BAL
over two network sweeps, one with the DAC held low, and takes them at the
rest point. The DAC-low sweep starts IN at 0.2 V, because from -0.4 V it drove
X below ground, where the DAC fit refused it.

1.21 Supply step bench stopped with "timestep too small"
---------------------------------------------------------

The first supply step bench ran the whole circuit for 113.7 us, and it stopped
with "timestep too small" twice on the schematic at tt, at 16.9 and 22.5 us,
while the density bench with the same circuit ran its 28.9 us. The output
stage takes no part in the loop, so the bench now runs the core alone with
its pin loads, as the quiescent current bench does, and runs through.

1.22 Input current through Rb returned to X
-------------------------------------------

In the first drawing of note 1.16 Rb ran from IN to the replica's input. The
replica holds that node, so a DC input's current through Rb left through RF,
moved BAL by x RF / Rb and returned to X through Rbal as -x / Rb, a gain
error of Rin / Rb (18 %). The stability bench, whose input sits at full scale,
showed it first: BAL rested at 0.19 V, where the replica inverter's gain is
6.4, and the replica's loop gain fell to 1.04 at tt and 0.41 at fast, so
that the phase margin could not be read.

Fix: VMID is an inverter of two integrator units each with its input tied to
its output, which rests at the trip point with 28 kohm of output resistance
at tt, and Rb returns there. The balance loop's input is an inner node. On
the extracted core at tt the replica loop then kept 57 deg at 0.92 MHz and
52 deg at fast, and the density read 0 at +0.5 FS (tt) and +0.004 at
-0.5 FS (fs).

2. Output stage
===============

2.1 Dead time too long at code 0
--------------------------------

The first latch had seven stages (4-input NOR, sense inverter, delay inverter,
buffer) and gave 0.63 to 0.75 ns of dead time at tt and 1.25 ns at slow at
code 0. The banks moved onto the NOR output, Q and RUN merged into a NAND ahead
of a 3-input NOR, and the NOR's PMOS stack was widened.

2.2 The slow corner sets the bank
---------------------------------

Latch delays at slow are 2.1 to 2.2 times those at tt, so the 1.5 ns limit at
slow binds before the 1.2 ns at tt. The bank unit was sized from the slow
corner and shrunk from 8.7 to 6.6 fF.

2.3 Unequal gaps of the two edges
---------------------------------

The N-off to P-on gap was about 150 ps longer than the P-off to N-on gap,
because the three-stage P driver turned off later than the two-stage N driver
and the NOR waited for it. The N driver's turn-off is slowed on purpose.

2.4 Sense thresholds near mid-rail
----------------------------------

The sense inverter and the NOR input tripped at 0.59 and 0.57 V at tt, near
mid-rail. They are skewed toward each switch's off level, at a cost of 80 ps of
dead time at tt and 180 ps at slow. Every device is sg13_lv with one threshold,
so the trip points cannot pass the switches' own thresholds. The margin comes
from the stage delays after the trip, which the leg_gap rows show (194 ps at
fast and code 0).

2.5 Solver settings lose bits
-----------------------------

At reltol 1e-3 Newton iterations thrashed, and gear at 5e-4 with trtol 20
stepped over clock edges, so the flip-flop lost 8 of 200 ones at slow. The
output-stage benches run the trapezoidal method at reltol 5e-4, with no bit lost
at any corner.

2.6 Efficiency depends on the bitstream
---------------------------------------

At +0.5 FS the whole circuit gave 95.6 % at tt and 95.8 % at slow, against
94.6 % and 92.4 % from the block-level bench with a 0111 bitstream. The loop
emits longer runs (32 rising edges in 256 clocks at tt, 21 at slow, against
64), because the DAC step moves X by 30 to 40 mV (note 1.3), and fewer
hard-switched edges lose less. The block-level figure is kept in the datasheet
as the bound for a busier bitstream.


2.7 The top code costs SNDR at the receiver
-------------------------------------------

The receiver bench drove the output stage with the model's bitstream of a
-6 dBFS tone and compared the SNDR of the clock-mean receiver current with the
bitstream's. With the bank of 6.6 fF units at code 15, the committed code, the
receiver lost 0.35 dB at tt and 4.58 dB at slow (51.19 against 55.77 dB), and
its HD3 rose from -62.5 to -52.7 dBc. The bank delays every hard-switched
edge, and the minimum-current trim always takes the top code. Codes 3 and 5 of
that bank (20 and 33 fF) lost 0.50 and 1.06 dB at slow.

Fix: the whole bank is 20 fF (units of 1.33 fF, the LSB two 2.66 fF plates in
series). Code 15 then adds 0.13 ns to the 0.77 ns of the latch at slow and
loses 0.41 dB there. The leg gaps at fast and code 0 fell from 193 to 189 ps.

3. Verification runs
====================

3.1 Whole-circuit runs set the CI time
--------------------------------------

CI took 31 to 35 minutes on 8 cores with about 40 whole-circuit transients on
the extracted core. One 289-clock density run at tt took 5.2 minutes on one
core with the bridge switching, 3.4 minutes with EN held low, 3.3 minutes with
the core and the latch alone, and 2.1 minutes with the core alone (runs of
2026-12-23 on an idle machine, ngspice's own timing). The latch's 52 devices
cost about as much as the bridge's switching, and every device is evaluated
at every time point whether it switches or not. With EN low the integrator
output moved by less than 0.2 mV against the switching bridge and the count of
ones was the same (tt, +0.5 FS), because the bridge has its own supply and
feeds nothing back into the loop.

Fix: the density bench holds EN low. The efficiency, reset and core current
benches still run the bridge, and the efficiency and reset rows cover the
whole circuit at every corner.With this, the configurations and tests side by
side (.ci/run) and the trim search's codes four at a time (note 3.4), the final
CI run of 2026-12-23 took 28 minutes on 8 cores with the model, agreement,
sequencer and trim benches added.

3.2 Looser tolerances stop the flip-flop
----------------------------------------

With reltol 1e-3, or with trtol 7 at reltol 1e-4, the core alone ran 2.0 to
2.3 times faster, but after 50 to 80 clocks the flip-flop stopped toggling and
Q stayed high, which read 215 to 220 ones in 256 clocks at +0.5 FS against 192.
The trapezoidal method at reltol 1e-4 kept every bit and moved INT by under
0.1 mV, but saved only 11 %. The options of the sign-off configuration stay
at gear, reltol 1e-4 and trtol 1.

3.3 Fault builds collide in the kit's PCell library
---------------------------------------------------

In the first CI run with three faults, the Rz fault's ``make layout`` stopped
with "No such file or directory: '/tmp/via_stack_code_pre.py'", so signoff
counted no catch. The kit's PCell library writes each preprocessed module to
a fixed name in the temporary folder and removes it after loading, and the Rin
fault's build, in another copy of the project, removed it first.

Fix: ``make layout`` gives each drawing a temporary folder of its own under
build/tmp. Three builds started together then all finished.

3.4 The trim search is the last bench to start
----------------------------------------------

In the same run the trim search started after every other bench and ran its
16 codes one after another for 8 minutes while most cores stood idle. Its
codes now run four at a time, one ngspice thread each.

3.5 Larger core, slower runs
----------------------------

The core of notes 1.16 to 1.22 holds 154 rppd units and 5 rhigh units
against 85 and 5 before, 88 of them narrow units in the balance branch, and
its extracted netlist 2269 capacitors. One 289-clock density run at tt on the
extracted core took 10.5 minutes against 3.4 before, with 82031 time points
in its record, so the cost is in each time point, where every rppd unit is
one r3_cmc resistor. With the added model, supply, clock-loss and receiver
runs, the fresh-clone CI run exceeded the 40 minutes aimed at (section 9 of
the datasheet gives its time).

The balance branch carries only the residual of the DAC's balance, and the
copy principle holds for any resistor kind, so Rbal, Rx and their replica
copies can be rhigh units (four of about 200 kohm each in place of 20 and 24
narrow rppd units), which would bring the device count back to that of the
earlier core. The change was made with the loop around the bridge (note 9.4
and section 3.1 of the datasheet).

3.6 Planted faults against a redrawn core
-----------------------------------------

The fresh-clone CI run of b39d73e could not apply the replica fault, whose
patch had been written before the replica's network moved to an inner node,
and the Rin and layout-slip patches applied only with fuzz. The hold-counter
fault was refused because the logic bench failed without it (design notes
5.3.5). All four patches are now written against the present files, and
``git apply --check`` takes each of them.

4. Loop model
=============

4.1 Model
---------

4.1.1 Coupling capacitor charged by the reset point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first SNDR run at tt gave 27.8 dB, with the bitstream at a density of one
for the first 200 clocks. While Q is held low the DAC pulls X up, and IN
follows it through Rin, so the coupling capacitor charges to about 0.15 V more
than in operation. That offset decays with Cc (Rs + Rin parallel to Rb), 1.5
ms or 16000 clocks, across the whole record.

Fix: the model starts the coupling capacitor where the running loop holds it,
with X at the trip point, as a precharge of IN during the hold would leave it.
The sine starts at the phase atan(w tau) at which the capacitor's steady state
has no AC part, so no decaying term enters the record. The transistor circuit
meets the same offset at power-up, which the power-up rule of the datasheet
covers.

4.1.2 Edges and density off with the DAC switched at its 50% point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the DAC as a step at the 50% crossing of its node, the agreement bench at
tt, 0 FS, gave 105 rising edges against 75 on transistors and a density 0.0056
above them. The high side reaches its level through Rp. Its current into X
falls short by up to 340 nA for some 60 ns after each rise (9.6 fC an edge),
which at about 0.4 rising edges a clock is 0.006 of density and delays the
crossing of OUT.

Fix: the model's high side is a step at its 50% point less a shortfall fitted
as the difference of two exponentials (24 ns decay and 4 ns build-up at tt),
with its charge equal to that of the transistor edge. The density difference
at tt fell to 0.0003 and the edges at +-0.5 FS matched.

4.1.3 Comparator as a fixed delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A comparator modelled as a threshold and a delay, measured on a ramp of one DAC
step a clock (38 and 33 ns at tt, 55 and 51 ns at slow), gave runs of five ones
at slow where the transistors run in pairs. The first stage is an inverter of
two integrator units with a pole at 87 ns (tt) to 143 ns (slow), so its delay
shrinks as the overdrive grows, and a fixed delay is right only at the slope
where it was measured.

Fix: the first stage S1 is a linear stage of gain 78 (tt) with its own pole,
held between its two rails, and the fixed part of the delay is that of the two
later stages (2.6 ns tt, 5.3 ns slow). OUT is taken as straight over pieces of 3
ns just after each edge and about 20 ns later, and a rail is left at the
instant that the drive turns back. With this the edges at tt matched at +-0.5
FS, and the runs at slow became pairs as on transistors.

4.1.4 Output capacitance from a two-unknown fit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fitting gm and Cout together from the OUT node at 5 MHz gave 0.9 pF at tt and
12.9 pF at slow, where OUT moves little against X at that frequency and the two
unknowns trade against each other.

Fix: gm and the output conductance come from the DC points, and Cx, Rz, C and
Cout are least-squares fits over the three AC frequencies (1, 3 and 5 MHz).
Cout is 0.71 pF at tt and 0.59 pF at slow.

4.1.5 Run time of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Scheduling one event for each interval of the period (four a clock) took 53 s
for 131072 clocks in Icarus. Fix: the whole period is solved at its first edge,
with the source held at the value that the testbench sets half a period ahead,
and the solutions of the fixed intervals are looked up once. The record takes
about 27 s with the first stage's pieces, and the model bench 48 s at tt.

4.1.6 Icarus limits
~~~~~~~~~~~~~~~~~~~

Icarus 13 refuses a function that calls a task, names ``solve`` and ``release``
(keywords of SystemVerilog), and a task output bound to an array element, which
it leaves unwritten with no message. The model uses tasks with scalar outputs
for these. Real ports work in Icarus 13 as declared.

4.1.7 Timing run stopped at slow with a lower Rz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Rz of three units the model bench at slow stopped with "Q is not 0 at
300 ns in the timing run". OUT crossed the threshold near 197 ns, and the
first stage of the slow comparator (a pole at 143 ns) brought D across half
the supply only at 252 ns, just after the 250 ns edge. With one unit it had
passed by a few ns.

Fix: the ramps of ``model_tran.sp`` cross the threshold near 163 and 353 ns,
some 90 ns ahead of the 250 and 450 ns edges, at the same slope. The bench now
takes the DAC edges at the clock edges where Q changed and fails unless Q rose
at the first edge, fell once between the ramps and rose once after the down
ramp, at least a clock later. The slow corner with three units then gave
54.2 dB.

4.1.8 Agreement step from the parameters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The agreement took its step from the parameters as (I_high + I_low) T / C,
112 mV at tt with four units of Rz. A fit of the change of OUT per clock
against Q on the transistor window gave 69 mV at -0.5 FS and 53 mV at 0 FS,
because OUT at an edge also holds the feedthrough of the DAC level of the
clock before, which follows Q in a limit cycle.

Fix: the change of OUT over clock k is fitted as b + step Q(k) + f (Q(k) -
Q(k-1)), which gave 98 and 94 mV on the same records, and both densities use
the transistors' step.

4.2 Design findings from the model
----------------------------------

4.2.1 SNDR limited by the second harmonic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Rz of one unit (18.7 kohm, 2/gm at tt) the model gave 50.8 dB at tt,
55.0 dB at slow, 45.5 dB at fast, 49.0 dB at sf and 53.8 dB at fs, so the
SNDR row was missed at fast and sf. The second harmonic set it. The charge
error of each DAC edge, from the X movement of I/gm and the high side's
shortfall, depends on the count of edges, which is an even function of the
input, and Rz far above 1/gm leaves the X movement on OUT.

Fix: Rz is drawn as four units in parallel (4.66 kohm, 0.5/gm at tt). Of one
to four units, four gave the highest worst case over the five corners, 55.3
dB at slow and fast. The SNDR of every count at every corner is tabled in the
datasheet, section 8.3.

4.2.2 Floor and supply rows on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The SNDR row judged one level and an ideal supply. The model bench now also
runs tones at -60, -50, -40, -30 and -20 dBFS (noise_floor row), the source
at rest with Cc fitted over five coupling time constants (density_silence
row), and the -6 dBFS tone with all three supplies on a 10 ohm cell. The
cell gave 45.3 to 46.9 dB over the corners on the extracted core, under the
specification's 50 dB, through the second harmonic of the bridge's own
supply current, which acts on X's trip point (notes of the datasheet, section
8.11). No change inside the macro can reject that ripple, since the source
behind Cc is referred to ground and X to the supply, so the datasheet gives
the core supply an application filter of 1 ms, and the sndr_filtered row
judges the -6 dBFS tone with it (59.7 to 61.1 dB).

5. Sequencer
============

5.1 Whole circuit
-----------------

5.1.1 RUN never rose in the whole-circuit benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

5.1.2 The tf analyses saved nothing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bench's ``save`` list in force, ``tf`` stopped with "no data saved
for transfer function analysis". A save list names node vectors only and
drops the tf results.

Fix: the input level is set ahead of the bench's ``save`` line.

5.1.3 Efficiency moved by two points with the sequencer in
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sequencer, efficiency at tt read 95.53 % against 93.66 % in the last
run with the AND gate. The window held 150 ones in 200 clocks against 149
before, and the load current rose by 3 % and the VDDO current by 3.9 %. The
window now starts 34 clocks later in the loop's run, so it meets another
phase of the bitstream. One count more or fewer in the window moves the
figure by about two points, so no design change follows.

5.2 Flow
--------

5.2.1 Power rings did not fit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a core margin of 4 um the platform's grid stopped with PDN-0351, rings
12.2 um too wide in x. The platform's rings need its default margin of
17.5 um, which the configuration now keeps.

5.3 Benches
-----------

5.3.1 Reference count missed a clear between two edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's reference counted clocks from the last edge at which EN and
RESET_B were both high, so an EN pulse low for 10 ns between two edges left
the count running while the sequencer restarted, and the bench reported RUN
late. The reference now restarts on every falling edge of EN or RESET_B, as
the sequencer does.

5.3.2 Reset test sampled on an input edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset test sampled RUN on a 5 ns grid that met the whole-ns instants at
which the inputs change, and read RUN before the clear had acted, 9 false
failures in 216099 checks. The grid is now offset by 0.5 ns.

5.3.3 Power-up data refused
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power-up run wrote its time column with 9 digits, and 76 of its 1987261
points repeated the time before them, which the reader refuses. The deck now
writes 12 digits.

5.3.4 Stale loop settings of the logic bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench read its settings file with a reader of its own that looked
for vmid and vdd alone, while the loop model had since gained eight
parameters (the DAC high side's settling and the comparator's first stage).
tests/cases/logic_loop_tt.params lacked them, so ``python3 -m lulvox.logic
--params`` would have stopped in the model. Under signoff the bench
characterises the core itself and was not affected.

Fix: the bench reads settings with the model's own reader, which refuses a
file short of a parameter, and the case file holds the model bench's
parameters of the extracted core at tt. The bench then gave 0 failures in
435128, 216099 and 216099 checks.

5.3.5 Sequencer bench with the model's supply ports open
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop model gained two supply inputs for the cell runs, and the sequencer
bench left them unconnected, so every level of the model read a supply of 0
and the bitstream stuck. The logic bench of the fresh-clone CI run of
b39d73e counted 504 failures ("one bridge diagonal on for too many
clocks"). The bench now ties both inputs to the settings' own VDD.

6. Trim
=======

6.1 Trim search
---------------

6.1.1 Search too slow at the header's settings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
or whose bits differ from those of code 0 (note 6.2.1).

6.2 Trim procedure
------------------

6.2.1 A good die that does not repeat its bitstream is refused
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first procedure refused a log unless all 16 windows had the count of ones
and the signature of code 0. On silicon, noise at the comparator makes a
decision near its threshold random, so a good die need not repeat its
bitstream over 200 clocks at every code, and a retest would refuse it again.
The readings of different bitstreams cannot be compared either. One more 1 in
the 40-clock window raises the mean VDDO current by 75 to 110 uA in an
ideal-bridge estimate of the receiver (the earlier in the window, the more),
against 2.71 uA from code 0 to code 15 at tt.

Fix: the tester logs up to three attempts of a code, with their attempt
number and their count of rising edges. The procedure takes the first attempt
whose counts of ones and of rising edges equal those of code 0, refuses the
die when a code has none, and checks the signature for form only. The trim
search deck feeds every code the same bits, so the search itself now refuses
a simulated window whose bits differ from code 0's.

7. Clock-loss detector
======================

7.1 Timer switch below the resistors
------------------------------------

The first netlist of lulvox_clkdet placed each timer's PMOS switch between the
second and third of its four rhigh units, with its body at VDDD. Its source
then sat one half of the chain below VDDD and followed the charging current,
so the switch would have been barely on at 0.95 V and the trip time would
have depended on the PMOS threshold as much as on the RC. The same netlist
gave the timer capacitor as 1 pF, where the 22.4 um square cap_cmim is
0.76 pF, and carried wire estimates on two nodes that nothing else used. It
was corrected before its first simulation.

Fix: the switch sits at VDDD with all four units below it, and its
on-resistance is 7 kohm at tt and 10 kohm at slow against 1.82 Mohm. The trip
then follows the RC, from 0.62 to 1.72 us over the one-block sweep
(datasheet, section 8.7).

7.2 Clock-loss bench too slow
-----------------------------

The first clock_loss deck derived its gated clock from two analog pulse
sources, the free-running clock and a phase in the middle of each high half,
with the header's largest step of 2 ns. It took 6.3 minutes at tt on one
core. The solver placed about 930 points per us in the stops, where nothing
of the circuit moves but the decaying ring of the receiver, because every
corner of the two pulse sources is a breakpoint after which the step starts
small again. A largest step of 10 ns gave 5.3 minutes and still 850 points
per us.

Fix: two XSPICE d_osc oscillators give the free-running clock and the phase,
so the gate runs on digital events, which set no analog breakpoints. The
stops then take about 500 points per us, set by the receiver's ring, and the
run takes 4.6 minutes at tt with the same figures (1.1179 us against 1.1178
us for the worst turn-off, 34 clocks at every restart).

7.3 Restart stopped with "timestep too small"
----------------------------------------------

With the core as now drawn, the clock_loss bench at tt stopped with "timestep
too small" at 20.5 us, where RUN rises after the first restart and the bridge
starts to switch, with the largest step of 10 ns that note 7.2 had set. Runs
with 5 ns and 2 ns both ran through with the same figures (1.1176 and 1.1177
us for the worst turn-off, 34 clocks at every restart). The bench takes 2 ns.

8. Receiver bench
=================

8.1 Bitstream edges rounded to whole ns
---------------------------------------

The first receiver run at tt lost 4.04 dB against the bitstream, and ngspice
warned 2046 times of non-increasing PWL time points. The bitstream sources
were written with seven significant digits, which at 1.6 ms round the 0.2 ns
edges and the Q delay to whole ns, so every pulse moved by up to 0.5 ns.

Fix: the times carry 12 digits, and a test checks the last edges of a full
record to 1 ps. The same run then lost 0.35 dB with no warning.

8.2 Record too short for its tone
---------------------------------

The first draft of the bench ran 8192 clocks. Bin 3 then lay at 3.66 kHz in
place of 1.83 kHz, and the 10 kHz band ended at bin 8, so 4 of the 17 tests
failed because their in-band spur at bin 10 fell outside the band.

Fix: the record is 16384 clocks after 64 of settling, as the tone of 1.83 kHz
needs.


8.3 Receiver current behind the better bitstream
------------------------------------------------

The bank of 20 fF was sized on the earlier core, whose bitstream gave 55.8 dB
at slow, and there the receiver current lost 0.41 dB. On the core as now
drawn the bitstream gives 64.0 dB at slow, and in the CI run the receiver
current gave 56.3 dB, with its third harmonic at -56.8 dBc against -65.8 dBc
in the bitstream. The output stage's own distortion at slow, where the
latch's gap alone is 0.77 ns, now sets the receiver's figure, and the
receiver_sndr row is missed there by 6.7 dB. One attempt is recorded (the
bank of note 2.7). Shortening the latch's own gap at slow, or taking the
bitstream from the bridge outputs, was not tried in this work.

9. The loop around the bridge
=============================

9.1 Tri-state DAC stopped the solver
------------------------------------

The first feedback select was a tri-state DAC inverter, with the enable
devices at the rails and the Q devices at DAC, and a transmission gate from
OUTN. With RUN high and Q high, the inner node between the two PMOS devices
floated on its junctions and was pumped to 1.158 V, 58 mV over VDD. Density
runs at tt with the KLU solver stopped with "timestep too small" at
13.9157 us (+0.5 FS, schematic core), at the same instant with maxord 2 and
with gmin of 1e-11. Runs at reltol 1e-3 stopped at other instants.

Fix: the inverter drives its own node DACI at all times, and two
transmission gates pass DACI (RUN low) or OUTN (RUN high) to Rdac, so no node
of the select floats. The same KLU run then went through, with the bits of
the run on the default solver.

9.2 Solver settings on the closed loop
--------------------------------------

Each setting below ran the density bench at tt and 0 FS on the schematic
core, 297 clocks, five runs side by side (ngspice's own analysis time).
Every run gave the same 128 ones and 127 rising edges.

=====================================================  ==========  ===========
Options                                                Time (s)    Time points
=====================================================  ==========  ===========
gear, reltol 1e-4, trtol 1, largest step 1 ns          702         192382
as above with KLU                                      684         192360
as above with KLU and a largest step of 5 ns           654         179444
gear with a largest step of 5 ns                       656         179552
gear with itl4 of 40                                   623         192382
trapezoidal, trtol 7                                   565         148918
=====================================================  ==========  ===========

The time points are set by the truncation error, not by Newton's iterations
(itl4 left them unchanged, and 23 % were rejected in every gear run). KLU and
a longer largest step save under 7 %. The trapezoidal method at trtol 7 saves
20 %, but it dropped single-clock pulses of the kit flip-flop in long records
(note 2.5), and reltol 1e-3 stopped with "timestep too small" in two of three
density runs (and stopped the flip-flop in note 3.2). The options stay at
gear, reltol 1e-4 and trtol 1.

9.3 Where a closed-loop run spends its time
-------------------------------------------

The 0 FS run of note 9.2 took 277 time points a clock while RUN was low and
528 while the bridge switched every clock. Of those, 283 fall within 0.5 to
2 ns of the rising clock edge, where the flip-flop, the latch, the drivers
and the bridge switch together. A switch of 8 ohm on 0.6 pF gives the
hard-switched output an edge of a few picoseconds, and every device of the
circuit is evaluated at each of those points. A density run with the bridge
in the loop therefore costs about twice one with the bridge idle, and the
count of runs, not the options, sets the CI time (section 9 of the
datasheet).

9.4 The balance loop's gain left VDDO's ripple at X
---------------------------------------------------

With the copy of the feedback on VDDO, the model at tt gave 59.6 dB at the
receiver against 64.5 dB with an ideal output stage and supplies (extracted
core). The characterised balance level moved by -0.82 V per volt of VDDO,
where -1.02 cancels the feedback's own VDDO term at a density of one half.
BAL and Rbal load the replica inverter to a gain of about 26, and GATE sees a
fifth of BAL's move through RF, so the balance loop's gain of about 4 left a
fifth of the correction undone, and the cell's second harmonic on VDDO reached
X. The same shortfall held at DC, where it left a fifth of the trip point's
spread uncorrected.

Fix: RF is five of Rbal's units against its four. BAL then moves 5/4 as far
for the same correction at GATE, and X receives the whole of it. The balance
level then moved by -1.009 V/V, and the receiver gave 62.3 dB at tt with a
loss of 2.2 dB against the ideal (``signoff sim signoff/lulvox.toml model
--corner tt``, extracted core, both runs).

9.5 Bitstream density with the bridge in the loop
-------------------------------------------------

With OUTN fed back, the loop holds OUTN's mean, which sits one switch drop
above its ideal level in both phases (OUTN is i Ron while low and VDDO plus
i Ron while high). At +0.5 FS the density therefore rises by about i Ron over
VDDO: +0.0156 at slow over 256 clocks and +0.020 over the efficiency window
(extracted core, against +0.0078 and 0 on the earlier core). The receiver's
voltage is the one the loop now sets right, so this is a use of the density
budget, not an error at the receiver, but it leaves the slow corner with
little margin in the density_running row.

9.6 Ladder of forty resistors in every whole-circuit run
--------------------------------------------------------

The first VDD-good detector drew its ladder as 40 rhigh devices, which would
have added 40 r3_cmc evaluations at every time point of every whole-circuit
run. A long strip equals its units in series to 0.1 % (one unit of 100 um,
37 units as one strip of 3700 um: 324.1 against 323.8 kohm a unit at tt), so
the ladder is three strips, and the thresholds moved by 0.001 of VDDD or less
(0.9515 and 0.9215 against 0.9515 and 0.9225 at tt).

9.7 One density run stopped at a comparator decision
----------------------------------------------------

The first sign-off run with the loop around the bridge (``signoff run
signoff/lulvox.toml``, 2026-12-24) lost the density run at sf and -0.5 FS:
ngspice stopped with "timestep too small" at 24.4072 us, while S1 crossed the
comparator's trip point just after a falling clock edge. A rerun of the same
deck stopped at the same instant, so it is the solver's, not the machine's.
Five option sets were run on the same deck to 24.5 us, one ngspice thread
each:

=============================================  ==========================
Options added to gear, reltol 1e-4, trtol 1    Result
=============================================  ==========================
gmin 1e-11                                     stopped earlier (120 s)
maxord 2                                       stopped at 24.4072 us
itl4 100                                       stopped at 24.4072 us
chgtol 1e-15                                   through, 654 s
abstol 1e-11 and vntol 1e-5                    through, 407 s
=============================================  ==========================

Fix: abstol 10 pA and vntol 10 uV for every deck of both configurations. The
deck ran 7 % faster than at the defaults. The integrator's step is some 50 mV
a clock, far above vntol. The receiver currents after reset and after a clock
stop read 0.7 to 7.8 nA and 12 pA to 4.4 nA in the CI run, the smallest
near abstol, so those figures say only that the current is some nA or less;
their rows' limit is 10 uA. The options are a workaround found by trial on one deck, not
a cure of the cause, which was not found (see the next paragraph).

The sign-off run of 7129075, with these options, carried the sf -0.5 FS run
through, but mismatch sample 1 at tt stopped with "timestep too small" at
3.628 us, with trouble at node IN, just after RUN rose. That run gives no
density value, and the density_mismatch rows stand in ``signoff/pending``
with the other seven samples' figures. No further option set was tried.

9.8 The VDD-good comparator's offset held RUN low
-------------------------------------------------

The same run lost one of the eight mismatch samples at tt (sample 8): RUN
never rose. With VDD equal to VDDD the StrongARM decided "below" at every
clock with 55 mV of overdrive. A Monte Carlo of the detector alone (24
samples, VDD ramped by 0.1 % of VDDD a clock) put the rising threshold of
the first sizes (pair 1/1 um, latch 0.3/0.13 um) anywhere from under 0.90
to over 1.0 of VDDD. The inputs sit near VDDD, where the pair has little
gain, so the latch's own mismatch reaches the input nearly whole.

=========================  ============  =============================  ======
Pair, latch (um)           Samples       Rising threshold (VDD/VDDD)    I (uA)
=========================  ============  =============================  ======
1/1, 0.3/0.13              24            < 0.90 to > 1.0                0.38
4/1, 1/0.5                 24            0.934 to 0.980, sd 0.011       1.10
4/2, 1/0.5                 24            0.936 to 0.971, sd 0.009       1.77
4/2, 2/0.5                 56            0.936 to 0.968, sd 0.008       1.92
8/2, 2/1 (tail 2/0.13)     24            chattered                      -
4/1, 2/1                   24            chattered                      -
4/2, 1/1                   24            no clean rise and fall in any  -
=========================  ============  =============================  ======

Fix: pair 4/2 um and latch 2/0.5 um, which keeps the worst of 56 samples 3 %
of VDDD under the level at which VDD rests. The current (tt, from the
vdd_good bench, ``signoff sim signoff/lulvox.toml vdd_good --corner tt``)
grows with the pair's gate area (most likely the channel charge that each
decision moves through the ladder; no run separated it), and it now misses
the detector's 0.5 uA budget. A comparator that decides once in 16 clocks would draw a sixteenth of
the decisions' charge; that was not built, and the row stands in
``signoff/pending``.

9.9 Where the receiver loses against the ideal stage
----------------------------------------------------

The loop model with the parameters of the first sign-off run of note 9.7 (its
model bench, before the VDD-good and option changes, which moved the receiver
figures by 0.15 dB or less) was run with one term at a time (131072 clocks, -6
dBFS, receiver current, model only):

=====================================================  ========  ========
Case                                                   tt (dB)   fast (dB)
=====================================================  ========  ========
Ideal output stage, ideal supplies                     64.54     65.87
Output stage as built, ideal supplies                  63.84     58.84
Ideal output stage, 10 ohm cell, 1 ms filter           62.34     63.38
Output stage as built, 10 ohm cell, 1 ms filter        62.34     57.51
=====================================================  ========  ========

Two terms remain. The supply term is the whole loss at tt: the ideal stage on
the application's supplies loses the same 2.2 dB, a 1 ohm cell loses none,
and a 10 ms filter leaves 1.2 dB. The second term grows with the difference
of the bridge's switches (ron_p against ron_n: 0.3 ohm at tt, 2.0 ohm at
fast). Only OUTN is fed back, and OUTP + OUTN equals VDDO only when the two
switches are equal; otherwise it carries the supply current times their
difference, a term in the square of the signal that the loop does not see
and the receiver does. In the model, a balance that follows the bridge's
common mode, (OUTP + OUTN)/2, in place of VDDO feeds the loop the
differential output: the receiver at fast rose from 57.51 to 63.22 dB (loss
-2.66 dB) and at tt from 62.34 to 62.39 dB. That change to the replica's
copy network was not built; it and the supply term stand in
``signoff/pending``.

9.10 The speech-level floor at fast with the bridge in the loop
---------------------------------------------------------------

With the loop closed around the bridge, the floor at fast rose from -63.1 to
-58.9 dBFS, set by the tone at -50 dBFS (model, ideal supplies). The ideal
output stage gives -60.4 dBFS at the same level and -62.3 and -66.6 dBFS at
-45 and -55 dBFS, so the -50 dBFS tone meets an idle pattern of the loop that the
nearby levels miss, and the bridge's delay and drops make it worse. No fix was tried; the row stands in ``signoff/pending``.

9.11 CI time
------------

The fresh-clone CI run of a35a63e took 106 minutes on 8 cores. Three changes
were made for the time, each kept:

1. solver options (note 9.2): KLU, a longer largest step and itl4 saved
   under 7 % and were not kept; abstol and vntol (note 9.7) save 7 %;
2. fewer devices in each time point: the balance branches as 16 rhigh units
   in place of 88 narrow rppd units, and the VDD-good ladder as three strips
   (note 9.6);
3. fewer and shorter runs: the network faults judged by the short silence
   bench in place of density runs, the agreement window cut to 128 clocks,
   and shorter settling in the efficiency and reset runs.

The bridge in the loop doubles the cost of each clock that it switches (note
9.3). The fresh-clone CI run of 6319dcd took 68 minutes on 8 cores (4085 s,
481 CPU minutes of ngspice by the run table of the datasheet's section 9),
against 106 before the loop was closed around the bridge.

The count of runs was then cut, with every row still run at every corner
and sample count:

4. one transistor run for three benches: the agreement bench reads the
   density bench's run of the macro at its corner and level, and the
   efficiency bench the density run at +0.5 FS, which goes on to 33.6 us so
   that it holds the efficiency window (clocks 100 to 299 after RUN). In the
   CI run of 6319dcd the agreement's own runs of the core, latch and bridge
   took 50 CPU minutes and the efficiency runs 49;
5. one characterisation a corner: the agreement, silence and receiver
   benches read the model bench's characterisation of their corner where
   its header and cells are theirs, and characterise for themselves
   otherwise, as under a planted fault;
6. the receiver runs, the longest of the configuration, start first among
   the project's rows, since signoff starts runs in the order of the rows;
7. the open-loop receiver row retired (note 9.16): its five runs of 16448
   clocks took 56 CPU minutes in the CI run of 6319dcd.

A bench that reads a density run waits for it while it is still going, and
fails where none of this sign-off run serves (another header or core, a
deck changed after the run was prepared, a run that ended without a
record). The density records of the CI run of 6319dcd gave the agreement
the same edge counts in all 15 cases and density differences within 0.0015
of that run's own (the agreement's parameter files of that run, model only).
At tt and +0.5 FS (``signoff sim signoff/lulvox.toml density efficiency
agreement --corner tt --at xfs=0.5 --samples 0``) the efficiency read
95.285 % against 95.266 % from its own run in the CI run, since the two
decks raise EN at different instants, and the agreement 0.0014 against
0.0015 with no difference of edges.

The fresh-clone CI run of 5c845ef, with all seven changes and the balance of
note 9.14, took 61.7 minutes on 8 cores (3703 s), the sign-off of
signoff/lulvox.toml 3484 s for its rows and 213 s for its faults. Its
transistor runs took 459.6 CPU minutes against 481.5 in the run of 6319dcd.
The density runs took 303.6 CPU minutes against 204.6 for the density runs
and 99.5 for the agreement's and efficiency's own runs in the run of
6319dcd, so sharing them saved little CPU: each density run is dearer, since
the runs at +0.5 FS go on to 33.6 us and the core has grown by the replica's
end switches, and the CPU time of a run grows with the load beside it. The
runs that the sharing removed were, however, the ones that had set the
critical path. 459.6 CPU minutes are 57.5 minutes on 8 cores if packed with
no gap, so the hour needs fewer transistor time points, not a better order.
The density runs are the lever (304 of the 460 CPU minutes); the VDD-good
comparator's decisions at every clock are one part of their time points (a
density run with the comparator deciding once in eight clocks took 124080
time points against 133502, note 9.12). The last fresh-clone CI run, of
671f828 with the same circuits, took 62.1 minutes (3726 s; 3510 s for the
rows, 207 s for the faults, which follow them), and the corrected run table
(note 9.17) gives 450.4 CPU minutes, 56.3 minutes at 8 cores. ``ci_time``
stays in ``signoff/pending``.

The fresh-clone CI run of 60cef44, whose decks are those of 671f828 (the
commits between change documents only), took 104.8 minutes on 8 cores
(6285 s; 5958 s for the rows, 320 s for the faults), 15 minutes inside the
120-minute cap. Its 93 transistor runs simulated the same clocks and took
753.5 CPU minutes against 450.4, from 1.34 times (model) to 2.26 times
(clock_loss) by bench, so ngspice ran slower on this machine that day; the
cause was not looked into. Its results table was the same figure for
figure. On a machine that slow the 120-minute cap, not only the hour, is
near, so cutting the density runs' time points stays the lever.

9.12 The VDD-good detector's current
------------------------------------

With the comparator of note 9.8 the detector drew 1.92 uA from VDDD at tt
against its budget of 0.5 uA. The ladder takes 93 nA of that. The rest is
drawn by the decisions, 183 fC each, since it grew with the pair's gate
area in note 9.8 and fell with the decision rate here. Most of it is the
input pair's channel charge. At each decision both comparator inputs dip by
about 0.11 V on their 0.5 pF, some 110 fC of the 183, and they return when
the comparator resets.

Attempt, not kept: the comparator decided on one rising CLK edge in eight. A ripple
counter of three static flip-flops of minimum devices steps on the falling
CLK edge, and the comparator's strobe is CLK while the count is seven
(sg13g2_and4_1), so the strobe has no glitch and lasts one high phase. The
comparator's sizes are those of note 9.8. Three sg13g2_dfrbp_1 with the same
gate drew 0.79 uA at tt against 0.14 uA for the transistor counter (an ngspice
deck of the two counters alone, 32 clocks), so the kit flip-flop would have
spent most of the saving on its clock buffers.

The strobe's length sets how far the tap has recovered from the kickback
at the next decision. The sense node recovers through one ladder unit, the
tap through 1.9 units (rising) or 2.8 units (falling). While the comparator
decided at every clock both inputs carried residues of a similar size, but
after a reset of several clocks the sense node has settled and the tap has
not.
Each variant below ran the vdd_good bench at tt (``signoff sim
signoff/lulvox.toml vdd_good --corner tt``, schematic), and the tap's excess
over its ratio at the decision comes from the same deck with the
comparator's inputs saved, for the rising and the falling tap.

==========================================  ======  ======  ==============  ======
Strobe                                      Rise    Fall    Tap excess (%)  I (uA)
==========================================  ======  ======  ==============  ======
every rising edge (note 9.8)                0.9485  0.9155  -               1.92
one edge in eight, four clocks high         0.9675  0.9335  2.3 and 2.8     0.456
one edge in eight, one clock high           0.9625  0.9225  0.39 and 0.53   0.448
one edge in eight, one high phase           0.9595  0.9175  0.19 and 0.26   0.445
==========================================  ======  ======  ==============  ======

The second row's current was read before the bench's windows were made
whole decision periods (below), so it is good only to 0.1 uA.

The last variant gave the figures below at each corner, one ``signoff sim``
run of the vdd_good bench a corner on the schematic.

=====================================  ======  ======  ======  ======  ======
Figure                                 tt      slow    fast    sf      fs
=====================================  ======  ======  ======  ======  ======
VDD/VDDD at which GOOD rises           0.9595  0.9605  0.9565  0.9565  0.9535
VDD/VDDD at which GOOD falls           0.9175  0.9165  0.9205  0.9205  0.9235
Hysteresis                             0.0420  0.0441  0.0360  0.0360  0.0300
Clocks of RUN high under the ratio     0       0       0       0       0
Clocks from GOOD to RUN, HOLD 00       34      34      34      34      34
VDDD current (uA)                      0.445   0.327   0.715   0.439   0.451
VDD current (nA)                       0.14    0.06    1.02    0.10    0.20
=====================================  ======  ======  ======  ======  ======

The VDDD current was 1.92, 1.40 and 2.70 uA at tt, slow and fast before the
change. Its row is budgeted at tt only.

Deciding once in eight clocks costs the following.

* GOOD follows VDD up to eight clocks (0.8 us) late. On the bench's ramp of
  1 % of VDDD a microsecond this adds up to 0.8 % of VDDD to the rising
  ratio and takes up to 0.8 % from the falling one, by where the ramp meets
  the count. Near the release VDD rises by about 25 mV/ms behind the
  application filter, so the delay moves the release by under 0.1 mV.
* RUN high under the threshold stays at 0 clocks at every corner, because
  the clear follows GOOD at once. A collapse of VDD faster than 1 % of VDDD
  in 0.8 us would reach further under the falling ratio before RUN falls.
* The count starts anywhere at power-up, so GOOD is undefined for up to
  eight clocks, well inside the hold of 34 clocks that follows every clear.
  For this variant the bench read its figures from the tenth clock, and its
  currents over whole decision periods.
* The cell has 60 more devices (the counter's 48, the clock inverter and
  the gate), all evaluated at every time point of every whole-circuit run.
  The vdd_good bench at tt took 116 to 120 s of analysis against 71 to
  75 s before.
  One density run at tt and 0 FS on the extracted core
  (``signoff sim signoff/lulvox.toml density --corner tt --at xfs=0``)
  took 891 s of analysis with 196353 time points, against 717 s and 205799
  for the cell before the change, the two run side by side. Each time
  point cost about 30 % more, and CI would grow by up to a quarter if
  every whole-circuit run grew alike, which was not measured.

A Monte Carlo of the detector alone at tt (an ngspice deck with the kit's
mismatch libraries, seeds 1 to 24, VDD ramped by 0.1 % of VDDD a clock) gave a rising ratio of 0.9465 to
0.9735, mean 0.9559 and standard deviation 0.0061, against 0.9395 to 0.9645,
mean 0.9497 and 0.0067 for the comparator deciding at every clock with the
same seeds. Each sample draws its own mismatch, since the added devices take
draws in between, so the samples do not pair. The spread is unchanged and
the mean has moved by the wait for the next decision and the tap's excess.
One sample (seed 15) rose at 0.9735, with its last decision below at
0.9655. On a ramp eight times slower (the same deck and seed, VDD from 0.955
to 0.975 of VDDD) it rose between 0.9639 and 0.9649, so its threshold is
under 0.97, and every sample rose at least 2.5 % of VDDD under the 0.9987
at which VDD rests behind the filter.

The divider was not kept. Its 60 devices raise the cost of every time point
of every whole-circuit run by about 30 %, and those runs make up most of the
CI hour (note 9.11). The detector keeps the comparator of note 9.8, deciding
at every clock, and vdd_good_current stands in ``signoff/pending`` at
1.92 uA. A strobe of one clock in eight taken from the sequencer's RTL, which
the benches run in Icarus at no transistor cost, would keep the saving
without the devices. It needs a count that the detector's own clear does not
stop, since the sequencer is held in reset until GOOD rises.

Second attempt, not kept: the strobe came from the sequencer (commit
e002f34, reverted in the next). Three changes made it work.

* VDDGOOD no longer entered the sequencer through the AND gate of its
  RESET_B. The gate became an sg13g2_and2_1 of RESET_B and CLKGOOD, and
  VDDGOOD an input of the sequencer that joined EN and RESET_B in the hold's
  clear only. The strobe was cleared by RESET_B alone, so it ran while
  VDDGOOD held the hold.
* A first version stepped its count on the falling edge with a clear on the
  RESET_B pin. In every bench the pin rises at 31 ns, before the first
  falling edge, and d_cosim gives the RTL no event for a level that holds
  from time zero, so the count stayed unknown and the output bridge put
  STROBE at 0.55 V on every clock (vdd_good bench at tt: 3.05 uA). The
  strobe's clear then took effect on the first rising edge at which RESET_B
  was low, which every bench has, because CLKGOOD rises only after the
  first edge.
* A second version decided first on the ninth clock after that edge. In the
  whole-circuit benches GOOD starts low from the operating point, so the
  hold, and RUN, would have started some eight clocks later, which would
  have moved the window of every whole-circuit run. The strobe then passed
  every rising edge while RESET_B was low and the first edge after it rose,
  and one edge in eight from there. Every term that could end a strobe
  changed on the falling edge, so the strobe was whole high phases.

The detector buffered STROBE with two minimum inverters on VDDD. The
sequencer's benches passed on the RTL and on the synthesised netlist
(``python3 -m lulvox.logic --params tests/cases/logic_loop_tt.params``: 0
failures in 652253 and 490587 checks). A copy whose strobe was cleared by
the hold's clear gave 36 failures in each reset bench, and a copy whose
strobe was not gated by CLK gave 9610. The density bench at tt and +0.5 FS
(``signoff sim signoff/lulvox.toml density --corner tt --at xfs=0.5
--samples 0``, extracted core) raised RUN 1 ps later than before, BS, INT
and OUTP moved by under 1 mV, and the run took 124080 time points against
133502. The vdd_good bench at every corner (``signoff sim
signoff/lulvox.toml vdd_good --corner tt,slow,fast,sf,fs --schematic``)
gave the figures below.

=====================================  ======  ======  ======  ======  ======
Figure                                 tt      slow    fast    sf      fs
=====================================  ======  ======  ======  ======  ======
VDD/VDDD at which GOOD rises           0.9555  0.9556  0.9555  0.9555  0.9555
VDD/VDDD at which GOOD falls           0.9215  0.9214  0.9215  0.9215  0.9215
Clocks of RUN high under the ratio     0       0       0       0       0
Clocks from GOOD to RUN, HOLD 00       34      34      34      34      34
VDDD current (uA)                      0.317   0.225   0.490   0.311   0.324
=====================================  ======  ======  ======  ======  ======

The ratios were the same at every corner because the bench ramps VDD by 1 %
of VDDD a microsecond and the detector decided every 0.8 us, so each ratio
is that of the decision at which GOOD changed, a step of 0.8 % of VDDD.

The count had only moved. The strobe took six kit flip-flops (the count of
three, its enable, and two that bring the strobe out of its clear), all
clocked on every edge. An ngspice deck of the synthesised netlists of both
sequencers at tt (yosys output of the stock flow as kit cell instances, 5 fF
on RUN and STROBE, EN and RESET_B released at 131 ns, VDDD current averaged
over 64 clocks after RUN as built and 32 with the strobe) gave 2.78 uA for the sequencer as built and
4.63 uA with the strobe. The detector saved 1.60 uA and the sequencer spent
1.85 uA, so the macro's VDDD current rose by 0.25 uA, and the change was
reverted. Most of the sequencer's current is the clocking of registers that
hold still after RUN, which a clock gate could stop; that was not tried, and
it would lower the sequencer's current with or without the strobe, so it
would not make the strobe a saving.

What is left, by the figures above: a decision costs 183 fC, of which the
pair's channel charge is the larger part and the precharged drains and
latch about 60 to 70 fC. At one decision a clock the latch and drains alone
would draw about 0.7 uA, over the budget of 0.5 uA, whatever the pair, so a
comparator that decides on every clock cannot meet the row, and a lower
decision rate needs a count. The count costs 0.14 uA as 48 minimum devices
in the cell (first attempt, a quarter more time in every whole-circuit run)
and 1.85 uA as kit flip-flops in the sequencer (second attempt).

9.13 The stop of mismatch sample 1 was the solver's
---------------------------------------------------

Mismatch sample 1 of the density bench at tt and 0 FS stopped with "timestep
too small" at 3.62804 us, naming node IN (``signoff sim signoff/lulvox.toml
density --corner tt --samples 2 --at xfs=0``, with abstol 10 pA and vntol
10 uV). RUN had risen at 3.453 us. The stop came 27.8 ns after a falling
clock edge, while the comparator decided. In its last 2 ns S1 rose through
the second stage's trip point (0.48 to 0.50 V), S2 fell from 0.82 to 0.55 V
and D rose from 0 to 0.35 V into the flip-flop's open master. IN moved by
less than 6 uV over the last 20 ns, and DAC and OUTN by less than 0.2 mV, so
neither the input network nor the select was switching. ngspice names the
last node that failed its convergence test, and that test stops at the first
failing node in matrix order. IN is the first node after the supplies and the
source, so its name points at no device. The step fell from 0.28 ns to
1.25e-21 s, an eighth of the smallest step of 1e-20 s, so the last cut was a
failed Newton solve.

The runs below were made on the deck of that sample by hand, one ngspice
thread each, to 3.7 us. The resumed runs continue from the state stored at
3.628035 us, the last point before the stop, so only the named change differs
from there on.

==========================================================  =====================
Change to the sample-1 deck                                 Result
==========================================================  =====================
none                                                        stopped at 3.62804 us
itl4 of 3, or of 100                                        stopped, the same run
ngspice's default abstol of 1 pA and vntol of 1 uV          through
XDUT ahead of the sources (the same devices reordered)      through
1 pF from IN to ground, either option set                   through
PSP103 compiled here from the kit's source                  through
resumed, BS load altered to its own 20 fF or to 20.0001 fF  stopped at 3.62804 us
resumed, BS load at 25 fF                                   through
resumed, 0.25 fF more on the VDD-good comparator's OUTA     through
==========================================================  =====================

OUTA sits precharged at VDDD while CLK is low and takes no part in the
decision, so 0.25 fF on it moves no waveform of the core. That change alone
carried the step through. The stop is therefore not a property of any node
or waveform of the circuit but of the rounding inside Newton's solve at that
step, and no capacitance or device change can be judged by it, because every
change moves it. itl4 of 3 gave the same run to the last time point, so this
ngspice build does not take itl4 as its transient iteration limit, and the
itl4 rows of notes 9.2 and 9.7 say nothing of the Newton loop.

The full runs below give the density error and the coupled error at both
values of abstol (vntol 10 uV with 10 pA, 1 uV with 1 pA). The two nominal
runs took 205799 and 205760 time points, so the options no longer shorten
the deck, and their times differ by the machine's load.

=====================================  ======  =======  ========  ========
Run (29.7 us, tt unless named)         abstol  Error    Coupled   Time (s)
=====================================  ======  =======  ========  ========
0 FS, nominal, ``--samples 2``         10 pA   0        -0.00056  703
0 FS, nominal, ``--samples 0``         1 pA    0        -0.00056  732
0 FS, sample 1, deck by hand           10 pA   stopped  -         -
0 FS, sample 1, deck by hand           1 pA    0        +0.0022   632
sf, -0.5 FS, nominal, ``--samples 0``  1 pA    -0.0078  -         598
=====================================  ======  =======  ========  ========

The stop of note 9.7 (sf, -0.5 FS) did not recur at ngspice's default abstol
and vntol on the circuit as now drawn. The sf run with the options was not
repeated here.

Not changed. The runs above were made on the core before the balance of
note 9.14. With that balance, the same sample at tt and 0 FS and the sf
-0.5 FS run both ran through with the options (note 9.14), so no stop is
known on the circuit as now drawn with either set, and the options stay as
they are, which leaves every other run's figure as it was. A stop of this
kind can recur at another instant in another run. It is recognised by a
named node that is not moving and by a stop that a change elsewhere in the
circuit removes, and it says nothing of the circuit.

9.14 The balance on the bridge's common mode
--------------------------------------------

While RUN is high, the upper half of the replica's copy of the feedback ends
on OUTP (core pin FBP) and the lower half on OUTN, so GATE sees OUTP + OUTN
where it saw VDDO, and the balance follows the bridge's common mode, the
change that note 9.9 left unbuilt. While RUN is low the bridge is tristated, and the halves
end on VDDO and VSS as before. A transmission gate at each end passes OUTP
or OUTN, and one device passes VDDO or VSS. Each is a quarter of the
feedback select's device, so that its share of a half (4 Rdac) is the
select's share of Rdac, and the replica drives them from its own inverter of
RUN. The drawn core grew from 173.7 x 172.3 um to 188.7 x 174.4 um.

The replica loop carries the term to X well beyond the audio band, and the
2 pF at BAL was kept. The figures below are from an ngspice AC run outside
the benches, of the replica and Rbal alone (schematic, X held at the trip
point), from FBP to the current into X, taken against its DC value.

=======  ====================  ======================  ============
Corner   Gain at 20 kHz        Phase at 20 kHz (deg)   -3 dB (MHz)
=======  ====================  ======================  ============
tt       1.0001                -1.1                    1.49
slow     1.0001                -2.0                    0.88
fast     1.0001                -0.8                    2.10
=======  ====================  ======================  ============

The model takes the balance level per volt of OUTP + OUTN (bias_bridge) from
a sweep of FBP with RUN high and FB at ground, beside bias_vddo with RUN low.
The two agree within 1.6 % at every corner (-1.007 against -1.009 V/V at
tt). While the bridge runs, the balance follows VDDO less the supply current
times ron_p - ron_n in the model, as it does in the circuit.

The model bench at each corner (``signoff sim signoff/lulvox.toml model
--corner C``, extracted core) gave the figures below. The figures before are
those of the CI run of 6319dcd, and a rerun of the model bench at tt on that
commit gave the same figures.

=======  ===============  ===============  ===============  ===============
Corner   Receiver (dB)    Loss (dB)        Bitstream (dB)   Floor (dBFS)
=======  ===============  ===============  ===============  ===============
tt       62.32 to 62.49   -2.22 to -2.15   57.68 to 57.84   -70.2 to -63.5
slow     60.21 to 60.73   -3.03 to -2.62   53.44 to 53.26   -69.7 to -69.1
fast     57.51 to 63.43   -8.36 to -1.93   57.39 to 61.96   -58.9 to -61.5
sf       59.35 to 62.58   -5.85 to -2.55   56.45 to 57.85   -61.8 to -63.6
fs       60.88 to 61.68   -3.48 to -2.41   57.44 to 57.70   -70.3 to -68.3
=======  ===============  ===============  ===============  ===============

The receiver_loop_sndr row is now met at every corner, the least margin at
slow. The receiver_loop_loss row is still missed at every corner, by 0.9 to
1.6 dB, which is the supply term of note 9.9. The bitstream at fast now meets
the sndr_stretch row, and the floor at fast now meets the noise_floor row.
The filtered bitstream rose by 0.1 to 4.7 dB at every corner (60.99 dB at
fast).

The floor at tt rose by 6.7 dB, set now by the tone at -60 dBFS. The model
with the former balance on the new parameters gave -64.1 dBFS there, and the
new balance with the former bias_v gave -70.1 dBFS, so the rise comes from
the end devices, which lift the balance level bias_v by 0.7 % (1.7 mV), not
from the common-mode term. Switches of the select's full size lift it by
0.2 %, but gave the floors below (same bench), and were not kept.

=======  ===============  ===============  ===============
Corner   Receiver (dB)    Loss (dB)        Floor (dBFS)
=======  ===============  ===============  ===============
tt       62.52            -2.44            -66.2
fast     63.20            -2.63            -59.9
sf       62.30            -2.70            -58.5
=======  ===============  ===============  ===============

The floor at these small tones follows the 0 FS point through the loop's
idle pattern (note 9.10), so it is no measure of the balance's accuracy. The
density at silence (``signoff sim signoff/lulvox.toml silence --corner C``)
moved by 0.0006 or less: 0.0000064 at tt, 0.0011 at fast and 0.000026 at sf,
against -0.00043, 0.00051 and 0 in the CI run.

The loop still works with the bridge in it. The density bench at tt and 0 FS
(``signoff sim signoff/lulvox.toml density --corner tt --at xfs=0``,
extracted core) gave 128 ones in 256 clocks, an error of 0, and -0.00046
behind the coupling capacitor. Its first mismatch sample gave +0.0039, and
the other seven were not run. The same bench with ``--samples 0`` gave the
figures below, each the density row's figure at that corner in the CI run.
The first run is where the bridge's term is largest, the second where note
9.5 leaves the least margin, and the third the run that stopped in note 9.7,
which went through.

=======  ===========  ==========  ======
Corner   Input (FS)   Error       Ones
=======  ===========  ==========  ======
fast     +0.5         +0.0078     194
slow     +0.5         +0.0156     196
sf       -0.5         -0.0078     62
=======  ===========  ==========  ======

The agreement bench at +0.5 FS
(``signoff sim signoff/lulvox.toml agreement --corner C --at xfs=0.5``)
gave a density difference of -0.00022 at tt and +0.00033 at fast, where
the switches differ most, with one rising edge more in the model at both.
The replica's phase margin (stability bench, every corner) moved by 0.3
degrees or less, to 60.4 degrees at fast.

The drawn core passes its own sign-off (``signoff run
signoff/lulvox_core.toml``: DRC, LVS, PEX, core_quiescent at 23.6 uA and the
planted layout slip).

Not run: the whole sign-off run, the density bench at the other corners and
levels and its mismatch samples, the agreement bench at the other corners and
levels, the silence bench at slow and fs, and the efficiency, supply-step,
receiver, trim and logic benches, while the change was made.

The fresh-clone CI run of 5c845ef then ran every row on this core. Every
row of the specification was met at every corner, receiver_loop_sndr and
noise_floor included (60.73 dB and -61.5 dBFS at their worst corners), and
all eight mismatch samples of the density ran through (0 to +0.0039). Two
figures moved in ways not looked into: the efficiency at tt read 93.70 %
against 95.27 % in the run of 6319dcd (93.2 to 95.4 % over the corners,
limit 80 %, stretch 90 % at tt), and model_edges now misses at 0 FS at tt
and sf, where it missed at tt, slow, sf and fs before.

9.15 The speech-level floor against offset and dither, on the model
-------------------------------------------------------------------

The floor at fast (-58.9 dBFS at the -50 dBFS tone, note 9.10) is the idle
pattern of a first-order loop. Near 0 FS the loop runs 1010 with slow
slips, whose tones fall in the band for small inputs. Two cures were run on
the loop model with the model bench's parameter files of the CI run of
6319dcd (``python3 -m lulvox.model`` functions, 131072 clocks a level, the
floor levels of the row). Neither is built.

The first moves the balance level (bias_v) by a fixed amount, which gives
the loop a DC offset and moves the idle tones above the band for inputs
smaller than the offset. The second adds a Gaussian dither at the
comparator's decision, given in volts at OUT, drawn afresh each clock. The
loop shapes a dither at the quantiser like its own error, so it costs little
in the band. The next table gives the worst floor of the row's five levels
(dBFS) and the SNDR at -6 dBFS (dB).

=================================  ======  ======  ======  ======  ======
Case                               tt      slow    fast    sf      fs
=================================  ======  ======  ======  ======  ======
As built, floor                    -70.2   -69.7   -58.9   -61.8   -70.3
bias_v -5 mV, floor                -70.9   -70.9   -68.9   -75.2   -73.6
bias_v +5 mV, floor                -71.4   -73.1   -63.2   -70.4   -72.6
Dither 2 mV rms, floor             -74.2   -71.2   -62.4   -70.5   -73.1
As built, SNDR at -6 dBFS          57.7    53.4    57.4    56.5    57.4
Dither 2 mV rms, SNDR at -6 dBFS   58.5    54.1    57.6    57.1    58.5
=================================  ======  ======  ======  ======  ======

The offset of -5 mV moves the density at 0 FS by -0.0017 to -0.0030 and
meets the row at every corner, but a mismatch sample's own offset (up to
0.004 at 0 FS, section 8.1) is as large, so the floor of a part would depend
on its offset. The dither meets the row at every corner and raises the SNDR
by up to 1.1 dB. At fast 0.3 mV left the floor at -58.7 dBFS and 1 mV gave
-60.8 dBFS. The comparator's own noise, about 0.3 mV at OUT by the noise
density of the integrator's unit devices over the first stage's bandwidth
(an estimate, not a run), is too small to serve. A dither source (a
pseudo-random bit from the sequencer's clock domain coupled into the
comparator's first stage) is the fix that follows, and it was not built.

These runs were made on the core before the common-mode balance of note
9.14, with which the floor at fast meets the row (-61.5 dBFS) and the floor
at tt fell to -63.5 dBFS. Both moves follow from where the loop balances at
0 FS, which is why a dither, not the balance point, is the cure that holds.

9.16 The open-loop receiver row retired
---------------------------------------

The receiver bench drives the output stage open-loop with the model's
bitstream and compares the receiver current with that bitstream
(receiver_sndr, at least -1 dB). With the loop closed around the bridge the
bitstream already carries the output stage's correction, so that comparison
no longer describes the macro, and receiver_loop_sndr judges the receiver
current of the closed loop on the application's supplies in its place. The
open-loop row was kept until the closed-loop row was met at every corner:
with the balance of note 9.14 the model bench gave 62.49 dB at tt, 60.73 at
slow, 63.43 at fast, 62.58 at sf and 61.68 at fs, against 60 dB (note 9.14,
``signoff sim signoff/lulvox.toml model --corner C`` on the extracted core).
The row was then removed from the configuration. The receiver bench stays,
with no row, and ``make receiver-open`` runs it at every corner.

The fresh-clone CI run of 5c845ef repeated the closed-loop figures at every
corner (62.48, 60.73, 63.43, 62.58 and 61.68 dB).

9.17 Two readers broken by the shared density run
-------------------------------------------------

``make typical`` ran the efficiency bench in a folder of its own, where no
density run lay, so once the efficiency bench read the density bench's run
(note 9.11) the target failed. Fix: the target runs the density and
efficiency benches at +0.5 FS in one folder and the other two levels apart.
The density_coupled row, defined at 0 FS, is then also printed at +0.5 FS by
``--at xfs=0.5``, as it was before, and that figure means nothing.

``scripts/run_table.py`` gave the trim search 17 runs and 23.9 CPU minutes in
the CI run of 5c845ef: the corner folder, which holds the command's log,
counted again the 16 decks of its code sub-folders, and it read their stop
times only through a record. Fix: a run folder's files exclude those of the
run folders inside it, a wrapper folder whose own logs give no analysis time
is no run, and a stop given as ``.param stop`` counts. The trim search is
then 16 runs and 12.0 CPU minutes, and the CI run of 5c845ef 447.6 CPU
minutes in all. The planted faults' runs, which lie under faults/NAME/run/spec,
had also been read as spec runs; they are now rows of their own. Tests in
``tests/test_run_table.py`` cover the three cases.
