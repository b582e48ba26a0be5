.. ----------------------------------------------------------------------------
.. trim.rst    Dead-time trim procedure and its results
.. ----------------------------------------------------------------------------

=====================
Lulvox dead-time trim
=====================

1. Procedure
============

The dead time of the bridge is set by the 4-bit binary cap_cmim bank of
lulvox_nog, coded on TRIM3..TRIM0. Code 0 is the shortest dead time. Each die
is trimmed once on the tester at 1.1 V with a DC input of +0.5 FS, and the
picked code is then held on the TRIM pins.

For every code from 0 to 15 the tester asserts RESET_B, sets the code, releases
reset, raises EN and waits at least 200 clocks, because the receiver's time
constant is 21 clocks. It then reads the mean VDDO current over a window of a
whole number of clocks, which is the same for every code, and captures BS over
the same window. Every code starts from the same reset with the same input, so
the bitstream must be identical at every code. The tester writes one line per
code into the log described in section 2, and the procedure is run on it:

    python3 -m lulvox.trim LOG

It prints ``pick = N`` and exits with status 0, or prints one line that starts
with ``error:`` and exits with status 1. The pick is the code of least mean
VDDO current. Each reading is first rounded to whole steps of the resolution
stated in the log, and codes whose readings fall in the same step are equal,
so the lower code wins (the shorter dead time).

At +0.5 FS the coil current never reverses, so every rising edge of an output
is hard-switched, and the bridge is outside the loop. Each added ns of dead
time delays the hard-switched edge, lowers the mean load voltage and with it
the mean VDDO current, so the current falls as the code rises. The
minimum-current rule therefore picks the top code, code 15, at every corner
(section 5). The efficiency falls with the code too, because the extra dead
time is spent in diode conduction, so code 15 is the code of least efficiency
at +0.5 FS. The cost is 0.14 points at tt (section 5), and the efficiency
rows are met at code 15.

2. Tester's log
===============

The log is plain text. Blank lines and lines that start with ``#`` are
skipped. The first other line is the header, and every line after it holds the
reading of one code. Each line is a list of ``name=value`` words separated by
spaces, in any order, and every name must be present exactly once. The header
line starts with the word ``lulvox-trim`` and holds the fields below.

=============  ============  ======================================  ============
Field          Type          Meaning                                 Required
=============  ============  ======================================  ============
vdd_v          number        Supply of VDD, VDDO and VDDD (V)        1.1 +- 0.01
input_fs       number        DC input above VMID, in full scale      0.5 +- 0.005
resolution_ua  number        Step of the current readings (uA)       above 0
=============  ============  ======================================  ============

Each code line holds the fields below.

=========  ============  ===========================================  ============
Field      Type          Meaning                                      Required
=========  ============  ===========================================  ============
code       whole number  TRIM code                                    0 to 15, once
start      whole number  Clocks from RUN to the window's start        200 or more
clocks     whole number  Window length in clocks                      equal at
                                                                      every code
ones       whole number  Count of ones of BS in the window            equal at
                                                                      every code
signature  8 hex digits  Lower-case CRC-32 of the window's bits,      equal at
                         first bit first, each bit as the character   every code
                         0 or 1
iddo_ua    number        Mean VDDO current over the window (uA)       above 0
=========  ============  ===========================================  ============

The log that the trim search bench wrote at tt begins as follows.

::

    lulvox-trim vdd_v=1.100 input_fs=0.500 resolution_ua=0.01
    code=0 start=200 clocks=40 ones=30 signature=3b02e0b2 iddo_ua=573.95
    code=1 start=200 clocks=40 ones=30 signature=3b02e0b2 iddo_ua=573.74

The procedure refuses a log in each of the cases below and gives no pick.

=========================================  ====================================
Case                                       Reason
=========================================  ====================================
No file, no header, header not first       the conditions are unknown
A line that does not parse                 the log is garbled
A missing or repeated field, or an         the log is garbled
unknown one
A value that is not a number, or a code,   the log is garbled
start, clocks or ones that is not whole
A code missing, repeated or outside        the sweep is incomplete
0 to 15
Supply or input off the trim conditions    the currents belong to another point
A window starting before clock 200         the receiver has not settled
Windows of different lengths               the readings are not comparable
Count of ones or signature differing       the bitstreams differ, so the
from code 0's                              readings are not comparable
A current of zero or below                 the reading is not a supply current
=========================================  ====================================

3. Tests
========

``tests/test_trim.py`` runs the procedure on the logs in ``tests/cases``
(``trim_*.log``) and checks the pick or the refusal. ``make test`` runs them
with the project's other tests. The cases are given in the next table.

===================================  =============================  =============
Case                                 Curve                          Expected
===================================  =============================  =============
trim_inner                           minimum at code 6              6
trim_falling                         falling 0.18 uA a code         15
trim_rising                          rising 0.18 uA a code          0
trim_equal_ascending                 equal minima at 4 and 11       4
trim_equal_descending                same, lines from 15 down to 0  4
trim_equal_step_upper_lower          4 and 11 in one step, 11 less  4
trim_equal_step_lower_lower          4 and 11 in one step, 4 less   4
trim_unequal_lower_first             4 one step below 11            4
trim_unequal_upper_first             11 one step below 4            11
trim_garbled                         a letter in a current          refused
trim_unparsed                        a line that is no record       refused
trim_missing_field                   no signature at code 5         refused
trim_short                           no code 9                      refused
trim_twice                           code 9 twice                   refused
trim_early                           code 3 read from clock 150     refused
trim_lengths                         code 12 read over 36 clocks    refused
trim_bitstream                       code 8 with another signature  refused
trim_ones                            code 13 with one more 1        refused
trim_supply                          logged at 1.0 V                refused
trim_input                           logged at 0.25 FS              refused
trim_no_header                       no header line                 refused
===================================  =============================  =============

The same file tests the search bench's own figures on a synthetic record
with a known VDDO current, load current and bitstream (an inverted Q must
read 10 ones in place of 30), the log that it writes, and the reading of the
committed code. All 42 tests passed (``python3 -m pytest -q
tests/test_trim.py``).

4. Trim search
==============

The command bench trim_search (``python3 -m lulvox.trim_search``) plays the
tester on the schematic of lulvox_nog, lulvox_bridge and the kit flip-flop
sg13g2_dfrbp_1, through the corner header and cells that signoff gives it.
For every code it writes a copy of ``benches/trim_search.sp`` into a folder
of its own and runs ngspice on it. The deck drives the latch and bridge from
the flip-flop with the first-order loop's +0.5 FS pattern (0111) into the
470 ohm and 1 mH receiver, releases reset at 0.15 us, raises RUN at 1.05 us
and stops at 25.1 us. The window is clocks 200 to 239 after RUN, ten whole
patterns. The bench fails when ngspice fails at any code, or when a window
does not hold 30 ones.

The bench writes ``trim.log`` and ``trim.csv`` into its run folder, runs the
procedure on the log, and prints ``pick`` and ``pick_offset``, the pick less
the code committed in ``benches/lulvox_bench.inc``. The project row trim_code
holds pick_offset at exactly 0 at tt. The current and efficiency at each code
are printed as ``iddo_ua_code_N`` and ``eff_pct_code_N``, which no row judges.

``signoff sim signoff/lulvox.toml trim_search --corner tt`` picked code 15,
the committed code, so pick_offset is 0 and the trim_code row is met. The 16
runs took 482 s of ngspice CPU time on one core (28 to 31 s a code), and the
whole command 8 minutes. The readings at tt are those of the tt column in
section 5, to the last digit. The current falls by 0.15 to 0.21 uA at every
step, 2.71 uA from code 0 to code 15, which is far above the 0.01 uA
resolution of the log and the 0.03 uA by which the solver settings of section
4.1 moved a reading.

4.1 Run time
------------

The deck uses trapezoidal integration at reltol 5e-4 like the output_stage
bench, and sets trtol back to the default of 7 from the header's 1. That
halves the run time. The settings tried at code 15 are given below, from
single ngspice runs of the deck at tt.

=====================================  ==========  ==============
Options                                CPU (s)     VDDO (uA)
=====================================  ==========  ==============
trap, reltol 5e-4, trtol 1             54          571.217
trap, reltol 5e-4, trtol 1, tstep 50n  54          571.204
trap, reltol 1e-3, trtol 1             40          571.248
trap, reltol 2e-3, trtol 1             30          571.278
trap, reltol 5e-4, trtol 3             39          571.246
trap, reltol 5e-4, trtol 7 (used)      30          571.240
=====================================  ==========  ==============

5. Trim at every corner
=======================

``make trim-sweep`` (``scripts/trim_sweep.py``) ran the trim search once at
each corner with ``signoff sim signoff/lulvox.toml trim_search --corner X``,
two corners at a time, from 06:22 to 06:48 UTC on 2026-12-23. It wrote
``doc/trim_sweep.csv``, which names the run folder and start time of each
corner, and the plot below. The corners are tt (1.1 V, 27 C), slow (ss,
0.95 V, -20 C, wcs passives), fast (ff, 1.3 V, 85 C, bcs passives), and sf
and fs (1.1 V, 27 C). Each corner took 489 to 562 s of ngspice CPU time,
the slow corner the longest. The mean VDDO current (uA) and the efficiency
(%) at each code are given in the next table.

=====  =======  =====  =======  =====  =======  =====  =======  =====  =======  =====
Code   tt uA    %      slow uA  %      fast uA  %      sf uA    %      fs uA    %
=====  =======  =====  =======  =====  =======  =====  =======  =====  =======  =====
0      573.95   94.77  482.08   93.03  686.75   95.16  574.73   94.88  573.33   94.66
1      573.74   94.77  481.45   92.99  686.85   95.16  574.57   94.87  573.12   94.66
2      573.57   94.76  481.03   92.95  686.65   95.16  574.41   94.86  572.93   94.65
3      573.38   94.75  480.51   92.91  686.60   95.16  574.24   94.86  572.72   94.64
4      573.20   94.75  480.01   92.87  686.59   95.16  574.08   94.85  572.52   94.64
5      573.02   94.73  479.45   92.82  686.50   95.15  573.97   94.84  572.32   94.63
6      572.84   94.73  478.89   92.77  686.44   95.15  573.76   94.83  572.12   94.62
7      572.66   94.72  478.40   92.73  686.39   95.14  573.60   94.82  571.91   94.61
8      572.48   94.71  478.02   92.69  686.34   95.14  573.44   94.81  571.71   94.60
9      572.30   94.70  477.51   92.65  686.30   95.13  573.28   94.81  571.51   94.59
10     572.12   94.69  476.97   92.60  686.25   95.13  573.10   94.80  571.32   94.58
11     571.94   94.68  476.47   92.55  686.21   95.12  572.95   94.78  571.11   94.56
12     571.77   94.67  475.97   92.51  686.15   95.12  572.79   94.77  570.92   94.55
13     571.57   94.66  475.42   92.47  686.11   95.12  572.65   94.77  570.70   94.54
14     571.39   94.65  475.00   92.43  686.08   95.11  572.49   94.76  570.51   94.53
15     571.24   94.63  474.43   92.38  686.01   95.11  572.33   94.74  570.30   94.52
=====  =======  =====  =======  =====  =======  =====  =======  =====  =======  =====

.. image:: plots/trim_sweep.png

The outcome at each corner is summarised in the next table. The lowest code
is the procedure's rule applied to the log of that corner. At slow and fast
the procedure refused the log, as it must, because the supply was not 1.1 V.
The dead time at codes 0 and 15 is that of the nog_gap bench in the
datasheet's section on the output stage (runs of 2026-12-22), which was not
run at sf and fs.

======  ======  ==============  ============  ===========  ==================
Corner  Supply  Dead time (ns)  Fall, code    Lowest code  Procedure
        (V)     code 0 to 15    0 to 15 (uA)
======  ======  ==============  ============  ===========  ==================
tt      1.1     0.36 to 0.60    2.71          15           pick = 15
slow    0.95    0.79 to 1.36    7.66          15           refused, 0.95 V
fast    1.3     0.20 to 0.31    0.74          15           refused, 1.3 V
sf      1.1                     2.39          15           pick = 15
fs      1.1                     3.03          15           pick = 15
======  ======  ==============  ============  ===========  ==================

The minimum lies on code 15 at every corner, for the reason given in
section 1. The current falls by 11 uA per ns of added dead time at tt, 13 uA at slow
and 7 uA at fast, and the mean load current falls with it (1.1283 to 1.1248
mA at tt), because the hard-switched rising edge starts later and the output
rests on the body diode meanwhile. The efficiency is highest at code 0 at every
corner, and code 15 costs 0.14 points at tt, 0.66 at slow and 0.06 at fast.
At fast the bank adds only 0.11 ns, so the current falls by 0.05 uA a code,
and the reading at code 1 is 0.10 uA above that at code 0. The cause of that
step was not looked into. It does not move the minimum, which is 0.74 uA
below code 0.

Closing the loop around the bridge, so that the minimum of the supply current
becomes the optimum of efficiency, is later work.
