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
the receiver with no LC filter. A self-biased half-width replica of the
integrator inverter sets VMID for the input.

```
                 VMID <---[replica]
                   |
                  Rb               C (cap_cmim, 5 pF)
                   |           +-----||------+
 IN --Rs--||--+----+---Rin-----+---[inv]-----+--[inv]-[inv]-[inv]--D  Q---+---> BS
   (source, Cc)               X|  integrator     comparator         FF    |
                               +---Rdac---Rp/[DAC inv]<-------------------+
                                                                          |
 TRIM[3:0] --> [NOR latch + cap banks + drivers] ==GPA GNA GPB GNB==> H-bridge --> OUTP, OUTN
 EN --(RUN)--> ^                                 <== four gates sensed back       (470 ohm + 1 mH)
```

The design, its sizes and the reasons for them are in
[doc/datasheet.rst](doc/datasheet.rst). The plan review and the design
failures met so far are in [doc/design_review.rst](doc/design_review.rst) and
[doc/design_notes.rst](doc/design_notes.rst).

## Results

RESULTS_TABLE

## Use

Two commands on a fresh machine with the tools below. The first runs the
whole circuit at typical and prints the results table, the second runs the
project's tests.

    make typical
    make test

`make signoff` runs the whole sign-off at every corner, as CI does.

## Tools

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with NumPy and pytest, and the sign-off command `signoff`. `signoff` is a
tool of the machine, not of this project: it simulates the benches at the
corners, holds each figure to the locked limits and prints a verdict on its
last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in `signoff/pending`, the list of what is not
met or not built yet, which CI prints.
