* ----------------------------------------------------------------------------
* lulvox_bench.inc    Whole-circuit testbench: supplies, stimulus, receiver
* ----------------------------------------------------------------------------

.include spice/lulvox.sp

* ---------------------------------------------------------------- supplies
VDD   vdd   0 {vdd}
VDDO  vddo  0 {vdd}
VDDD  vddd  0 {vdd}

* ---------------------------------------------------------------- input
* VIN is set from the control block to VMID + xfs FS, the level that stands
* behind the coupling capacitor, and drives IN through the source's 1 kohm.
VIN   inp   0 dc 0.5
RS    inp   in 1k
VXFS  xfsn  0 {xfs}

* A tf analysis of vmid_probe against VPROBE returns v(vmid) at the operating
* point. The probe senses VMID and loads nothing.
VPROBE probe_gain 0 0
BPROBE vmid_probe 0 v = v(vmid) * v(probe_gain)

* ---------------------------------------------------------------- clock, reset and enable
VCLK  clks  0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
RCLK  clks  clk 200
* RESET_B is asserted again at reset_at, by default long after every run ends
.param reset_at = 1
VRST  rsts  0 pwl(0 0 30n 0 31n {vdd} {reset_at} {vdd} {reset_at+1n} 0)
RRST  rsts  rstb 1k
VEN   ens   0 pwl(0 0 {run_at} 0 {run_at+1n} {vdd})
REN   ens   en 1k

* Hold straps at the shortest setting, 32 clocks, for a DC-coupled input
VH1   hold1 0 0
VH0   hold0 0 0

* Trim pins strapped to the output supply or ground, at the code that the
* sweep at typical picked
.param code = 15
VT3   trim3 0 {vdd*floor(code/8)}
VT2   trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1   trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0   trim0 0 {vdd*(code-2*floor(code/2))}

* ---------------------------------------------------------------- circuit and receiver
XDUT  in vmid clk rstb en hold1 hold0 trim3 trim2 trim1 trim0 bs outp outn vdd vddo vddd 0 0 lulvox
RREC  outp  coil 470
LREC  coil  outn 1m
RLOSS coil  outn 1.26Meg
CBS   bs    0 20f
