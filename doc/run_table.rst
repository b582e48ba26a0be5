.. Written by scripts/run_table.py from build/signoff/lulvox of the fresh-clone CI run of 5c845ef

============================  ==================  ====  ============  ===========
Bench                         Corners             Runs  Clocks a run  CPU minutes
============================  ==================  ====  ============  ===========
density                       tt slow fast sf fs  23    297 to 336    303.6
clock_loss                    tt slow fast sf fs  5     688           38.4
supply_step                   tt slow fast sf fs  5     589           37.8
reset                         tt slow fast sf fs  5     156           24.0
trim_search                   tt                  17    251 to 4016   23.9
vdd_good                      tt slow fast sf fs  5     340           7.5
core_current                  tt                  1     151           7.1
model                         tt slow fast sf fs  5     51            4.2
integrator_gain               tt slow fast sf fs  5     0             2.0
logic                         tt                  1     51            0.9
startup                       tt slow fast sf fs  5     300           0.4
nog_gap                       fast                1     56            0.4
stability                     tt slow fast sf fs  5     0             0.2
silence (rin_eleven_units)    tt slow fast sf fs  5     51            4.3
silence (replica_without_rx)  tt slow fast sf fs  5     51            4.1
logic (hold_count_short)      tt                  1     51            0.8
Total                                             94                  459.6
============================  ==================  ====  ============  ===========
