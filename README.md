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
the final `bash .ci/run` in a fresh clone with an empty HOME (commit 60cef44, `signoff run` of both
configurations; the same figures as the runs of 671f828 and 5c845ef) and written out by `scripts/results_table.py`. The last column says what each row's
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
| density | >= -0.02 and <= 0.02 |  | -0.007812 | 0.01562 | 0.007812 | -0.007812 | 0.007812 | lulvox_core extracted, output stage schematic |
| density_mismatch | >= -0.02 and <= 0.02 |  | 0.003906 |  |  |  |  | lulvox_core extracted, output stage schematic |
| efficiency | >= 80 | % | 93.7 | 95.4 | 93.18 | 93.82 | 93.87 | lulvox_core extracted, output stage schematic |
| efficiency_typical (stretch) | >= 90 | % | 93.7 |  |  |  |  | lulvox_core extracted, output stage schematic |
| integrator_gain | >= 30 | dB | 37.61 | 38.29 | 36.64 | 37.79 | 37.42 | lulvox_core extracted |
| core_current | <= 30 | uA | 20.14 |  |  |  |  | lulvox_core extracted, output stage schematic |
| integrator_phase_margin | >= 45 | deg | 78.85 | 89.64 | 77.18 | 78.83 | 78.82 | schematic |
| replica_phase_margin | >= 45 | deg | 66.02 | 84.08 | 60.38 | 65.12 | 67.88 | schematic |
| replica_startup | <= 10 | us | 0.1624 | 0.3727 | 0.07194 | 0.163 | 0.1606 | lulvox_core extracted |
| sndr | >= 50 | dB | 57.84 | 53.26 | 61.96 | 57.85 | 57.7 | model, parameters from lulvox_core extracted, output stage schematic |
| sndr_stretch (stretch) | >= 60 | dB | 57.84 | 53.26 | 61.96 | 57.85 | 57.7 | model, parameters from lulvox_core extracted, output stage schematic |
| model_agreement | >= -0.01 and <= 0.01 |  | -0.002438 | -0.004335 | 0.001799 | 0.003515 | -0.0004251 | model against lulvox_core extracted, output stage schematic |
| logic_bench | <= 0 |  | 0 |  |  |  |  | RTL and synthesised netlist, Icarus |
| logic_setup_slack | >= 0 | ns | 73.76 |  |  |  |  | routed block, OpenROAD |
| logic_hold_slack | >= 0 | ns | 0.159 |  |  |  |  | routed block, OpenROAD |
| logic_violations | <= 0 |  | 0 |  |  |  |  | routed block, OpenROAD |
| leg_gap_a | >= 0 | ps |  |  | 189 |  |  | schematic |
| leg_gap_b | >= 0 | ps |  |  | 188.6 |  |  | schematic |
| reset_off_clocks | <= 2 | clocks | 0.03254 | 0.04192 | 0.02814 | 0.03239 | 0.03274 | lulvox_core extracted, output stage schematic |
| reset_load_ua | <= 10 | uA | 0.002523 | 0.008796 | 0.0002586 | 0.008942 | 0.007631 | lulvox_core extracted, output stage schematic |
| density_running | >= -0.02 and <= 0.02 |  | 0.01 | 0.01 | 0.005 | 0.01 | 0.005 | lulvox_core extracted, output stage schematic |
| supply_rejection | >= 5 | dB | 6.581 | 7.855 | 5.886 | 6.581 | 7.337 | lulvox_core extracted |
| density_coupled | >= -0.02 and <= 0.02 |  | -0.0004606 | -0.001452 | 7.796e-05 | 0.003228 | -0.0005556 | lulvox_core extracted, output stage schematic |
| density_coupled_mismatch | >= -0.02 and <= 0.02 |  | 0.004267 |  |  |  |  | lulvox_core extracted, output stage schematic |
| trim_code | >= 0 and <= 0 |  | 0 |  |  |  |  | schematic |
| receiver_loop_sndr | >= 60 | dB | 62.48 | 60.73 | 63.43 | 62.58 | 61.68 | model, parameters from lulvox_core extracted, output stage schematic |
| receiver_loop_loss | >= -1 | dB | -2.154 | -2.616 | -1.934 | -2.546 | -2.405 | model, parameters from lulvox_core extracted, output stage schematic |
| full_scale | >= -2 and <= 2 | % | -0.0003722 | -0.0002168 | 0.0007972 | -0.0005891 | -0.000135 | model, parameters from lulvox_core extracted, output stage schematic |
| noise_floor | <= -60 | dBFS | -63.55 | -69.1 | -61.5 | -63.63 | -68.31 | model, parameters from lulvox_core extracted, output stage schematic |
| density_silence | >= -0.02 and <= 0.02 |  | 6.401e-06 | 0.001429 | 0.00109 | 2.56e-05 | 0.0004224 | model, parameters from lulvox_core extracted, output stage schematic |
| sndr_filtered | >= 50 | dB | 57.35 | 53.01 | 60.99 | 57.38 | 56.98 | model, parameters from lulvox_core extracted, output stage schematic |
| model_edges | >= -10 and <= 10 | % | -49.21 | 6.667 | 3.226 | 33.33 | 0 | model against lulvox_core extracted, output stage schematic |
| clock_loss_off_us | <= 5 | us | 1.117 | 1.711 | 0.6526 | 1.211 | 1.025 | lulvox_core extracted, output stage schematic |
| clock_loss_load_ua | <= 10 | uA | 4.866e-05 | 1.508e-05 | 0.005978 | 0.0001329 | 3.181e-05 | lulvox_core extracted, output stage schematic |
| clock_loss_restart_clocks | >= 34 and <= 34 | clocks | 34 | 34 | 34 | 34 | 34 | lulvox_core extracted, output stage schematic |
| vdd_good_rise | >= 0.93 and <= 0.97 |  | 0.9485 | 0.9515 | 0.9465 | 0.9495 | 0.9485 | schematic |
| vdd_good_fall | >= 0.9 and <= 0.95 |  | 0.9155 | 0.9155 | 0.9165 | 0.9155 | 0.9145 | schematic |
| vdd_good_hysteresis | >= 0.01 |  | 0.03305 | 0.03609 | 0.03004 | 0.03405 | 0.03405 | schematic |
| vdd_good_run_under | <= 0 | clocks | 0 | 0 | 0 | 0 | 0 | schematic |
| vdd_good_hold_clocks | >= 34 and <= 34 | clocks | 34 | 34 | 34 | 34 | 34 | schematic |
| vdd_good_current | <= 0.5 | uA | 1.915 |  |  |  |  | schematic |
| vdd_good_core_load | <= 100 | nA | 0.7837 | 0.09631 | 9.69 | 0.4277 | 1.476 | schematic |

The run exited 0 in 105 minutes on 8 cores (6285 s), over the 60 minutes aimed at and 15 minutes
inside the 120-minute cap: the transistor runs took 754 CPU minutes of ngspice, 94 minutes on 8
cores if packed without a gap. The same runs took 450 CPU minutes (62 minutes on 8 cores) in the
run of 671f828, whose decks they are; the cause of the slower runs on this machine was not looked
into.
The loop is closed around the bridge in every whole-circuit run, and the replica's copy of the
feedback follows the bridge's common mode. Every row of the specification's lock is met at every
corner: density (-0.0117 to +0.0156), the eight mismatch samples (0 to +0.0039, behind Cc -0.0012
to +0.0043), efficiency
(93.2 to 95.4 %), core current (20.1 uA), agreement and the rest, but the stretch row
sndr_stretch, which gates nothing: the bitstream's SNDR is 53.3 to 62.0 dB against 60 dB, since
the bitstream carries the correction of the output stage's errors. The receiver current on the
application's supplies (receiver_loop_sndr) is 60.7 to 63.4 dB against 60 dB, and the floor at
speech levels -61.5 to -69.1 dBFS. signoff/lulvox.toml ends in SIGNOFF OPEN with these rows in
`signoff/pending`: receiver_loop_loss at every corner (-1.9 dB at fast to -2.6 dB at slow
against -1 dB, the supply term; three attempts recorded), model_edges at tt 0 FS and sf, and
vdd_good_current (1.9 uA against its 0.5 uA budget). Design notes 9.7 to 9.16 give the causes
and what was tried. signoff/lulvox_core.toml ends in SIGNOFF PASS with zero DRC errors, an LVS
match, its extracted netlist and a core quiescent current of 23.6 uA. All four planted faults
were caught: Rin of 11 units by full_scale, the replica network without its copy of Rx by
density_silence, the hold counter ending one clock early by logic_bench, and the layout slip by
LVS. `make test` passed 411 tests. The datasheet's section 9 tables the CPU time of every
transistor run.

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
`make core-parts` (the core current by block), `make receiver-open` (the output
stage driven open-loop by the model's bitstream at every corner), `make powerup` (the whole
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
