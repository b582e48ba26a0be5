.. Written by scripts/run_table.py from build/signoff/lulvox of the fresh-clone CI run of 60cef44

============================  ==================  ====  ============  ===========
Bench                         Corners             Runs  Clocks a run  CPU minutes
============================  ==================  ====  ============  ===========
density                       tt slow fast sf fs  23    297 to 336    499.9
clock_loss                    tt slow fast sf fs  5     688           81.9
supply_step                   tt slow fast sf fs  5     589           58.5
reset                         tt slow fast sf fs  5     156           44.0
trim_search                   tt                  16    251           19.3
core_current                  tt                  1     151           13.0
vdd_good                      tt slow fast sf fs  5     340           11.7
model                         tt slow fast sf fs  5     51            5.5
integrator_gain               tt slow fast sf fs  5     0             3.1
logic                         tt                  1     51            1.3
startup                       tt slow fast sf fs  5     300           0.6
nog_gap                       fast                1     56            0.4
stability                     tt slow fast sf fs  5     0             0.2
silence (rin_eleven_units)    tt slow fast sf fs  5     51            6.5
silence (replica_without_rx)  tt slow fast sf fs  5     51            6.3
logic (hold_count_short)      tt                  1     51            1.3
Total                                             93                  753.5
============================  ==================  ====  ============  ===========
