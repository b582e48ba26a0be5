.. ----------------------------------------------------------------------------
.. model.rst    Loop model: equations, parameters and figures
.. ----------------------------------------------------------------------------

==========
Loop model
==========

1. Model
========

``model/lulvox_loop.sv`` is a real-number SystemVerilog model of the modulator
loop that runs in Icarus (``iverilog -g2012``). Between DAC edges the core is a
linear network, which the model solves exactly over each interval by the
matrix exponential of the network augmented with its inputs. The DAC edges
fall at their measured delays inside the period, so 131072 clocks take about
27 s. ``model/lulvox_loop_tb.sv`` drives it with the benches' clock (first
rising edge at 50 ns, reset released at 30 ns) and records Q and OUT at every
edge.

The module has the ports below. Icarus 13 carries the real ports as declared.

=========  =========  ========================================================
Port       Direction  Function
=========  =========  ========================================================
clk        input      10 MHz sampling clock
reset_b    input      Flip-flop reset, active low
vin        input      Source voltage (V) ahead of Rs and the coupling capacitor
bs         output     Bitstream, flip-flop Q
out_v      output     Integrator output (V), updated at each rising edge
=========  =========  ========================================================

The parameters are read at time 0 from the file named by ``+params=FILE``,
one "name value" line each in SI units. A missing, repeated, unknown or
unreadable entry stops the run.

1.1 Network
-----------

The states are the coupling capacitor voltage, X, the voltage across C (ZERO
less OUT), OUT and the two terms of the DAC's high-side shortfall. IN has no
capacitance of its own and is solved from its three branches. With the DAC at
level V_d through R_d the equations are

.. code-block:: text

    i_s           = (vin - v_cc - v_in) / Rs          Cc  dv_cc/dt = i_s
    i_s           = (v_in - VMID) / (Rb + R_vmid) + (v_in - X) / Rin
    i_z           = (X - v_c - OUT) / Rz              C   dv_c/dt  = i_z
    Cx  dX/dt     = (v_in - X) / Rin + (V_d - tail - X) / R_d - i_z
    Cout dOUT/dt  = i_z - gm (X - Vt) - (gm / A) (OUT - Vt)
    dtail/dt      = -tail_slow / tau_tail - tail_fast / tau_sag

The inverter is linearised at its trip point Vt, where OUT equals X, with its
transconductance gm and DC gain A, so the finite-gain leak and the X movement
of I/gm at each DAC edge are both in the equations. Rz carries the feedthrough
to OUT that the zero-nulling resistor leaves. With Q high the DAC is 0 V
through R_low. With Q low it is V_high through R_high, less a shortfall that
starts at each rise as tail_slow = -tail_fast = dac_tail_v and decays with the
two time constants. OUT stays at a rail while the inverter and C push it
further out, which is how the loop leaves the reset point.

1.2 Comparator and flip-flop
----------------------------

The comparator's first stage S1 follows cmp_trip - cmp_gain (OUT - vth)
through one pole, cmp_tau_s, and stays between its rails cmp_low and cmp_high.
The flip-flop takes Q = 1 at a rising edge when S1 was above cmp_trip
cmp_delay_s before it, the delay of the two later stages less the clock pin's
own. The DAC follows Q after dac_fall_s or dac_rise_s. The period is solved at
its first edge, and the source is held over it at the value that the
testbench sets half a period ahead.

1.3 Parameters
--------------

The model bench characterises the extracted lulvox_core at the corner that
signoff gives it, with three ngspice decks that include the corner's header
and the extracted netlist (``benches/model_dc.sp``, ``model_ac.sp``,
``model_tran.sp``): four DC sweeps, one AC run at 1, 3 and 5 MHz with a .noise
run, and one transient of 600 ns. The table below gives each parameter, where
it comes from, and its value at tt from ``signoff sim signoff/lulvox.toml model
--corner tt`` on the core with Rz of four units.

=============  ==================================================  ============
Parameter      Source                                              tt
=============  ==================================================  ============
vt, gain       DC sweep of IN, OUT free: OUT equals X, slope       446.4 mV, 75.9
gm             DC sweep of IN, OUT held at vt through 1 kohm       107.4 uS
rin, rb        Source current against IN-X and IN-VMID             181.8 k, 1.005 M
dac_high_v/r   X against the DAC current, Q held low               1.099 V, 236.6 k
vmid, r_vmid   VMID against the current in Rb                      443.8 mV, 32.5 k
vth            DC sweep of OUT: D crosses half the supply          446.1 mV
cmp_trip/gain  S1 at vth, slope of S1 against OUT                  469.3 mV, 77.8
cmp_low/high   S1 range over the sweep                             51, 1038 mV
c_x, rz, c_int Node currents at X and ZERO in the AC run           1.63 pF, 4.66 k, 4.88 pF
c_out          OUT node in the AC run, gm from DC                  0.44 pF
cmp_tau_s      S1 against OUT at 1 MHz                             86.6 ns
dac_low_r      X and the DAC node with Q high, transient           164.0 k
dac_fall_s     Charge-equivalent step of the falling edge          0.86 ns
dac_rise_s     50% point of the rising edge                        0.76 ns
dac_tail_v/s   Exponential fit to the high side's shortfall        149 mV, 17.2 ns
dac_sag_s      Build-up, from the shortfall's charge               3.2 ns
cmp_delay_s    S1 crossing cmp_trip to D crossing, less CLK pin    2.58 ns
noise_v        .noise, see section 6                               259 uV
=============  ==================================================  ============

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
values. The bench takes about 50 s on one core at tt: 24 s of ngspice and 25 s
of model.

2. SNDR
=======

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
to four units from ``signoff sim signoff/lulvox.toml model --corner CORNER``
after ``make layout`` with each count in the layout script and the
integrator's schematic.

=====  =========  ======  ======  ======  ======  ======  =====
Units  Rz (tt)    tt      slow    fast    sf      fs      Worst
=====  =========  ======  ======  ======  ======  ======  =====
1      18.7 k     50.8    55.0    45.5    49.0    53.8    45.5
2      9.33 k     53.4    51.2    51.4    55.2    58.7    51.2
3      6.22 k     59.6    54.2    54.6    58.2    61.5    54.2
4      4.66 k     60.8    55.3    55.3    59.7    60.9    55.3
=====  =========  ======  ======  ======  ======  ======  =====

Four units give the highest worst case, 55.3 dB at slow and fast, and are the
design. The limit of 50 dB is met at every corner, and the stretch of 60 dB at
tt and fs only. Rz is then 0.5/gm at tt and 0.3/gm at slow (gm 107 and 60 uS).
With one unit the second harmonic set the figure. Each DAC edge moves X by
I/gm and the high side settles late, and the charge error of an edge depends on
the count of edges, which is an even function of the input. A lower Rz leaves
less of the X movement on OUT at the comparator. With four units the third
harmonic is the largest in the band (section 4).

With four units the integrator's phase margin was 84.8 deg at fast and 93.6
deg at slow (``signoff sim signoff/lulvox.toml stability --corner fast`` and
``--corner slow``), against the limit of 45 deg.

2.1 Coupling capacitor at the start
-----------------------------------

The model starts the coupling capacitor at the DC voltage that the running
loop holds across it, with X at the trip point, and starts the sine at the
phase atan(w tau) at which the capacitor's steady state has no AC part. Both
parts of its voltage therefore start on their steady state, and no decaying
term enters the record. To show that the figure does not depend on this, the
tt parameters were run with Cc set to 0 (DC-coupled, the source amplitude
then equal to the level after the network) by ``python3 -m lulvox.model sweep
--params P --levels -6 --table T``, with P a copy of the tt parameter file
with cc 0. It gave 60.6 dB against 60.8 dB with Cc.

3. Agreement
============

The agreement bench characterises the core as the model bench does, runs the
extracted core with the density bench's input network and its real next stage
(lulvox_nog loading BS and QB, RUN low, TRIM at 0) for 289 clocks, and runs the
model from the same reset at the same source level. A transistor run takes
about 4 minutes on one core. If it stops with "timestep too small", the bench
runs it once more with a largest step of 0.5 ns in place of 1 ns.

The integrator state is OUT, the integrator output (port INT), read at the
rising clock edges 32 to 288. On transistors it is interpolated at the edge
instants (50 ns + k 100 ns), and the model records it at each edge before the
DAC moves. Q of clock k is Q read 40 ns after edge k. Both densities over
clocks 32 to 287 are taken as

    d = (ones - (OUT(288) - OUT(32)) / step) / 256

A one pulls the DAC's low current out of X and raises OUT, so a rise of OUT
over the window stands for ones that the input did not call for. The step is
the change of OUT per count measured on the transistor window. OUT at an edge
also holds a feedthrough of the DAC level of the clock before it, so the
change over clock k is fitted by least squares as b + step Q(k) + f (Q(k) -
Q(k-1)), and both densities use the transistors' step. Strictly alternating
bits cannot separate step from f, and the bench then fails. The measured step
at tt is about 95 mV (65 mV at slow), below the 112 mV of (I_high + I_low) T /
C from the tt parameters, and the model's own fit is printed beside it
(step_model_mv).

The table below gives the density difference (model less transistors) and the
rising edges of both in the window, from ``signoff sim signoff/lulvox.toml
agreement --corner CORNER --at xfs=X`` on the core with Rz of four units. The
limit of model_agreement is 0.01 and that of the project row model_edges 10 %.

======  ======  ============  ===========  =================  ==========  =========
Corner  xfs     density_diff  Edges model  Edges transistors  Difference  Step (mV)
======  ======  ============  ===========  =================  ==========  =========
tt      -0.5    -0.0001       32           32                 +0.0 %      97.6
tt      +0.0    +0.0013       55           63                 -12.7 %     94.4
tt      +0.5    +0.0004       32           32                 +0.0 %      95.8
slow    -0.5    +0.0016       23           21                 +9.5 %      65.1
slow    +0.0    +0.0011       32           30                 +6.7 %      64.9
slow    +0.5    -0.0014       24           22                 +9.1 %      65.6
fast    +0.0    -0.0004       57           58                 -1.7 %      141.5
sf      +0.0    +0.0020       48           49                 -2.0 %      97.1
======  ======  ============  ===========  =================  ==========  =========

The density agrees within 0.002 in every case. The edges agree exactly at
+-0.5 FS at tt, within 10 % at every input at slow and within 2.1 % at 0 FS at
fast and sf. At tt, 0 FS, the loop sits between two limit cycles (1010 and
1100), and which one it keeps depends on a few mV of OUT at the comparator, so
the model is 12.7 % low and the model_edges row is missed there. The fast and
sf corners at +-0.5 FS and the fs corner were not run on this design.

The density bench at fast, 0 FS (``signoff sim signoff/lulvox.toml density
--corner fast --at xfs=0.0``), gave an error of 0 with 128 ones and 58 rising
edges, and from -0.0039 to +0.0039 over its 8 mismatch samples, against the
limit of 0.02.

4. Output spectrum
==================

``make spectrum`` runs the model for 2^20 clocks with a 991.8 Hz sine at -6
dBFS on bin 104 and the Hann window. With the parameters of ``signoff sim
signoff/lulvox.toml model --corner tt`` on the core with Rz of four units
(``make spectrum MODEL_PARAMS=FILE``, FILE its model.params) it gave an SNDR
of 61.0 dB. The plot shows the third harmonic at about -65 dBc, the fourth at
-71 dBc and the second at -79 dBc, and the first-order shaping of the
quantization noise above the band.

.. image:: plots/output_spectrum.png

5. SNDR against level
=====================

``make sndr-sweep`` runs the model for 131072 clocks at each level, with the
measurement of section 2, and writes ``doc/sndr_sweep.csv`` and the plot
below. It was run with the tt parameters of section 4 (``make sndr-sweep
MODEL_PARAMS=FILE``). The SNDR in the band is given in the next table.

==============  =========
Level (dBFS)    SNDR (dB)
==============  =========
-60             25.9
-50             33.8
-40             18.1
-30             40.2
-20             51.3
-12             51.7
-6              60.8
-3              61.9
-1              54.1
0               55.2
==============  =========

The SNDR peaks at 61.9 dB at -3 dBFS. It is 54 to 55 dB at -1 and 0 dBFS and
51 to 52 dB at -20 and -12 dBFS. Below -30 dBFS it no longer follows the level
(18.1 dB at -40 dBFS), which fits the limit cycles of a leaky first-order loop
near mid-scale. The spectra at these levels were not examined on this design.

.. image:: plots/sndr_level.png

6. Thermal noise
================

ngspice has no periodic noise analysis, so the noise of the clocked loop is an
estimate. The model bench runs .noise on the extracted core with OUT held at
its trip point by a bench-only 1 GH inductor, which is open in the band, and
integrates the input-referred noise from 100 Hz to 10 kHz. It gave 11.5 uV rms
at tt, 10.5 uV at slow and 13.3 uV at fast, mostly flicker noise of the
inverter below 1 kHz. A lone rppd unit in the same deck must show 0.9 to 1.3
times its thermal noise, or the bench fails.

The estimate enters the model at the source as one seeded Gaussian sample a
clock, held for the clock. Samples of deviation v held for T have a one-sided
density of 2 v^2 T sinc^2(f T), which is flat within 3 ppm up to 10 kHz at T =
100 ns, so the power from 100 Hz to 10 kHz is 2 v^2 T (9900 Hz). The deviation
that gives the .noise power is therefore

    v = v_band / sqrt(2 T (B - f_low)) = 11.54 uV / sqrt(2 x 100 ns x 9900 Hz)
      = 11.54 uV / 0.0445 = 259 uV

at tt. The band power lies some 84 dB below the -6 dBFS tone. The tt
parameters run with noise_v set to 0 in the same way as in section 2.1 gave
61.3 dB against 60.8 dB with it.

7. Integrator fault
===================

The planted fault ``tests/faults/rz_one_unit.patch`` draws and netlists Rz as
one unit where the design has four in parallel, a count left at its earlier
value in both the layout script and the schematic, so LVS still matches. On a
patched copy, ``make layout`` and ``signoff run signoff/lulvox_core.toml --only
drc,lvs,pex -j 1`` passed DRC, LVS and extraction, and ``signoff sim
signoff/lulvox.toml model --corner fast`` gave 45.5 dB, against 55.3 dB
unpatched, so the sndr row fails at fast. The sweep of section 2 gives the
patched figures at the other corners (one unit): 49.0 dB at sf also misses the
limit, and tt, slow and fs pass.
