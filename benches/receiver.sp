Lulvox receiver current from the loop model's bitstream
* ----------------------------------------------------------------------------
* receiver.sp    Output stage driven by a recorded bitstream
* ----------------------------------------------------------------------------
* The receiver command writes one copy of this deck with the corner header,
* the cells, the code, the stop time and the bitstream include inserted after
* the title line.

.param period = 100n

* Q and QB come from sources rather than from the kit flip-flop, whose long
* runs at trtol 7 held Q through single-clock pulses. The gates are checked
* against the bitstream at every clock, so a missed pulse fails the run.
.options method=trap reltol=5e-4 trtol=7

* ---------------------------------------------------------------- supplies
vdd       vdd       0         {vdd}
vddo      vddo      0         {vdd}

* ---------------------------------------------------------------- bitstream
* vq_src and vqb_src are the PWL sources of the include, with edges of 0.2 ns
* placed a flip-flop delay after each rising clock edge.
rq        q_src     q         1k
rqb       qb_src    qb        1k
cwire_q   q         0         5f      $ wire estimate, route from the flip-flop
cwire_qb  qb        0         5f      $ wire estimate

* ---------------------------------------------------------------- run and trim
vrun      run_src   0         pwl(0 0 20n 0 20.2n {vdd})
rrun      run_src   run       1k

vtrim3    trim3_src 0         {vdd*floor(code/8)}
vtrim2    trim2_src 0         {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1    trim1_src 0         {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0    trim0_src 0         {vdd*(code-2*floor(code/2))}
rtrim3    trim3_src trim3     1k
rtrim2    trim2_src trim2     1k
rtrim1    trim1_src trim1     1k
rtrim0    trim0_src trim0     1k

* ---------------------------------------------------------------- output stage
xnog      q qb run trim3 trim2 trim1 trim0 gpa gna gpb gnb vddo 0  lulvox_nog
xbridge   gpa gna gpb gnb outp outn vddo 0                        lulvox_bridge

* ---------------------------------------------------------------- receiver
rrecv     outp      recv_mid  470
lrecv     recv_mid  recv_end  1m
rcoil     recv_mid  recv_end  1.26meg
vsense    recv_end  outn      0

.tran 10n {stop}

* ---------------------------------------------------------------- data
* The receiver charge is integrated over the simulator's own steps and only
* then put on the 10 ns grid, so that the clock means keep every edge while
* the record stays about 160k lines long.
.control
set num_threads=1
save i(vsense) v(gna) v(gnb) v(vddo)
run
let recv_charge = integ(i(vsense))
linearize recv_charge v(gna) v(gnb) v(vddo)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata receiver.data recv_charge v(gna) v(gnb) v(vddo)

* ---------------------------------------------------------------- run cost
rusage all
.endc

.end
