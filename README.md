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
the receiver with no LC filter. A half-width replica of the integrator
inverter with a resistor network at its input sets VMID at the DAC's balance
point, so the input rests where the density is one half at any trip point.

```
                VMID <---[replica + network]
                  |
                 Rb               Rz   C (cap_cmim, 5 pF)
                  |           +---/\/\---||---+
 IN --Rs--||--+---+---Rin-----+---[inv]------+--[inv]-[inv]-[inv]--D  Q---+---> BS
   (source, Cc)              X|  integrator        comparator       FF    |
                              +---Rdac---Rp/[DAC inv]<---------------------+
                                                                          |
 TRIM[3:0] --> [NOR latch + cap banks + drivers] ==GPA GNA GPB GNB==> H-bridge --> OUTP, OUTN
 EN, RESET_B, HOLD --[lulvox_seq]--RUN--> ^      <== four gates sensed back     (470 ohm + 1 mH)
```

The modulator core (replica, integrator, comparator with its flip-flop, DAC)
is drawn as the cell lulvox_core by a klayout.db script, and its extracted
netlist is what the benches simulate. A synthesised sequencer, lulvox_seq,
holds the bridge off until the input's coupling capacitor has settled, for a
length set on two straps. A real-number SystemVerilog model of the loop takes
its parameters from the extracted core at each corner and gives the SNDR, and
a production trim procedure in Python picks the dead-time code from a
tester's log. The design, its sizes and the reasons
for them are in [doc/datasheet.rst](doc/datasheet.rst). The plan review and
the design failures met so far are in
[doc/design_review.rst](doc/design_review.rst) and
[doc/design_notes.rst](doc/design_notes.rst).

## Results

The table below gives the worst value of each locked and project row at each corner, as made by
the final `bash .ci/run` in a fresh clone on 2026-12-23 (`signoff run` of both configurations) and written
out by `scripts/results_table.py`. The last column says which netlists the row's runs simulated.
The modulator core is its extracted layout (capacitance only) wherever a bench instantiates it.
The output stage and run gate stay schematic, and the stability rows come from the schematic,
because that bench must open loops that close inside the drawn cell. No figure comes from the
model, which is not built yet. Rows marked not measured stand in `signoff/pending`, so the
sign-off of signoff/lulvox.toml ends in SIGNOFF OPEN. The drawn core's own configuration,
signoff/lulvox_core.toml, ends in SIGNOFF PASS with zero DRC errors, an LVS match and its
extracted netlist.

| Row | Limit | Unit | tt | slow | fast | sf | fs | From |
|---|---|---|---|---|---|---|---|---|
| density_typical | >= -0.02 and <= 0.02 |  | -0.003906 |  |  |  |  | lulvox_core extracted, output stage schematic |
| density | >= -0.02 and <= 0.02 |  | -0.003906 | 0.007812 | -0.007812 | -0.007812 | 0.003906 | lulvox_core extracted, output stage schematic |
| density_mismatch | >= -0.02 and <= 0.02 |  | -0.003906 |  |  |  |  | lulvox_core extracted, output stage schematic |
| efficiency | >= 80 | % | 93.64 | 92.42 | 95.51 | 93.86 | 94.46 | lulvox_core extracted, output stage schematic |
| efficiency_typical (stretch) | >= 90 | % | 93.64 |  |  |  |  | lulvox_core extracted, output stage schematic |
| integrator_gain | >= 30 | dB | 37.61 | 38.29 | 36.64 | 37.79 | 37.42 | lulvox_core extracted |
| core_current | <= 30 | uA | 17.51 |  |  |  |  | lulvox_core extracted, output stage schematic |
| integrator_phase_margin | >= 45 | deg | 76.87 | 87.45 | 74.76 | 77.16 | 76.43 | schematic |
| replica_phase_margin | >= 45 | deg | 66.39 | 81.7 | 60.91 | 66.12 | 66.6 | schematic |
| replica_startup | <= 10 | us | 0 | 0.2969 | 0 | 0 | 0 | lulvox_core extracted |
| sndr | >= 50 | dB |  |  |  |  |  | not measured |
| sndr_stretch (stretch) | >= 60 | dB |  |  |  |  |  | not measured |
| model_agreement | >= -0.01 and <= 0.01 |  |  |  |  |  |  | not measured |
| logic_bench | <= 0 |  |  |  |  |  |  | not measured |
| logic_setup_slack | >= 0 | ns |  |  |  |  |  | not measured |
| logic_hold_slack | >= 0 | ns |  |  |  |  |  | not measured |
| logic_violations | <= 0 |  |  |  |  |  |  | not measured |
| leg_gap_a | >= 0 | ps |  |  | 193.2 |  |  | schematic |
| leg_gap_b | >= 0 | ps |  |  | 192.8 |  |  | schematic |
| reset_off_clocks | <= 2 | clocks | 0.01198 | 0.02301 | 0.007292 | 0.01199 | 0.01204 | lulvox_core extracted, output stage schematic |
| reset_load_ua | <= 10 | uA | 0.00845 | 0.005458 | 0.0005177 | 0.000967 | 0.009558 | lulvox_core extracted, output stage schematic |
| core_quiescent | <= 30 | uA | 17.49 |  |  |  |  | lulvox_core extracted |

The core_quiescent figure is from `signoff sim signoff/lulvox_core.toml core_quiescent` after
that run, once its bench took the input level from benches/input_level.inc like the others (17.88 uA
in the CI run, with VMID read while VIN sat at 0.5 V).

The Rin fault (11 units, drawn and netlisted alike) was caught by the density_typical row
(+0.0234 and -0.0234 at -0.5 and +0.5 FS, tt), and the layout slip by LVS. That CI run took
35 minutes on 8 cores, over the 30 minutes aimed at. Each whole-circuit transient on the
extracted core takes 4 to 8 minutes under full load, and there are about 40 of them.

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
