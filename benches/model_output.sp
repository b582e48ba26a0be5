Lulvox loop model characterisation, output stage edges and switches
* ----------------------------------------------------------------------------
* model_output.sp    OUTN edges against the coil current, switch drops
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include model_output_point.inc

* ---------------------------------------------------------------- supply
vddo      vddo      0         {vdd}

* ---------------------------------------------------------------- bitstream
* Q toggles every clock (the 1010 pattern), rising at 50 ns, with 0.2 ns
* edges through the flip-flop's output resistance
vq        q_src     0         pulse(0 {vdd} 50n 0.2n 0.2n 99.8n 200n)
vqb       qb_src    0         pulse({vdd} 0 50n 0.2n 0.2n 99.8n 200n)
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

* ---------------------------------------------------------------- coil
* The 1 mH coil holds its current over the few ns of an edge, so it is a
* current source from OUTP to OUTN. The include holds it (iload) with the
* trim code and the stop time: one level for every two clocks of each
* kind, each step taken while a diagonal is on.

.tran 0.05n {stop} 0 0.5n

.control
set num_threads=1
save v(q) v(outn) v(outp) i(vddo)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_output.data v(q) v(outn) v(outp) i(vddo)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
