Lulvox non-overlap gaps of both bridge legs
* ----------------------------------------------------------------------------
* nog_gap.sp    Smallest non-overlap gap and largest dead time
* ----------------------------------------------------------------------------

.include ../spice/lulvox_nog.sp
.include ../spice/lulvox_bridge.sp

.param code   = 0
.param period = 100n

.options method=trap reltol=5e-4

* ---------------------------------------------------------------- supplies
vdd       vdd       0         {vdd}
vddo      vddo      0         {vdd}

* ---------------------------------------------------------------- clock, data, reset
vclk      clk_src   0         pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
rclk      clk_src   clk       200

* Pattern 01010011 repeated, so that runs of one and two bits switch both
* ways. The repeat starts at 50 ns and lasts exactly eight periods.
vdata     data_src  0         pwl(0 0 50n 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0
+                                 350n 0 350.2n {vdd} 450n {vdd} 450.2n 0
+                                 650n 0 650.2n {vdd} 849.8n {vdd} 850n 0) r=50n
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
rrecv     outp      recv_mid  470
lrecv     recv_mid  recv_end  1m
rcoil     recv_mid  recv_end  1.26meg
vsense    recv_end  outn      0

.tran 1n 5.6u

* ---------------------------------------------------------------- data
* The raw steps are written without linearize, so that the crossings are
* interpolated between the simulator's own points.
.control
set num_threads=1
save v(gpa) v(gna) v(gpb) v(gnb) v(vddo)
run
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata nog_gap.data v(gpa) v(gna) v(gpb) v(gnb) v(vddo)

* ---------------------------------------------------------------- run cost
rusage all
.endc

.end
