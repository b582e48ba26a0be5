Lulvox core quiescent current
* ----------------------------------------------------------------------------
* core_quiescent.sp    Mean supply current of the drawn core
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and stimulus
VDD   vdd   0     {vdd}
VIN   inp   0     dc 0.5
RS    inp   in    1k
VXFS  xfsn  0     0
VCLK  clks  0     pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
RCLK  clks  clk   200
VRST  rsts  0     pwl(0 0 30n 0 31n {vdd})
RRST  rsts  rstb  1k

* ---------------------------------------------------------------- core and loads
XDUT  in vmid clk rstb 0 0 0 bs qb int vdd vdd 0  lulvox_core
CBS   bs    0     20f
CQB   qb    0     20f

* ---------------------------------------------------------------- VMID probe of input_level.inc
* A tf analysis of vmid_probe against VPROBE returns v(vmid) at the operating
* point. The probe senses VMID and loads nothing.
VPROBE probe_gain 0 0
BPROBE vmid_probe 0 v = v(vmid) * v(probe_gain)

.control
set num_threads=1
.endc

.include benches/input_level.inc

.control

* ---------------------------------------------------------------- clocks 50 to 149
tran 1n 15.1u 0 1n
let supply_ua = -1e6 * i(vdd)
meas tran idd_ua avg supply_ua from=5.05u to=15.05u

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
