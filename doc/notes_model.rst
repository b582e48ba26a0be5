.. ----------------------------------------------------------------------------
.. notes_model.rst    Design failures of the loop model, with cause and fix
.. ----------------------------------------------------------------------------

=======================
Loop model design notes
=======================

Each note gives a failure met while building the loop model, its cause and its
fix. The figures come from ``signoff sim signoff/lulvox.toml model`` or
``agreement`` at the named corner, or from model runs on the parameters of
such a run.

1. Model
========

1.1 Coupling capacitor charged by the reset point
-------------------------------------------------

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

1.2 Edges and density off with the DAC switched at its 50% point
----------------------------------------------------------------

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

1.3 Comparator as a fixed delay
-------------------------------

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

1.4 Output capacitance from a two-unknown fit
---------------------------------------------

Fitting gm and Cout together from the OUT node at 5 MHz gave 0.9 pF at tt and
12.9 pF at slow, where OUT moves little against X at that frequency and the two
unknowns trade against each other.

Fix: gm and the output conductance come from the DC points, and Cx, Rz, C and
Cout are least-squares fits over the three AC frequencies (1, 3 and 5 MHz).
Cout is 0.71 pF at tt and 0.59 pF at slow.

1.5 Run time of the model
-------------------------

Scheduling one event for each interval of the period (four a clock) took 53 s
for 131072 clocks in Icarus. Fix: the whole period is solved at its first edge,
with the source held at the value that the testbench sets half a period ahead,
and the solutions of the fixed intervals are looked up once. The record takes
about 27 s with the first stage's pieces, and the model bench 48 s at tt.

1.6 Icarus limits
-----------------

Icarus 13 refuses a function that calls a task, names ``solve`` and ``release``
(keywords of SystemVerilog), and a task output bound to an array element, which
it leaves unwritten with no message. The model uses tasks with scalar outputs
for these. Real ports work in Icarus 13 as declared.

1.7 Timing run stopped at slow with a lower Rz
----------------------------------------------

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

1.8 Agreement step from the parameters
--------------------------------------

The agreement took its step from the parameters as (I_high + I_low) T / C,
112 mV at tt with four units of Rz. A fit of the change of OUT per clock
against Q on the transistor window gave 69 mV at -0.5 FS and 53 mV at 0 FS,
because OUT at an edge also holds the feedthrough of the DAC level of the
clock before, which follows Q in a limit cycle.

Fix: the change of OUT over clock k is fitted as b + step Q(k) + f (Q(k) -
Q(k-1)), which gave 98 and 94 mV on the same records, and both densities use
the transistors' step.

2. Design findings from the model
=================================

2.1 SNDR limited by the second harmonic
---------------------------------------

With Rz of one unit (18.7 kohm, 2/gm at tt) the model gave 50.8 dB at tt,
55.0 dB at slow, 45.5 dB at fast, 49.0 dB at sf and 53.8 dB at fs, so the
SNDR row was missed at fast and sf. The second harmonic set it. The charge
error of each DAC edge, from the X movement of I/gm and the high side's
shortfall, depends on the count of edges, which is an even function of the
input, and Rz far above 1/gm leaves the X movement on OUT.

Fix: Rz is drawn as four units in parallel (4.66 kohm, 0.5/gm at tt). Of one
to four units, four gave the highest worst case over the five corners, 55.3
dB at slow and fast. The SNDR of every count at every corner is tabled in
Loop model, section 2.
