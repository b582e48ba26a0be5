<!-- ------------------------------------------------------------------------
     README.md    Lulvox sigma-delta class-D receiver driver
     ------------------------------------------------------------------------ -->

# Lulvox

Lulvox is a first-order continuous-time sigma-delta class-D driver for a
hearing-aid receiver, a hard macro on IHP SG13G2. Every amplifier of the loop
is a CMOS inverter on sg13_lv devices held in its linear region. A Miller
integrator sums the input current and the 1-bit DAC current on its virtual
ground, three inverters slice the integrator output, and a kit flip-flop
clocked at 10 MHz samples it. The flip-flop output is the PDM bitstream. It
feeds the DAC and a non-overlap generator that switches a full H-bridge into
the receiver with no LC filter. The DAC drives X from both rails through one
resistor, so its charge in a clock does not depend on the bits before it. A
replica of the integrator inverter with a copy of X's DC network sends the
current that balances the DAC at the trip point to X through its own
resistor, and a trip-point reference biases the input, so no DC flows in Rin
at rest and a coupling capacitor leaves the density at one half. A clock-loss
detector turns the bridge off within 5 us when the clock stops.

```
                VMID <---[trip-point reference]
                  |
                 Rb               Rz   C (cap_cmim, 5 pF)
                  |           +---/\/\---||---+
 IN --Rs--||--+---+---Rin-----+---[inv]------+--[inv]-[inv]-[inv]--D  Q---+---> BS
   (source, Cc)              X|  integrator        comparator       FF    |
                              +---Rdac---[DAC inv]<------------------------+
                              +---Rbal---BAL<---[replica + copy of X's network]
                              +---Rx---VSS
                                                                          |
 TRIM[3:0] --> [NOR latch + cap banks + drivers] ==GPA GNA GPB GNB==> H-bridge --> OUTP, OUTN
 EN, RESET_B, HOLD --[lulvox_seq]--RUN--> ^      <== four gates sensed back     (470 ohm + 1 mH)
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

The table below gives the worst value of each row at each corner from the fresh-clone run of
`bash .ci/run` on commit b39d73e, for the benches that had finished when this was written (the run
took over 83 minutes, against the 40 aimed at, because the redrawn core simulates about three times
slower; design notes 3.5). The values were read from each run's post log, with the row selection of
`scripts/results_table.py`. The modulator core is its extracted layout wherever a bench instantiates
it, the output stage stays schematic, the stability rows come from the schematic, and the sndr,
floor, silence and filtered rows come from the loop model with parameters from the extracted core.
Rows that this run had not measured when this was written are left out. It did not run the supply
step bench, because no row read its figure then (the supply_rejection row now does), and its planted
faults were still running.

| Row | Limit | Unit | tt | slow | fast | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| density_typical | >= -0.02 and <= 0.02 |  | 0.003906 |  |  |  |  | |
| density | >= -0.02 and <= 0.02 |  | 0.003906 | 0.007812 | 0.003906 | -0.003906 | 0.007812 | |
| density_mismatch | >= -0.02 and <= 0.02 |  | 0.003906 |  |  |  |  | |
| efficiency | >= 80 | % | 96.04 | 93.04 | 95.5 | 94.28 | 94.18 | |
| efficiency_typical (stretch) | >= 90 | % | 96.04 |  |  |  |  | |
| integrator_gain | >= 30 | dB | 37.61 | 38.29 | 36.64 | 37.79 | 37.42 | |
| core_current | <= 30 | uA | 24.99 |  |  |  |  | |
| integrator_phase_margin | >= 45 | deg | 80.37 | 91.38 | 77.99 | 80.58 | 79.99 | |
| replica_phase_margin | >= 45 | deg | 57.03 | 73.27 | 52.15 | 56.27 | 58.31 | |
| replica_startup | <= 10 | us | 0.1055 | 0.2114 | 0.06871 | 0.1061 | 0.104 | |
| sndr | >= 50 | dB | 64.73 | 64.37 | 65.57 | 64.37 | 63.32 | |
| sndr_stretch (stretch) | >= 60 | dB | 64.73 | 64.37 | 65.57 | 64.37 | 63.32 | |
| model_agreement | >= -0.01 and <= 0.01 |  | -0.001653 | -0.003288 | 0.0008598 | -0.001537 | -0.001609 | |
| logic_bench | <= 0 |  | 504 |  |  |  |  | RTL and synthesised netlist, Icarus |
| logic_setup_slack | >= 0 | ns | 73.76 |  |  |  |  | routed block, OpenROAD |
| logic_hold_slack | >= 0 | ns | 0.159 |  |  |  |  | routed block, OpenROAD |
| logic_violations | <= 0 |  | 0 |  |  |  |  | routed block, OpenROAD |
| leg_gap_a | >= 0 | ps |  |  | 189 |  |  | |
| leg_gap_b | >= 0 | ps |  |  | 188.6 |  |  | |
| reset_off_clocks | <= 2 | clocks | 0.03137 | 0.02523 | 0.02745 | 0.03114 | 0.03161 | |
| reset_load_ua | <= 10 | uA | 0.005501 | 0.004842 | 0.0001117 | 0.007994 | 0.0065 | |
| density_running | >= -0.02 and <= 0.02 |  | 0 | -0.005 | -0.005 | -0.005 | 0 | |
| density_coupled | >= -0.02 and <= 0.02 |  | 0.003485 | 0.002625 | -0.0001668 | -0.0005175 | 0.007324 | |
| density_coupled_mismatch | >= -0.02 and <= 0.02 |  | 0.00341 |  |  |  |  | |
| trim_code | >= 0 and <= 0 |  | 0 |  |  |  |  | |
| noise_floor | <= -60 | dBFS | -62.78 | -68.47 | -63.14 | -72.31 | -72.18 | |
| density_silence | >= -0.02 and <= 0.02 |  | 6.426e-06 | -0.001173 | -0.001163 | -0.004813 | 0.00435 | |
| sndr_filtered | >= 50 | dB | 62.35 | 62.34 | 63.45 | 62.26 | 61.63 | |
| model_edges | >= -10 and <= 10 | % | -42.2 | 50 | 1.562 | -4.854 | -8.824 | |
| clock_loss_off_us | <= 5 | us | 1.118 | 1.71 | 0.6542 | 1.211 | 1.026 | |
| clock_loss_load_ua | <= 10 | uA | 5.872e-06 | 1.442e-05 | 6.304e-06 | 7.9e-06 | 4.773e-06 | |
| clock_loss_restart_clocks | >= 34 and <= 34 | clocks | 34 | 34 | 34 | 34 | 34 | |
| receiver_sndr | >= -1 | dB | -0.9245 | -7.699 |  |  |  | |

Two rows stand in `signoff/pending`: model_edges (tt at 0 FS and slow) and receiver_sndr (slow,
-7.7 dB). The logic_bench row read 504 failures because the sequencer bench left the loop model's
new supply inputs open. That bench and the agreement bench at fast and 0 FS, which gave no figure on
a strictly alternating window, were fixed after this run and run once more alone, as the datasheet's
section 9 says. The drawn core's own configuration, signoff/lulvox_core.toml, ended in SIGNOFF PASS
with zero DRC errors, an LVS match, its extracted netlist and the planted layout slip caught, and
`make test` passed 320 tests.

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
