Lulvox loop model characterisation, DC points of the core
* ----------------------------------------------------------------------------
* model_dc.sp    Trip point, gain, gm, network, feedback and threshold
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include model_nodes.inc

* ---------------------------------------------------------------- supplies and input
VDD   vdd   0  {vdd}
VDDO  vddo  0  {vdd}
VIN   inp   0  0
RS    inp   in    1k

* ---------------------------------------------------------------- clock held low, reset asserted
* Reset holds Q low, so the DAC drives X from VDD through its high side.
VCLK  clks  0  0
RCLK  clks  clk   200
VRST  rsts  0  0
RRST  rsts  rstb  1k

* ---------------------------------------------------------------- OUT forcing
* ROUT starts open, so OUT is free for the trip point and gain. It then
* drops to 1 kohm, and VOUT holds OUT for gm and the comparator threshold.
VOUT  outs  0  0
ROUT  outs  int   1e12

* ---------------------------------------------------------------- DAC override
* RBSF starts open. At 10 ohm it overrides the flip-flop's Q, so the DAC
* holds X low for the second network sweep.
VBSF  bsf   0  {vdd}
RBSF  bsf   bs    1e12

* ---------------------------------------------------------------- feedback select
* RUN low selects the DAC inverter. The last sweeps raise it and hold FB,
* which is OUTN in the macro, at each rail. FBP is OUTP.
VRUN  run   0  0
VFBP  fbp   0  0
VFB   fb    0  0

* ---------------------------------------------------------------- core and its load
XDUT  in vmid clk rstb run fbp fb bs qb int vdd vddo 0  lulvox_core
CBS   bs    0  20f
CQB   qb    0  20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15

* ---------------------------------------------------------------- OUT free
* X crosses the trip point with IN near ground at every corner
dc VIN -0.4 0.3 0.5m
wrdata model_free.data v(in) v(inp) v(int) v($node_x) v($node_dac) v(vmid) v($node_bal)
let above = v(int) - v($node_x)
meas dc vin_trip when above=0
if vin_trip < -0.4
  echo "error: OUT never equals X"
  quit 1
end
let x_at = v($node_x)
meas dc vt_point find x_at when above=0

* Vectors of one sweep are gone at the next, so the points ride in variables
set vin_trip = $&vin_trip
set vt_point = $&vt_point

* ---------------------------------------------------------------- OUT held at the trip point
alter ROUT = 1k
alter VOUT dc = $vt_point
let low = $vin_trip - 0.03
let high = $vin_trip + 0.03
dc VIN $&low $&high 0.5m
wrdata model_forced.data v(in) v(inp) v(int) v(outs) v($node_x) v($node_dac) v(vmid)

* ---------------------------------------------------------------- comparator threshold
alter VIN dc = $vin_trip
let low = $vt_point - 0.08
let high = $vt_point + 0.08
dc VOUT $&low $&high 0.2m
wrdata model_threshold.data v(int) v($node_x) v($node_d) v($node_s1) v(vdd)

* ---------------------------------------------------------------- DAC held low, OUT free
* IN starts higher, so X stays above ground
alter ROUT = 1e12
alter RBSF = 10
dc VIN 0.2 0.9 0.5m
wrdata model_low.data v(in) v(inp) v(int) v($node_x) v($node_dac) v(vmid) v($node_bal)

* ---------------------------------------------------------------- FB through the gate, RUN high
let vdd_dc = @vdd[dc]
set vdd_value = $&vdd_dc
alter RBSF = 1e12
alter VRUN dc = $vdd_value
alter VFB dc = $vdd_value
dc VIN -0.4 0.3 2m
wrdata model_fb_high.data v(in) v($node_x) v($node_dac)
alter VFB dc = 0
dc VIN 0.2 0.9 2m
wrdata model_fb_low.data v(in) v($node_x) v($node_dac)

* ---------------------------------------------------------------- replica copy against VDDO
alter VRUN dc = 0
alter VIN dc = $vin_trip
let low = $vdd_value - 0.05
let high = $vdd_value + 0.05
dc VDDO $&low $&high 5m
wrdata model_vddo.data v(vddo) v($node_bal) v($node_x)

* ---------------------------------------------------------------- replica copy against OUTP, RUN high
* OUTP near VDDO with OUTN at ground, as in one phase of the bridge
alter VDDO dc = $vdd_value
alter VRUN dc = $vdd_value
alter VFB dc = 0
let low = $vdd_value - 0.05
let high = $vdd_value + 0.05
dc VFBP $&low $&high 5m
wrdata model_bridge.data v(fbp) v($node_bal) v($node_x)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
