.. ----------------------------------------------------------------------------
.. design_review.rst    Plan review findings and their coverage
.. ----------------------------------------------------------------------------

==========================
Lulvox plan review results
==========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second set of cases was read from the plan
later. Rows 1 to 12 held for the plan. Rows 13 to 17 were worked by hand from
the first circuit's netlists, benches and documents, and each was then shown
by the shortest simulation named in its row before it was repaired. The last
column names the run or test that covers each row, or says that the part is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At +0.5 FS the coil current never reverses, so more dead time always
       lowers the VDDO current and a minimum-current trim picks code 15.
     - High
     - Banks sized so that code 15 stays under 1.2 ns (tt) and 1.5 ns (slow).
       The efficiency budget carries diode conduction at code 15.
     - Efficiency row at every corner with the committed code. The trim
       procedure and its tests are not built yet (pending).
   * - 2
     - One more or one fewer 1 in a 40-clock window moves the VDDO current by
       58 uA, against 2 to 4 uA a code, so the count decides the trim.
     - Medium
     - Windows corrected to a common count, logs with counts more than one
       apart refused.
     - Not built yet (trim procedure, pending).
   * - 3
     - The finite-gain leak at +-0.5 FS was missing from the density budget.
     - High
     - C = 5 pF, integrator inverter designed for 36 dB at fast, own budget
       line.
     - Density rows at +-0.5 FS at every corner and the integrator_gain
       row. With INT anywhere in its 95 mV half-swing and the lowest
       measured gain (36.6 dB at fast), X moves by at most 1.4 mV, worth
       0.0025 of density. The density runs put the mean of INT within 25 mV
       of the trip point at +-0.5 FS, worth 0.0007.
   * - 4
     - The core current budget summed to 31 uA with a full replica and the
       sequencer on VDD.
     - High
     - Half-width replica, sequencer on its own supply VDDD.
     - core_current row, measured on VDD alone.
   * - 5
     - At code 0 and the fast corner one NOR delay was shorter than the skew
       of the P and N driver chains, giving overlap in a leg.
     - Medium
     - Drivers inside lulvox_nog, each NOR senses both gates of the other
       phase through threshold-skewed gates.
     - Project row leg_gap at the fast corner and code 0.
   * - 6
     - With no DC feedback the integrator benches sat at a railed operating
       point and found no unity crossing.
     - High
     - Gain bench sweeps IN over the supply and takes the slope where OUT
       equals X. Stability bench holds X at the trip point with a 1 GH
       inductor.
     - integrator_gain, integrator_phase_margin rows at every corner. Both
       benches fail when no such point exists.
   * - 7
     - A fast replica tracks the supply ramp, so settling time after the ramp
       came out negative or unmeasured.
     - Medium
     - Figure is the last time outside the 1% band less the end of the ramp,
       never below 0. The bench fails when VMID is outside the band at the
       end.
     - replica_startup row at every corner.
   * - 8
     - A 256-clock window holds 191 or 192 ones depending on the start state,
       which uses most of the 0.01 agreement limit.
     - Medium
     - Both densities counted as ones plus the integrator state change in
       DAC steps.
     - Not built yet (agreement bench, pending).
   * - 9
     - The model keeps 50 dB SNDR down to about 13 dB of gain, so a shortened
       channel fault would pass.
     - Medium
     - Integrator fault chosen by a model sweep of SNDR against gain.
     - Not built yet (model and fault, pending).
   * - 10
     - The CI budget left out the longest run and counted no runs.
     - Medium
     - Runs counted, whole-circuit transients capped at 450 clocks.
     - CI wall time of each landing.
   * - 11
     - At power-up the input coupling capacitor charges through Rb and Rin
       with a time constant of 160 us or more, so a RUN after 12.8 us starts
       the bridge with IN far below VMID and drives full DC into the
       receiver.
     - High
     - RUN held low for at least five time constants of Cc with Rb parallel
       to Rin, or IN precharged during the hold. A power-up run with Cc
       fitted.
     - Not built yet (sequencer, pending).
   * - 12
     - The coil time constant is 21 clocks, so a 60-clock settling and
       40-clock window let settling and the bit pattern decide the trim.
     - Medium
     - Every code from the same reset with identical bitstreams, read at
       least 200 clocks after RUN. On the tester, 10 ms a code.
     - Not built yet (trim procedure, pending). The block-level code sweep
       in output_stage follows the rule.
   * - 13
     - The density is one half at 0 FS only at a trip ratio of 9/22, and the
       trip ratio is 0.428 at sf and 0.385 at fs, worth -0.019 and +0.025.
     - High
     - IN biased at the DAC's balance point. The replica's input gets 10
       units from VMID, 26 to VDD and 18 to VSS, so VMID follows the trip
       point. Equal DAC sides were tried and dropped (design notes 1.8, 1.9).
     - density rows at the sf and fs corners, which the sign-off
       configuration carries beside tt, slow and fast.
   * - 14
     - gm T / C is 2.1 at tt and 1.2 at slow, so OUT jumps the wrong way by
       I/gm at each DAC edge and the loop runs in pairs (1100 at 0 FS, 32
       rising edges in 256 clocks at +0.5 FS at tt).
     - High
     - One rppd unit in series with C nulls the Miller zero. The X movement
       and the DAC's slow high side have their own lines in the density
       budget (datasheet section 6.2, design notes 1.10, 1.11).
     - The density bench prints the rising edges of its window at every
       corner. On the extracted core at sf and fs (signoff sim of
       2026-12-23) it gave 62 to 66 at +-0.5 FS and 100 to 128 at 0 FS.
   * - 15
     - The benches took VMID from an operating point with VIN at 0.5 V,
       whose current through Rb pulled VMID by 3.7 mV at slow.
     - Medium
     - VMID is taken again with VIN on VMID, which is the rest level behind
       a coupling capacitor, and the input is applied on top of it.
     - The run log of density, efficiency, core_current and reset prints
       input_fs (against the rest level) and input_pin_fs (against the moved
       pin), 0.5 and 0.485 at +0.5 FS and tt.
   * - 16
     - RESET_B low forces Q low while RUN = EN stays high, so one bridge
       diagonal stays on and 2.3 to 2.7 mA of DC flows in the receiver.
     - Medium
     - RUN is EN AND RESET_B, a kit AND gate on VDDD at the top level, until
       the sequencer takes its place.
     - reset bench and the rows reset_off_clocks (at most 2 clocks) and
       reset_load_ua (at most 10 uA) at every corner. At tt the last switch
       is off 1.2 ns after RESET_B falls.
   * - 17
     - The bridge's Ron comments bound the slow efficiency at 95.5 %, below
       the reported 95.85 %. The leak line assumed INT a quarter step off
       threshold while INT swings 190 mV. The gain, stability and start-up
       benches loaded OUT with three times the comparator's first stage.
     - Low
     - Ron measured at five corners and the comments corrected (slow: P 11.7
       ohm, N 11.7 ohm, bound 95.25 %). The leak line now takes the whole
       INT excursion. The gain and start-up benches drive lulvox_core, whose
       comparator loads OUT, and the stability bench loads OUT with a
       lulvox_comparator and the loop nodes with their extracted wire
       capacitance.
     - bridge_ron bench at every corner; integrator_gain, stability and
       startup rows.
