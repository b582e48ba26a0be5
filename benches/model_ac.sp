Lulvox loop model characterisation, small signal and noise of the core
* ----------------------------------------------------------------------------
* model_ac.sp    Capacitances, Rz and input-referred noise at the trip point
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include model_nodes.inc
.include model_point.inc

* KLU breaks .noise
.option sparse

* ---------------------------------------------------------------- supply and input
* VIN sits where X is at the trip point, from the DC points
VDD   vdd   0  {vdd}
VIN   inp   0  dc {vin_trip} ac 1
RS    inp   in    1k

VCLK  clks  0  0
RCLK  clks  clk   200
VRST  rsts  0  0
RRST  rsts  rstb  1k

* ---------------------------------------------------------------- OUT held at DC only
* A bench-only 1 GH inductor holds OUT at the trip point and is open at the
* analysis frequencies, where OUT is free. It adds no noise.
VOUT  outs  0  {vt_point}
LHOLD outs  int   1G

XDUT  in vmid clk rstb 0 0 0 bs qb int vdd vdd 0  lulvox_core
CBS   bs    0  20f
CQB   qb    0  20f

* ---------------------------------------------------------------- lone rppd unit
* A unit with 1 uA through it, to show that the kit's rppd makes thermal
* noise in .noise before the noise figure is trusted
ICHK  0     rchk  dc 1u ac 1
XRCHK rchk  0     0  rppd  w=1u  l=70.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15

op
print v(int) v($node_x) v(rchk)
wrdata model_op.data v(int) v($node_x) v(rchk) v(vmid) i(vdd)

* ---------------------------------------------------------------- node voltages at 1, 3 and 5 MHz
ac lin 3 1meg 5meg
wrdata model_ac.data v(in) v($node_x) v($node_zero) v(int) v($node_dac) v($node_s1) v($node_bal)

* ---------------------------------------------------------------- noise
noise v(int) VIN dec 10 100 10k
setplot noise1
wrdata model_noise.data inoise_spectrum
noise v(rchk) ICHK lin 3 1k 10k
setplot noise3
wrdata model_rppd_noise.data onoise_spectrum

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
