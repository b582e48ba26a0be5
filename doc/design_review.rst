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
later. Each finding below held for the plan. The last column names the run or
test that covers it in this design, or says that the part is not built yet.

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
     - Density rows at +-0.5 FS at every corner (worst 0.0117 at slow) and
       the integrator_gain row. From the measured gain of 36.6 dB at fast,
       T/(A (Rin||Rdac) C) a quarter step off threshold gives 0.0009, inside
       the 0.002 line.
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
