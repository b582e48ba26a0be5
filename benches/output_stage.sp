Lulvox output stage efficiency at +0.5 FS
* ----------------------------------------------------------------------------
* output_stage.sp    Output-stage efficiency and VDDO current at +0.5 FS
* ----------------------------------------------------------------------------

.include ../spice/lulvox_nog.sp
.include ../spice/lulvox_bridge.sp

.param code   = 0
.param period = 100n

* Trapezoidal integration at reltol 5e-4. Gear at this reltol stopped with
* "timestep too small" at a clock edge at the slow corner, and with a looser
* trtol it stepped over clock edges, so the flip-flop lost bits.
.options method=trap reltol=5e-4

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
vrun      run_src   0         {vdd}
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

.tran 10n 40u

* ---------------------------------------------------------------- data
* The coil settles with a time constant of about 21 clocks, so the run
* lasts 400 clocks and the figures are read over the last 200.
.control
set num_threads=1
save i(vddo) i(vsense) v(vddo) v(q)
run
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata output_stage.data i(vddo) i(vsense) v(vddo) v(q)

* ---------------------------------------------------------------- run cost
rusage all
.endc

.end
