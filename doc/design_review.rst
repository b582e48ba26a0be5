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
column names the run or test that covers each row.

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
       search picked code 15 at tt (trim_code row), and the sweep at every
       corner put the minimum on code 15 (datasheet section 8.5).
   * - 2
     - One more or one fewer 1 in a 40-clock window moves the VDDO current by
       about 110 uA with the receiver's response (58 uA was first estimated
       without it), against 2 to 4 uA a code, so the count decides the trim.
     - Medium
     - Every code runs from the same reset with the same bitstream. The
       procedure refuses a code whose counts of ones or of rising edges
       differ from code 0's, and takes the first matching run of up to
       three (row 37).
     - tests/test_trim.py (trim_ones, trim_rises, trim_no_match refused,
       trim_second_attempt picked).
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
     - model_agreement row at every corner and input.
   * - 9
     - The model keeps 50 dB SNDR down to about 13 dB of gain, so a shortened
       channel fault would pass.
     - Medium
     - Integrator fault chosen by a model sweep of SNDR against gain and gm.
       Neither gave a plausible slip, so the fault is one unit of Rz where
       the design has four.
     - The fault entry, caught by the sndr row.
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
     - lulvox_seq with HOLD straps of 32 to 65536 clocks, the logic bench,
       and the power-up run with Cc fitted (datasheet section 8.8).
   * - 12
     - The coil time constant is 21 clocks, so a 60-clock settling and
       40-clock window let settling and the bit pattern decide the trim.
     - Medium
     - Every code from the same reset with identical bitstreams, read at
       least 200 clocks after RUN. On the tester, 10 ms a code.
     - trim_search bench (window of clocks 200 to 239 after RUN, every code
       from the same reset) and the procedure's refusal of an early window
       (tests/test_trim.py).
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
     - One rppd unit in series with C nulled the Miller zero. The X movement
       and the DAC's slow high side have their own lines in the density
       budget (datasheet section 8.2, design notes 1.10, 1.11). The loop
       model later showed that one unit costs SNDR at fast and sf, and Rz
       became four units in parallel (design notes 4.2.1), with which the
       loop runs in pairs at +-0.5 FS again.
     - The density bench prints the rising edges of its window at every
       corner, and the sndr and model_edges rows judge the loop's dynamics.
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
     - RUN low whenever RESET_B is low. A kit AND gate did it first, and the
       sequencer now clears RUN asynchronously on RESET_B or EN low.
     - reset bench and the rows reset_off_clocks (at most 2 clocks) and
       reset_load_ua (at most 10 uA) at every corner, and the logic bench.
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

2. Review of the model, sequencer and trim
==========================================

The plan of the loop model, the sequencer, the trim procedure and the changes
to verification was reviewed once more, by a reviewer who had only the
specification and the plan and ran no simulation. The rows below give its
findings, worked by hand from the plan's figures, with the fix made or the
reason for none. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The counted runs come to about 230 CPU minutes, which fills 8 cores
       for 29 minutes only with perfect packing, and the core must be
       extracted before most benches start.
     - High
     - The density bench holds the output stage idle, the two sign-off
       configurations and the tests run side by side, and the trim search
       runs each code in 30 s. The density and agreement runs cannot be
       merged, because the specification's rows name two benches and
       benches share no results.
     - CI wall time of the final run (ci_time in signoff/pending while it is
       over 30 minutes).
   * - 19
     - On a tester the integrator is not reset and the offsets are
       untrimmed, so the bitstreams of the 16 codes can differ and the
       procedure would refuse the log.
     - High
     - None in the procedure, which the specification asks to refuse
       differing bitstreams. The tester holds reset until the integrator
       rails, so a die repeats its bitstream from the same reset, and a
       refused log sends the die back to the tester (datasheet section 3.4).
     - tests/test_trim.py refuses differing counts and signatures. Not run on
       a die.
   * - 20
     - The SNDR row judges the bitstream, so it cannot see the distortion
       that the dead time adds at the receiver, which grows with the top
       code that the trim picks.
     - Medium
     - The specification sets the SNDR row on the loop model. The receiver
       bench now drives the output stage with the model's bitstream and
       judges the receiver current against it (row 38). With the loop
       closed around the bridge the receiver_loop_sndr row judges the
       receiver current on the model (row 39).
     - receiver_loop_sndr row at every corner; the receiver bench, with no
       row since receiver_sndr was retired (design notes 9.16), by make
       receiver-open.
   * - 21
     - A coupling capacitor that starts discharged leaves a decaying term in
       the SNDR record worth 22 to 28 dB.
     - Medium
     - The model starts Cc at the voltage that the running loop holds across
       it, with the sine at the phase at which its AC part starts on its
       steady state.
     - A DC-coupled model run at tt against the coupled one (datasheet
       section 8.3).
   * - 22
     - A .noise run at the plain operating point finds the integrator
       railed, and the scaling of the injected noise is undefined.
     - Medium
     - .noise with OUT held at the trip point by a bench-only 1 GH inductor,
       and one held Gaussian sample a clock with the variance that gives the
       same power in the band. A lone rppd unit must show its thermal noise.
     - model bench at every corner, tests/test_model.py (held-sample
       deviation with a known answer).
   * - 23
     - A linear gm cannot reproduce the edge count where the inverter swings
       far at each DAC edge, and Rin, Rb, C and Rz were missing from the
       parameters.
     - Medium
     - Rin, Rb, Rz, C and the node capacitances are taken from the extracted
       core at each corner. A table model of the inverter was not built.
     - model_edges row at every corner and input, with its misses listed in
       signoff/pending.
   * - 24
     - A circuit fault patched in the schematic alone never reaches rows
       that simulate the extracted core.
     - Medium
     - Both circuit faults patch the layout script and the schematic alike,
       and rebuild the layout.
     - The Rin and Rz fault entries, LVS matched on each patched copy.
   * - 25
     - With ideal separate supplies the density runs with the bridge idle and
       switching agree by construction, so the idle bench hides nothing and
       shows nothing about coupling.
     - Medium
     - The efficiency bench counts the bitstream over its window with the
       bridge switching, held to the density limit at every corner. No
       supply or ground impedance is modelled in the benches.
     - density_running row. Shared supply and ground impedance not covered.
   * - 26
     - Under reset the integrator rails and IN drifts from VMID behind a
       coupling capacitor, so HOLD 00 after a long reset starts the bridge
       with a DC offset.
     - Medium
     - HOLD 00 is for a DC-coupled input or one that the system brings back
       to VMID, and every release of EN or RESET_B starts the full hold
       (datasheet section 3.4).
     - logic bench (a full hold after every release). No bench with Cc and a
       long reset was run.
   * - 27
     - If EN and RESET_B rise with the supply, nothing clears the
       sequencer's registers and RUN can start high.
     - Medium
     - Application rule: EN or RESET_B low until VDDD is valid and CLK runs.
     - Reset test on the RTL and the synthesised netlist, which starts from
       unknown registers and inputs.
   * - 28
     - Straps changed while counting could miss an equality compare and wait
       for the counter to wrap, and the exact count was not defined.
     - Low
     - The hold ends at or past its length, RUN stays high until a clear,
       and RUN rises on the (N + 2)th edge after release.
     - logic bench, with straps moved while counting and after RUN.
   * - 29
     - A stopped clock with EN high leaves one bridge diagonal on.
     - Low, raised to medium by row 36
     - The clock-loss detector of row 36.
     - clock_loss bench and rows.
   * - 30
     - One derate command with both -early and -late is refused, and the
       kit's slow Liberty is at 1.08 V and 125 C, not at 0.95 V.
     - Low
     - Two derate commands. The slack is given at the kit's Liberty corners,
       with 74 ns of setup slack in a 100 ns period. The netlist was not
       simulated at 0.95 V.
     - flow rows, datasheet section 8.7.
   * - 31
     - A log can hold nan, and ties at the log's resolution are ambiguous.
     - Low
     - Non-finite readings are refused, and readings are rounded to whole
       steps of the resolution before the pick.
     - tests/test_trim.py, with equal and unequal minima in both orders.
   * - 32
     - The agreement's state and step were not defined, and a wrong step
       brings back the window quantization.
     - Low
     - OUT at the rising edges, with the step measured on the transistor
       record.
     - tests/test_model.py, model_agreement row.

3. The macro in the hearing aid
===============================

A later review drove the macro as a hearing aid does, with a coupling
capacitor at the input, speech levels, the supply on one cell, a clock that
can stop and the tester's repeated runs. Each case was worked from the files,
several on the loop model with the parameters of each corner, before it was
repaired. The rows below give the case, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Behind a coupling capacitor the balance current that VMID sent through
       Rin had to come through Rb, so only 15 % of it flowed. The model with
       Cc fitted gave +0.023 of density at fs, with 0.1 mA of DC in the
       receiver.
     - High
     - Balance current to X through its own resistor from BAL, Rx to VSS,
       the replica's network an exact copy of X's, and Rb from a trip-point
       reference (design notes 1.16 and 1.22).
     - density_coupled and density_coupled_mismatch rows (DC-coupled run,
       source current through Rb parallel to Rin), density_silence row on
       the model over five time constants of Cc, every corner.
   * - 34
     - The DAC's high side settled through Rp and Rdac's substrate
       capacitance, so its charge in a clock depended on the bits before it.
       The in-band noise and distortion reached -37 to -57 dBFS at speech
       levels.
     - High
     - Symmetric DAC into one Rdac of 11 units. Rbal of 20 narrow units, so
       the leak keeps the idle dead band small. Rz of one unit
       (design notes 1.17 to 1.19).
     - noise_floor row on the model at -60 to -20 dBFS, every corner; sndr
       row; make sndr-sweep at every corner (datasheet section 8.4); the
       agreement bench for model_edges.
   * - 35
     - X rests at 0.41 VDD while behind Cc the source holds IN, so a ripple
       on VDD acts as an input of -0.41 of it. With one 10 ohm cell, the
       bridge's own supply current at -6 dBFS gave HD2 near -47 dBc.
     - High
     - No change inside the macro rejects it. The datasheet gives a
       first-order filter of 1 ms on the core supply (47 ohm, 22 uF) and
       the ripple limit (datasheet section 8.11).
     - supply_step bench at every corner (density change for a 50 mV step
       with the source held); model bench's cell figure; sndr_filtered row.
   * - 36
     - With the clock stopped and EN high, one diagonal stays on and 2.3 mA
       flows in the receiver, and a restart gives a click, because IN
       drifted behind Cc.
     - Medium
     - lulvox_clkdet, two RC timers and a NOR on VDDD, clears the sequencer
       within 5 us of the last edge, and a restart waits out the whole hold.
     - clock_loss bench and its three rows at every corner.
   * - 37
     - The trim procedure refused a good die whose decision near threshold
       was random, and readings of different bitstreams cannot be compared.
     - Medium
     - Up to three runs of a code, the first whose counts of ones and of
       rising edges equal code 0's is taken, and the die is refused when none
       does. The datasheet states that code 15 is the least efficient code.
     - tests/test_trim.py; trim_code row.
   * - 38
     - The listener hears the receiver current, which passes the latch, its
       dead time and the bridge outside the loop. At slow the code that the
       trim picks cost 4 dB of SNDR at the receiver.
     - Medium
     - A dead-time bank of 20 fF in all (1.33 fF unit), which adds little to
       the latch's own gap, so the trim still picks code 15 by its rule.
     - receiver_loop_sndr row at every corner; efficiency, nog_gap and
       trim_code rows. The receiver bench, which drives the latch from
       sources with the model's bitstream, has no row since receiver_sndr
       was retired (design notes 9.16).

4. The receiver inside the loop
===============================

The landing of the macro in the hearing aid was reviewed once more from its
netlists, benches, rows and documents, with arithmetic and short runs. It
found that the output stage, outside the loop, set what the listener hears,
and that CI had no room left. The rows below give each case with its fix and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - At slow the receiver current reached 56.3 dB against the bitstream's
       64.0 dB. The latch's own dead time delays each hard-switched edge by
       the sign of the coil current, outside the loop.
     - High
     - The loop closes around the bridge: OUTN takes the DAC inverter's place
       at Rdac while RUN is high (datasheet section 3.1). The model carries
       OUTN's edge times against the coil current (section 6.4). The
       replica's copy of the feedback ends on OUTP and OUTN while RUN is
       high, so the balance follows the bridge's common mode (design notes
       9.14).
     - receiver_loop_sndr and receiver_loop_loss rows at every corner on the
       model; density, efficiency, density_running and model_agreement rows
       with the bridge switching
   * - 40
     - With VDD behind the filter and VDDO on a 10 ohm cell, the bridge's
       second harmonic on VDDO multiplies the output (3.3 mV of ripple,
       receiver 61.7 dB against 64.9 dB at tt), and no bench saw it.
     - High
     - The replica's copy of the feedback sits on VDDO, and the replica's
       copy of Rbal is 5/4 of Rbal, so the balance follows the feedback's
       VDDO term in full (bias_vddo -1.009 against -1.02 needed, where the
       exact copy gave -0.82 through the balance loop's gain of about 4).
       The receiver row runs on the application's supplies.
     - receiver_loop_sndr row (10 ohm cell, 1 ms filter) at every corner;
       datasheet section 8.3
   * - 41
     - The bridge's return current shares VSS with the core's references,
       about -58.6 dBc of second harmonic per ohm of shared ground at
       -6 dBFS.
     - Medium
     - PGND pin for the latch, drivers and bridge, joined to VSS off the
       macro beside the source's reference. The model carries a shared
       ground resistance.
     - make ground-sweep (doc/ground_sweep.csv); datasheet section 8.11
       gives the largest shared resistance for which the receiver row
       holds, 0.1 ohm
   * - 42
     - With the 1 ms filter VDD stands at 55 % when an 8192-clock hold ends,
       below every signed supply, and nothing senses it.
     - High
     - lulvox_vddgood, a clocked comparator of VDD against 38/40 and 37/40
       of VDDD, is the third input of the sequencer's clear.
     - vdd_good bench and its seven rows at every corner; the density
       mismatch samples, which found the comparator's offset (design notes
       9.8). The power-up run with the filter was not made (about ten hours
       on one core) and stands in ``signoff/pending``, as does the
       detector's current, 1.92 uA against its 0.5 uA budget, after two
       attempts that each cost more elsewhere (design notes 9.12)
   * - 43
     - The core drew 25.0 uA of the 30 uA, leaving no room for a second
       integrator.
     - High
     - The trip-point reference is one unit of each type, and the copy of
       the feedback draws from VDDO. The core current's parts are tabled.
     - core_current row; make core-parts (datasheet section 4)
   * - 44
     - CI took 106 minutes of its 120-minute cap, and runs under load came
       near their own 30-minute limit.
     - High
     - The run table of the datasheet; balance branches of 16 rhigh units
       in place of 88 narrow rppd units; the VDD-good ladder in three strips;
       shorter settling in the efficiency, reset and agreement runs; the
       network faults rerun the short silence bench; every long bench sets
       its minutes to twice its time under load.
     - The fresh-clone CI runs of 5c845ef and 671f828, 61.7 and 62.1
       minutes on 8 cores, and the run table (datasheet section 9). The density runs now serve the
       agreement and efficiency rows, one characterisation serves each
       corner, and the open-loop receiver row is retired. The hour is still
       not met, by about 2 minutes: the runs take 450.4 CPU minutes, 56.3
       minutes at 8 cores with no gap, and the faults follow the rows
       (design notes 9.11).
   * - 45
     - Datasheet section 7 gave the earlier bank's 2.71 uA fall; a 0.1 uA
       log could tie codes.
     - Low
     - Sections 3.2 and 7 give 0.58 uA, steps 0.028 to 0.056 uA.
     - Trim search at tt, datasheet section 8.5

5. Cases of the model, sequencer and trim
=========================================

Each part built for the loop model, the sequencer and the trim is covered by
the run or test in the next table. CI runs every one that names a row, a
fault or ``make test``. The others are make targets whose results the
datasheet records.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Run or test
     - Result
   * - Loop model with the extracted core's parameters
     - model bench at tt, slow, fast, sf and fs
     - sndr row, datasheet section 8.3
   * - Model against transistors, density and rising edges
     - agreement bench at every corner and at -0.5, 0 and +0.5 FS, on the
       density bench's run of each case
     - model_agreement and model_edges rows
   * - Replica fault, its network without the copy of Rx
     - [[fault]] tests/faults/replica_without_rx.patch
     - caught by the density_silence row
   * - Long record and SNDR against level
     - make spectrum at tt (-6 and -40 dBFS), make sndr-sweep at every corner
     - datasheet section 8.4
   * - Sequencer sequences, hold lengths and strap changes
     - logic bench, tb/lulvox_seq_tb.sv around the loop model
     - logic_bench row
   * - Reset test, any unknown output fails
     - logic bench, tb/lulvox_seq_reset_tb.sv on the RTL and the synthesised
       netlist
     - logic_bench row
   * - Stock flow at slow and fast with a 5 % derate
     - flow bench, scripts/flow.sh
     - logic_setup_slack, logic_hold_slack, logic_violations rows
   * - Hold counter ending one clock early
     - [[fault]] tests/faults/hold_count_short.patch
     - caught by the logic_bench row
   * - Sequencer in the whole circuit
     - density, reset and core_current benches through d_cosim; the
       efficiency bench reads the density run at +0.5 FS
     - efficiency, density_running, reset_off_clocks, reset_load_ua rows
   * - Power-up with the coupling capacitor and the filter fitted
     - make powerup at tt, not run for the present core
     - datasheet section 8.9, ``signoff/pending``
   * - Trim procedure against known curves, ties, refusals
     - tests/test_trim.py
     - make test
   * - Trim search at tt, pick against the committed code
     - trim_search bench
     - trim_code row
   * - Trim at every corner
     - make trim-sweep
     - datasheet section 8.5
   * - Output stage in the model's loop
     - output-stage deck of the model, silence and agreement benches, every
       corner
     - receiver_loop_sndr, receiver_loop_loss rows, datasheet section 6.4
   * - Rin of 11 units
     - [[fault]] tests/faults/rin_eleven_units.patch
     - caught by the full_scale row of the silence bench
   * - VDD-good thresholds and RUN
     - vdd_good bench at every corner
     - vdd_good rows, datasheet section 3.5
   * - Shared ground of PGND and VSS
     - make ground-sweep, with the model parameters of the sign-off run of
       7129075
     - datasheet section 8.11
   * - Core current by block
     - make core-parts at tt
     - datasheet section 4
