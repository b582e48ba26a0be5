Lulvox trim search, output stage at one code
* ----------------------------------------------------------------------------
* trim_search.sp    Output stage at one trim code, +0.5 FS
* ----------------------------------------------------------------------------
* The trim_search command writes one copy of this deck for each code, with
* the corner header, the cells and the code inserted after the title line.

.param period = 100n
.param run_at = 1.05u
.param stop   = 25.1u

* Trapezoidal integration at reltol 5e-4, as in the output_stage bench,
* whose gear runs stopped with "timestep too small" at the slow corner. The
* default trtol of 7 replaces the header's 1 to halve the run time (28 s a
* code at tt), and it moved the mean VDDO current by 0.03 uA at codes 0 and 15.
.options method=trap reltol=5e-4 trtol=7

* ---------------------------------------------------------------- supplies
vdd       vdd       0         {vdd}
vddo      vddo      0         {vdd}

* ---------------------------------------------------------------- clock, data, reset
vclk      clk_src   0         pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
rclk      clk_src   clk       200

* First-order loop pattern at +0.5 FS (0111), density 0.75. Data moves
* half a period ahead of each sampling edge.
vdata     data_src  0         pulse(0 {vdd} {period/2} 0.2n 0.2n {3*period-0.2n} {4*period})
rdata     data_src  data      1k

vreset    reset_src 0         pwl(0 0 150n 0 150.2n {vdd})
rreset    reset_src reset_b   1k

xflop     q qb clk data reset_b vdd 0  sg13g2_dfrbp_1

* ---------------------------------------------------------------- run and trim
* RUN rises half a period after a clock edge, 9 clocks after reset
vrun      run_src   0         pwl(0 0 {run_at} 0 {run_at+1n} {vdd})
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
* 470 ohm and 1 mH, with the coil loss (Q of 20 at 10 MHz) as 1.26 Mohm.
rrecv     outp      recv_mid  470
lrecv     recv_mid  recv_end  1m
rcoil     recv_mid  recv_end  1.26meg
vsense    recv_end  outn      0

.tran 10n {stop}

* ---------------------------------------------------------------- data
.control
set num_threads=1
save i(vddo) i(vsense) v(vddo) v(q) v(run)
run
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata trim.data i(vddo) i(vsense) v(vddo) v(q) v(run)

* ---------------------------------------------------------------- run cost
rusage all
.endc

.end
