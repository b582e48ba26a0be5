.. Written by scripts/run_table.py from build/signoff/lulvox of the fresh-clone CI run of 671f828

============================  ==================  ====  ============  ===========
Bench                         Corners             Runs  Clocks a run  CPU minutes
============================  ==================  ====  ============  ===========
density                       tt slow fast sf fs  23    297 to 336    313.4
clock_loss                    tt slow fast sf fs  5     688           36.2
supply_step                   tt slow fast sf fs  5     589           35.0
reset                         tt slow fast sf fs  5     156           24.1
trim_search                   tt                  16    251           11.0
core_current                  tt                  1     151           7.6
vdd_good                      tt slow fast sf fs  5     340           7.0
model                         tt slow fast sf fs  5     51            4.1
integrator_gain               tt slow fast sf fs  5     0             1.8
logic                         tt                  1     51            0.7
startup                       tt slow fast sf fs  5     300           0.4
nog_gap                       fast                1     56            0.3
stability                     tt slow fast sf fs  5     0             0.2
silence (rin_eleven_units)    tt slow fast sf fs  5     51            3.9
silence (replica_without_rx)  tt slow fast sf fs  5     51            3.9
logic (hold_count_short)      tt                  1     51            0.8
Total                                             93                  450.4
============================  ==================  ====  ============  ===========
