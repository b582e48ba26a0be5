.. Written by scripts/run_table.py from build/signoff/lulvox of the fresh-clone CI run of 6319dcd

===============  ==================  ====  ============  ===========
Bench            Corners             Runs  Clocks a run  CPU minutes
===============  ==================  ====  ============  ===========
density          tt slow fast sf fs  23    297           204.6
receiver         tt slow fast sf fs  5     16501         56.3
agreement        tt slow fast sf fs  15    222           50.1
efficiency       tt slow fast sf fs  5     338           49.4
clock_loss       tt slow fast sf fs  5     688           28.6
supply_step      tt slow fast sf fs  5     589           25.7
reset            tt slow fast sf fs  5     156           20.6
trim_search      tt                  17    251 to 4016   18.2
silence          tt slow fast sf fs  15    51            9.8
core_current     tt                  1     151           6.1
vdd_good         tt slow fast sf fs  5     340           5.6
model            tt slow fast sf fs  5     51            3.2
integrator_gain  tt slow fast sf fs  5     0             1.4
logic            tt                  2     51            1.2
startup          tt slow fast sf fs  5     300           0.3
nog_gap          fast                1     56            0.3
stability        tt slow fast sf fs  5     0             0.1
Total                                124                 481.5
===============  ==================  ====  ============  ===========
