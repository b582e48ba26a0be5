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
run, and one transient of 500 ns. The table below gives each parameter, where
it comes from, and its value at tt from ``signoff sim signoff/lulvox.toml model
--corner tt``.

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
c_x, rz, c_int Node currents at X and ZERO in the AC run           1.56 pF, 18.7 k, 4.86 pF
c_out          OUT node in the AC run, gm from DC                  0.71 pF
cmp_tau_s      S1 against OUT at 1 MHz                             86.6 ns
dac_low_r      X and the DAC node with Q high, transient           164.0 k
dac_fall_s     Charge-equivalent step of the falling edge          0.92 ns
dac_rise_s     50% point of the rising edge                        0.76 ns
dac_tail_v/s   Exponential fit to the high side's shortfall        114 mV, 24.2 ns
dac_sag_s      Build-up, from the shortfall's charge               4.1 ns
cmp_delay_s    S1 crossing cmp_trip to D crossing, less CLK pin    2.59 ns
noise_v        .noise, see section 6                               259 uV
=============  ==================================================  ============

The source resistance (1 kohm, as in the density bench) and the coupling
capacitor (10 nF, a 100 Hz corner with Rb parallel to Rin) are application
values. The bench takes about 48 s on one core at tt: 17 s of ngspice and 27 s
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

======  =========  ==============================================================
Corner  SNDR (dB)  Run
======  =========  ==============================================================
tt      50.2       ``signoff sim signoff/lulvox.toml model --corner tt``
slow    55.5       ``signoff sim signoff/lulvox.toml model --corner slow``
fast    45.4       ``signoff sim signoff/lulvox.toml model --corner fast``
sf      48.5       ``signoff sim signoff/lulvox.toml model --corner sf``
fs      53.6       ``signoff sim signoff/lulvox.toml model --corner fs``
======  =========  ==============================================================

The limit is 50 dB at every corner and the stretch 60 dB, so the row is missed
at fast and sf and the stretch everywhere. The second harmonic sets the figure. The
charge error of each DAC edge, from the X movement and the high side's
shortfall, depends on the count of edges, which is an even function of the
input, and it is largest where Rz is far above 1/gm (2.0/gm at tt, 2.4/gm at
fast). Model runs gave 58.1 dB at tt with Rz at 0.4 of its value, 53.8 dB with
half, and 51.5 dB at fast with half, but also 56.7 dB at tt with no Rz and 58.1
dB with gm halved, so the SNDR does not fall steadily with Rz or gm. The
circuit was not changed here.

3. Agreement
============

The agreement bench characterises the core as the model bench does, runs the
extracted core with the density bench's input network and its real next stage
(lulvox_nog loading BS and QB, RUN low, TRIM at 0) for 289 clocks, and runs the
model from the same reset at the same source level. Both densities are taken
over clocks 32 to 287 as

    d = (ones - (OUT(288) - OUT(32)) / step) / 256

where OUT is read at the rising edges and step = (I_high + I_low) T / C is the
OUT change between a clock of Q = 0 and one of Q = 1 (114 mV at tt). A one pulls
the DAC's low current out of X and raises OUT, so a rise of OUT over the window
stands for ones that the input did not call for. A transistor run takes about
3.5 minutes on one core. If it stops with "timestep too small", the bench runs
it once more with a largest step of 0.5 ns in place of 1 ns, which the fs
corner at 0 FS needed (4.8 minutes).

The table below gives the density difference (model less transistors) and the
rising edges of both in the window, from ``signoff sim signoff/lulvox.toml
agreement --corner CORNER --at xfs=X`` of each case with the model of this
datasheet. The limit of model_agreement is 0.01 and that of the project row
model_edges 10 %.

======  ======  ============  ===========  =================  ==========
Corner  xfs     density_diff  Edges model  Edges transistors  Difference
======  ======  ============  ===========  =================  ==========
tt      -0.5    +0.0003       64           64                 +0.0 %
tt      +0.0    -0.0003       86           75                 +14.7 %
tt      +0.5    +0.0001       65           64                 +1.6 %
slow    -0.5    -0.0041       43           33                 +30.3 %
slow    +0.0    -0.0017       58           56                 +3.6 %
slow    +0.5    +0.0001       45           60                 -25.0 %
fast    -0.5    +0.0005       64           64                 +0.0 %
fast    +0.0    +0.0041       93           125                -25.6 %
fast    +0.5    -0.0004       65           65                 +0.0 %
sf      -0.5    +0.0012       63           64                 -1.6 %
sf      +0.0    +0.0016       91           101                -9.9 %
sf      +0.5    +0.0017       66           66                 +0.0 %
fs      -0.5    +0.0012       65           65                 +0.0 %
fs      +0.0    +0.0027       117          128                -8.6 %
fs      +0.5    -0.0002       63           62                 +1.6 %
======  ======  ============  ===========  =================  ==========

The density agrees within 0.005 in every case. The edges agree within 2 % at
+-0.5 FS at tt, fast, sf and fs. At 0 FS the loop sits between two limit
cycles (1010 and 1100), and which one it keeps depends on a few mV of OUT at
the comparator, so the model is 15 % high at tt and 26 % low at fast, and
within 10 % at slow, sf and fs. At slow the transistors run in pairs at +-0.5
FS (0011000000), while the model switches between pairs and single ones, 30 %
high at -0.5 FS and 25 % low at +0.5 FS. The model_edges row is missed in
these four cases.

4. Output spectrum
==================

``make spectrum`` runs the model for 2^20 clocks at the tt parameters of the
model bench, with a 991.8 Hz sine at -6 dBFS on bin 104 and the Hann window,
and gave an SNDR of 50.5 dB. The plot shows the second harmonic at about -51
dBc and the first-order shaping of the quantization noise above the band.

.. image:: plots/output_spectrum.png

5. SNDR against level
=====================

``make sndr-sweep`` runs the model at the tt parameters of the model bench for
131072 clocks at each level, with the measurement of section 2, and writes
``doc/sndr_sweep.csv`` and the plot below. The SNDR in the band is given in
the next table.

==============  =========
Level (dBFS)    SNDR (dB)
==============  =========
-60             13.9
-50             7.9
-40             10.4
-30             24.7
-20             39.9
-12             50.8
-6              50.2
-3              50.0
-1              50.9
0               51.5
==============  =========

From -12 dBFS up the SNDR stays near 50 dB, set by the second harmonic. Below
-20 dBFS the noise and distortion no longer fall with the level. At -40 dBFS
the third harmonic is 14 dB and the second 23 dB below the tone, because the
loop locks into its limit cycles near mid-scale (the dead zone of a leaky
first-order loop), so small inputs are reproduced with large distortion.

.. image:: plots/sndr_level.png

6. Thermal noise
================

ngspice has no periodic noise analysis, so the noise of the clocked loop is an
estimate. The model bench runs .noise on the extracted core with OUT held at
its trip point by a bench-only 1 GH inductor, which is open in the band, and
integrates the input-referred noise from 100 Hz to 10 kHz. It gave 11.5 uV rms
at tt, 10.5 uV at slow and 13.3 uV at fast, mostly flicker noise of the
inverter below 1 kHz. A lone rppd unit in the same deck must show 0.9 to 1.3
times its thermal noise, or the bench fails. The estimate enters the model as
one seeded Gaussian sample a clock, held for the clock, with the variance that
gives the same power in the band (259 uV rms at tt). It lies some 84 dB below
the -6 dBFS tone. The tt run without it gave 50.5 dB against 50.2 dB.

7. Integrator fault
===================

The planted fault ``tests/faults/rz_two_units.patch`` draws and netlists Rz
with two units. It was chosen from model sweeps on the tt parameters. The SNDR
held 50.2 dB down to an integrator gain of 20 and fell only to 45.9 dB at a
gain of 5, while the shortest channel that the kit allows still gave a gain of
17 (integrator_gain bench at tt on a patched copy). Against gm the SNDR did not
fall steadily (58.1 dB at half gm, 50.7 dB at a third). Two units of Rz gave
43.9 dB at tt and 46.3 dB at slow (``signoff sim signoff/lulvox.toml model
--corner tt`` and ``--corner slow`` on a patched copy after ``make layout``,
LVS matched), against 50.2 and 55.5 dB unpatched. The row is also missed
unpatched at fast and sf, so only the tt, slow and fs corners can show the
fault alone, and fs was not run patched.
