<!-- ------------------------------------------------------------------------
     README.md    Lulvox sigma-delta class-D receiver driver
     ------------------------------------------------------------------------ -->

# Lulvox

Lulvox is a first-order continuous-time sigma-delta class-D driver for a
hearing-aid receiver, a hard macro on IHP SG13G2. Every amplifier of the loop
is a CMOS inverter on sg13_lv devices held in its linear region. A Miller
integrator sums the input current and the feedback current on its virtual
ground, three inverters slice the integrator output, and a kit flip-flop
clocked at 10 MHz samples it. The flip-flop output is the PDM bitstream. It
drives a non-overlap generator that switches a full H-bridge into the
receiver with no LC filter. While the bridge runs, its output OUTN is the
feedback into the integrator through Rdac, so the dead time, the switches'
drops and the ripple of the output supply are inside the loop. While it is
off, a DAC inverter on the bitstream closes the loop and keeps the integrator
settled. A replica of the integrator inverter with a copy of X's DC network
sends the balance current to X through its own resistor, and a trip-point
reference biases the input, so no DC flows in Rin at rest and a coupling
capacitor leaves the density at one half. The latch, drivers and bridge
return to their own ground pin, PGND. A clock-loss detector turns the bridge
off within 5 us when the clock stops, and a VDD-good detector holds it off
until the filtered core supply has caught up with the cell.

```
                VMID <---[trip-point reference]
                  |
                 Rb               Rz   C (cap_cmim, 5 pF)
                  |           +---/\/\---||---+
 IN --Rs--||--+---+---Rin-----+---[inv]------+--[inv]-[inv]-[inv]--D  Q---+---> BS
   (source, Cc)              X|  integrator        comparator       FF    |
                              +---Rdac---[select]<--[DAC inv]<-------------+
                              |             ^ RUN high: OUTN
                              +---Rbal---BAL<---[replica + copy of X's network]
                              +---Rx---VSS
                                                                          |
 TRIM[3:0] --> [NOR latch + cap banks + drivers] ==GPA GNA GPB GNB==> H-bridge --> OUTP, OUTN
 EN, RESET_B, HOLD --[lulvox_seq]--RUN--> ^      <== four gates sensed back     (470 ohm + 1 mH)
 clear: RESET_B and CLKGOOD and VDDGOOD          latch, drivers, bridge on PGND
```

The modulator core (replica, integrator, comparator with its flip-flop, DAC)
is drawn as the cell lulvox_core by a klayout.db script, and its extracted
netlist is what the benches simulate. A synthesised sequencer, lulvox_seq,
holds the bridge off until the input's coupling capacitor has settled, for a
length set on two straps, and the clock-loss detector clears it when CLK
stops. A real-number SystemVerilog model of the loop takes
its parameters from the extracted core at each corner and gives the SNDR, and
a production trim procedure in Python picks the dead-time code from a
tester's log. The design, its sizes and the reasons
for them are in [doc/datasheet.rst](doc/datasheet.rst). The plan review and
the design failures met so far are in
[doc/design_review.rst](doc/design_review.rst) and
[doc/design_notes.rst](doc/design_notes.rst).

## Results

The table below gives the worst value of each locked and project row at each corner, as made by
the final `bash .ci/run` in a fresh clone with an empty HOME (commit 6319dcd, `signoff run` of both
configurations) and written out by `scripts/results_table.py`. The last column says what each row's
runs simulated. The modulator core is its extracted layout (capacitance only) wherever a bench
instantiates it, the output stage and the detectors stay schematic, and the stability rows come
from the schematic, because that bench must open loops that close inside the drawn cell. The loop
is closed around the bridge in every whole-circuit run. The sndr, floor, silence, filtered and
receiver_loop rows come from the loop model with parameters taken from the extracted core and the
output stage at each corner, the agreement rows compare the model with the extracted core, and the
logic rows come from Icarus and the OpenROAD flow.

| Row | Limit | Unit | tt | slow | fast | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| density_typical | >= -0.02 and <= 0.02 |  | -0.007812 |  |  |  |  | lulvox_core extracted, output stage schematic |
| density | >= -0.02 and <= 0.02 |  | -0.007812 | 0.01562 | 0.007812 | -0.007812 | -0.007812 | lulvox_core extracted, output stage schematic |
| density_mismatch | >= -0.02 and <= 0.02 |  |  |  |  |  |  | not measured |
| efficiency | >= 80 | % | 95.27 | 95.03 | 95.1 | 93.81 | 93.53 | lulvox_core extracted, output stage schematic |
| efficiency_typical (stretch) | >= 90 | % | 95.27 |  |  |  |  | lulvox_core extracted, output stage schematic |
| integrator_gain | >= 30 | dB | 37.61 | 38.29 | 36.64 | 37.79 | 37.42 | lulvox_core extracted |
| core_current | <= 30 | uA | 20.12 |  |  |  |  | lulvox_core extracted, output stage schematic |
| integrator_phase_margin | >= 45 | deg | 78.88 | 89.69 | 77.2 | 78.85 | 78.85 | schematic |
| replica_phase_margin | >= 45 | deg | 66.2 | 84.4 | 60.45 | 65.27 | 68.15 | schematic |
| replica_startup | <= 10 | us | 0.1635 | 0.3746 | 0.07266 | 0.164 | 0.1617 | lulvox_core extracted |
| sndr | >= 50 | dB | 57.68 | 53.44 | 57.39 | 56.45 | 57.44 | model, parameters from lulvox_core extracted, output stage schematic |
| sndr_stretch (stretch) | >= 60 | dB | 57.68 | 53.44 | 57.39 | 56.45 | 57.44 | model, parameters from lulvox_core extracted, output stage schematic |
| model_agreement | >= -0.01 and <= 0.01 |  | -0.002303 | -0.002777 | -0.002001 | 0.00372 | -0.0002391 | model against lulvox_core extracted, output stage schematic |
| logic_bench | <= 0 |  | 0 |  |  |  |  | RTL and synthesised netlist, Icarus |
| logic_setup_slack | >= 0 | ns | 73.76 |  |  |  |  | routed block, OpenROAD |
| logic_hold_slack | >= 0 | ns | 0.159 |  |  |  |  | routed block, OpenROAD |
| logic_violations | <= 0 |  | 0 |  |  |  |  | routed block, OpenROAD |
| leg_gap_a | >= 0 | ps |  |  | 189 |  |  | schematic |
| leg_gap_b | >= 0 | ps |  |  | 188.6 |  |  | schematic |
| reset_off_clocks | <= 2 | clocks | 0.03206 | 0.04034 | 0.02783 | 0.03189 | 0.03231 | lulvox_core extracted, output stage schematic |
| reset_load_ua | <= 10 | uA | 0.007787 | 0.004403 | 0.0006911 | 0.001026 | 0.004907 | lulvox_core extracted, output stage schematic |
| density_running | >= -0.02 and <= 0.02 |  | 0.01 | 0.015 | 0.005 | 0.005 | 0.01 | lulvox_core extracted, output stage schematic |
| supply_rejection | >= 5 | dB | 6.581 | 7.855 | 6.714 | 6.581 | 6.581 | lulvox_core extracted |
| density_coupled | >= -0.02 and <= 0.02 |  | -0.0005588 | 0.002149 | -2.845e-07 | 0.003305 | -0.0005459 | lulvox_core extracted, output stage schematic |
| density_coupled_mismatch | >= -0.02 and <= 0.02 |  |  |  |  |  |  | not measured |
| trim_code | >= 0 and <= 0 |  | 0 |  |  |  |  | schematic |
| receiver_loop_sndr | >= 60 | dB | 62.32 | 60.21 | 57.51 | 59.35 | 60.88 | model, parameters from lulvox_core extracted, output stage schematic |
| receiver_loop_loss | >= -1 | dB | -2.223 | -3.03 | -8.362 | -5.853 | -3.483 | model, parameters from lulvox_core extracted, output stage schematic |
| full_scale | >= -2 and <= 2 | % | -0.0003736 | -0.000217 | 0.000793 | -0.0005896 | -0.000137 | model, parameters from lulvox_core extracted, output stage schematic |
| noise_floor | <= -60 | dBFS | -70.2 | -69.72 | -58.91 | -61.82 | -70.28 | model, parameters from lulvox_core extracted, output stage schematic |
| density_silence | >= -0.02 and <= 0.02 |  | -0.0004288 | 0.0005331 | 0.0005114 | 0 | -0.0004352 | model, parameters from lulvox_core extracted, output stage schematic |
| sndr_filtered | >= 50 | dB | 57.24 | 52.89 | 56.34 | 55.9 | 56.76 | model, parameters from lulvox_core extracted, output stage schematic |
| model_edges | >= -10 and <= 10 | % | -49.21 | -16 | -3.125 | 100 | 96.88 | model against lulvox_core extracted, output stage schematic |
| clock_loss_off_us | <= 5 | us | 1.117 | 1.71 | 0.6526 | 1.211 | 1.025 | lulvox_core extracted, output stage schematic |
| clock_loss_load_ua | <= 10 | uA | 8.682e-05 | 1.219e-05 | 0.004387 | 0.000325 | 8.627e-05 | lulvox_core extracted, output stage schematic |
| clock_loss_restart_clocks | >= 34 and <= 34 | clocks | 34 | 34 | 34 | 34 | 34 | lulvox_core extracted, output stage schematic |
| vdd_good_rise | >= 0.93 and <= 0.97 |  | 0.9485 | 0.9515 | 0.9465 | 0.9495 | 0.9485 | schematic |
| vdd_good_fall | >= 0.9 and <= 0.95 |  | 0.9155 | 0.9155 | 0.9165 | 0.9155 | 0.9145 | schematic |
| vdd_good_hysteresis | >= 0.01 |  | 0.03305 | 0.03609 | 0.03004 | 0.03405 | 0.03405 | schematic |
| vdd_good_run_under | <= 0 | clocks | 0 | 0 | 0 | 0 | 0 | schematic |
| vdd_good_hold_clocks | >= 34 and <= 34 | clocks | 34 | 34 | 34 | 34 | 34 | schematic |
| vdd_good_current | <= 0.5 | uA | 1.915 |  |  |  |  | schematic |
| vdd_good_core_load | <= 100 | nA | 0.7837 | 0.09631 | 9.69 | 0.4277 | 1.476 | schematic |
| receiver_sndr | >= -1 | dB | 5.756 | 7.668 | 0.5132 | 2.967 | 4.819 | model's bitstream into the output stage, lulvox_core extracted, output stage schematic |

The run exited 0 in 68 minutes on 8 cores (4085 s), over the 60 minutes aimed at. The loop is
closed around the bridge in every whole-circuit run, and every row of the specification's lock
that gave a value is met at every corner: density (-0.0078 to +0.0156), efficiency (93.5 to
95.3 %), core current (20.1 uA), agreement and the rest, but the stretch row sndr_stretch, which
gates nothing: the bitstream's SNDR is 53.4 to 57.7 dB against 60 dB, since the bitstream now
carries the correction of the output stage's errors. signoff/lulvox.toml ends in SIGNOFF OPEN
with these rows in `signoff/pending`: density_mismatch and density_coupled_mismatch (one of the
eight mismatch samples stopped in ngspice with "timestep too small"; the other seven are within
0.004), receiver_loop_loss at every corner (-2.2 dB at tt to -8.4 dB at fast against -1 dB),
receiver_loop_sndr at fast and sf (57.5 and 59.4 dB against 60 dB), noise_floor at fast (-58.9
dBFS), model_edges and vdd_good_current (1.9 uA against its 0.5 uA budget). Design notes 9.7 to
9.11 give the causes and what was tried. signoff/lulvox_core.toml ends in SIGNOFF PASS with zero
DRC errors, an LVS match and its extracted netlist. All four planted faults were caught: Rin of 11
units by full_scale, the replica network without its copy of Rx by density_silence, the hold
counter ending one clock early by logic_bench, and the layout slip by LVS. `make test` passed 394
tests. The datasheet's section 9 tables the CPU time of every transistor run.

## Use

Three commands on a fresh machine with the tools below. The first draws the
core into build/gds, the second runs the whole circuit at typical (density at
-0.5, 0 and +0.5 FS, efficiency and core current) and prints the results
table, the third runs the project's tests.

    make layout
    make typical
    make test

`make signoff` runs the whole sign-off of both configurations at every
corner, as CI does. `make crossings` runs the block benches at the crossings
of the supply, temperature and process ranges (about an hour), and writes
doc/crossings.csv.
The longer runs are make targets whose results the datasheet records:
`make trim-sweep` (the trim search at every corner, about 25 minutes),
`make spectrum` and `make sndr-sweep` (the loop model over a long record and
against input level), `make ground-sweep` and `make cell-sweep` (the
receiver and the bitstream against a shared ground and the supply cell),
`make core-parts` (the core current by block), `make powerup` (the whole
circuit from power-up with the coupling capacitor and the application
filter fitted, about ten hours on one core, not run for the present core)
and `make flow` (the sequencer's stock OpenROAD flow). `make run-table`
tables the CPU time of the last sign-off run. `make plots` writes the density and
integrator plots in doc/plots from the last sign-off run, and `make
layout-plot` the layout picture. The plots need matplotlib, which CI does not
install.

## Tools

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make,
Python 3 with NumPy and pytest (`python3 -m pip install numpy pytest`), a
Python with the klayout module named by `$PYTHON_EXE` for the layout, Magic
and Netgen for the layout checks, Icarus Verilog for the model and the
sequencer, Yosys and OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` for the sequencer's flow, and the sign-off command `signoff`. `signoff` is a
tool of the machine, not of this project: it simulates the benches at the
corners, holds each figure to the locked limits and prints a verdict on its
last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in `signoff/pending`, the list of what is not
met or not built yet, which CI prints.
