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
the final `bash .ci/run` in a fresh clone with an empty HOME (commit a35a63e, `signoff run` of both
configurations) and written out by `scripts/results_table.py`. The last column says what each row's
runs simulated. The modulator core is its extracted layout (capacitance only) wherever a bench
instantiates it, the output stage stays schematic, and the stability rows come from the schematic,
because that bench must open loops that close inside the drawn cell. The sndr, floor, silence and
filtered rows come from the loop model with parameters taken from the extracted core at each corner,
the agreement rows compare the model with the extracted core, and the logic rows come from Icarus
and the OpenROAD flow.

| Row | Limit | Unit | tt | slow | fast | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| density_typical | >= -0.02 and <= 0.02 |  | 0 |  |  |  |  | lulvox_core extracted, output stage schematic |
| density | >= -0.02 and <= 0.02 |  | 0 | 0.007812 | 0.003906 | -0.003906 | 0.007812 | lulvox_core extracted, output stage schematic |
| density_mismatch | >= -0.02 and <= 0.02 |  | 0.003906 |  |  |  |  | lulvox_core extracted, output stage schematic |
| efficiency | >= 80 | % | 96.04 | 93.42 | 95.51 | 94.28 | 94.19 | lulvox_core extracted, output stage schematic |
| efficiency_typical (stretch) | >= 90 | % | 96.04 |  |  |  |  | lulvox_core extracted, output stage schematic |
| integrator_gain | >= 30 | dB | 37.61 | 38.29 | 36.64 | 37.79 | 37.42 | lulvox_core extracted |
| core_current | <= 30 | uA | 24.99 |  |  |  |  | lulvox_core extracted, output stage schematic |
| integrator_phase_margin | >= 45 | deg | 80.37 | 91.38 | 77.99 | 80.58 | 79.99 | schematic |
| replica_phase_margin | >= 45 | deg | 57.03 | 73.27 | 52.15 | 56.27 | 58.31 | schematic |
| replica_startup | <= 10 | us | 0.1055 | 0.2114 | 0.06871 | 0.1061 | 0.104 | lulvox_core extracted |
| sndr | >= 50 | dB | 64.73 | 64.37 | 65.57 | 64.37 | 63.32 | model, parameters from lulvox_core extracted |
| sndr_stretch (stretch) | >= 60 | dB | 64.73 | 64.37 | 65.57 | 64.37 | 63.32 | model, parameters from lulvox_core extracted |
| model_agreement | >= -0.01 and <= 0.01 |  | -0.001674 | -0.00271 | 0.0008393 | -0.001524 | -0.001645 | model against lulvox_core extracted, output stage schematic |
| logic_bench | <= 0 |  | 0 |  |  |  |  | RTL and synthesised netlist, Icarus |
| logic_setup_slack | >= 0 | ns | 73.76 |  |  |  |  | routed block, OpenROAD |
| logic_hold_slack | >= 0 | ns | 0.159 |  |  |  |  | routed block, OpenROAD |
| logic_violations | <= 0 |  | 0 |  |  |  |  | routed block, OpenROAD |
| leg_gap_a | >= 0 | ps |  |  | 189 |  |  | schematic |
| leg_gap_b | >= 0 | ps |  |  | 188.6 |  |  | schematic |
| reset_off_clocks | <= 2 | clocks | 0.03137 | 0.02523 | 0.02744 | 0.03121 | 0.03164 | lulvox_core extracted, output stage schematic |
| reset_load_ua | <= 10 | uA | 0.005501 | 0.004843 | 0.0001387 | 0.007994 | 0.0065 | lulvox_core extracted, output stage schematic |
| density_running | >= -0.02 and <= 0.02 |  | 0 | 0 | -0.005 | -0.005 | 0 | lulvox_core extracted, output stage schematic |
| supply_rejection | >= 5 | dB | 7.337 | 7.855 | 6.714 | 6.581 | 6.581 | lulvox_core extracted |
| density_coupled | >= -0.02 and <= 0.02 |  | -0.0003137 | -0.001127 | -0.0001884 | -0.0005572 | 0.007269 | lulvox_core extracted, output stage schematic |
| density_coupled_mismatch | >= -0.02 and <= 0.02 |  | 0.003359 |  |  |  |  | lulvox_core extracted, output stage schematic |
| trim_code | >= 0 and <= 0 |  | 0 |  |  |  |  | schematic |
| noise_floor | <= -60 | dBFS | -62.78 | -68.47 | -63.14 | -72.31 | -72.18 | model, parameters from lulvox_core extracted |
| density_silence | >= -0.02 and <= 0.02 |  | 6.426e-06 | -0.001173 | -0.001163 | -0.004813 | 0.00435 | model, parameters from lulvox_core extracted |
| sndr_filtered | >= 50 | dB | 62.35 | 62.34 | 63.45 | 62.26 | 61.63 | model, parameters from lulvox_core extracted |
| model_edges | >= -10 and <= 10 | % | -40.57 | 96.88 | 1.562 | -3.884 | -8.824 | model against lulvox_core extracted, output stage schematic |
| clock_loss_off_us | <= 5 | us | 1.118 | 1.71 | 0.6541 | 1.211 | 1.025 | lulvox_core extracted, output stage schematic |
| clock_loss_load_ua | <= 10 | uA | 5.863e-06 | 1.439e-05 | 6.304e-06 | 8.259e-06 | 4.784e-06 | lulvox_core extracted, output stage schematic |
| clock_loss_restart_clocks | >= 34 and <= 34 | clocks | 34 | 34 | 34 | 34 | 34 | lulvox_core extracted, output stage schematic |
| receiver_sndr | >= -1 | dB | -0.9245 | -7.699 | 0.7207 | -0.3297 | -0.03018 | model's bitstream into the output stage, lulvox_core extracted, output stage schematic |

Every row of the specification is met at every corner. Two project rows stand in
`signoff/pending`: model_edges (tt at 0 FS and slow) and receiver_sndr (slow, -7.7 dB, where the
output stage's own distortion now sets the receiver's figure), so the sign-off of
signoff/lulvox.toml ends in SIGNOFF OPEN. signoff/lulvox_core.toml ends in SIGNOFF PASS with zero
DRC errors, an LVS match and its extracted netlist. All four planted faults were caught: Rin of 11
units by density_typical, the replica network without its copy of Rx by density_silence, the hold
counter ending one clock early by logic_bench, and the layout slip by LVS. `make test` passed 323
tests. The run took 106 minutes on 8 cores, over the 40 minutes aimed at, because the redrawn core
simulates about three times slower (design notes 3.5).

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
against input level), `make powerup` (the whole circuit from power-up with
the coupling capacitor fitted, about two hours) and `make flow` (the
sequencer's stock OpenROAD flow). `make plots` writes the density and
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
