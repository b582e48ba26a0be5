Lulvox integrator DC gain at its trip point
* ----------------------------------------------------------------------------
* integrator_gain.sp    Integrator inverter DC gain where OUT equals X
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
VDD   vdd   0  {vdd}

* ---------------------------------------------------------------- input, clock and reset
* Reset holds Q low, so the DAC drives X from VDD through 11 units. X then
* stays over the trip point unless IN goes below ground, so the sweep starts
* at -0.5 V.
VIN   inp   0  0
RS    inp   in    1k
VCLK  clks  0  0
RCLK  clks  clk   200
VRST  rsts  0  0
RRST  rsts  rstb  1k

* ---------------------------------------------------------------- core and its load
XDUT  in vmid clk rstb 0 0 0 bs qb int vdd vdd 0  lulvox_core
CBS   bs    0  20f
CQB   qb    0  20f

.dc VIN -0.5 {vdd} 0.1m

.control
set num_threads=1
save v(int) v(xdut.xint.x)
run

* ---------------------------------------------------------------- data
* The post script takes the gain where OUT equals X
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata integrator_gain.data v(int) v(xdut.xint.x)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
