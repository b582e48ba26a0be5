Lulvox loop model characterisation, comparator and DAC timing of the core
* ----------------------------------------------------------------------------
* model_tran.sp    Comparator delay and clock-to-DAC delays
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include model_nodes.inc
.include model_point.inc

* ---------------------------------------------------------------- supply and input
VDD   vdd   0  {vdd}
VIN   inp   0  {vin_trip}
RS    inp   in    1k

* ---------------------------------------------------------------- clock and reset as in the whole-circuit benches
VCLK  clks  0  pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
RCLK  clks  clk   200
VRST  rsts  0  pwl(0 0 30n 0 31n {vdd})
RRST  rsts  rstb  1k

* ---------------------------------------------------------------- OUT ramps across the threshold
* Below the threshold up to 90 ns, so Q rises at the 50 ns edge. Then
* 0.55 mV/ns, the slope of one DAC step a clock, up across the threshold
* near 163 ns and down across it near 353 ns. The slow comparator of the
* slow corner needs some 60 ns from the crossing, so Q falls at 250 ns and
* rises at 450 ns, and the bench takes the edges where Q changed.
VOUT  outs  0  pwl(0 {vth_point-0.1} 70n {vth_point-0.1} 90n {vth_point-0.04}
+                  235n {vth_point+0.04} 280n {vth_point+0.04} 425n {vth_point-0.04})
ROUT  outs  int   1k

XDUT  in vmid clk rstb 0 0 0 bs qb int vdd vdd 0  lulvox_core
CBS   bs    0  20f
CQB   qb    0  20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(int) v(bs) v(in) v($node_x) v($node_dac) v($node_d) v($node_s1)
tran 0.05n 600n 0 0.05n
wrdata model_tran.data v(clk) v(int) v(bs) v(in) v($node_x) v($node_dac) v($node_d) v($node_s1)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
