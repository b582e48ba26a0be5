Lulvox model agreement, transistor run of the core and its next stage
* ----------------------------------------------------------------------------
* agreement.sp    Core with the non-overlap latch as load, one DC input
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include agreement_point.inc

* ---------------------------------------------------------------- supplies
VDD   vdd   0 {vdd}
VDDO  vddo  0 {vdd}

* ---------------------------------------------------------------- input as in the density bench
VIN   inp   0 dc 0.5
RS    inp   in 1k
VXFS  xfsn  0 {xfs}

* ---------------------------------------------------------------- clock and reset
VCLK  clks  0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
RCLK  clks  clk 200
VRST  rsts  0 pwl(0 0 30n 0 31n {vdd})
RRST  rsts  rstb 1k

* ---------------------------------------------------------------- core and its next stage
* RUN held low keeps every gate output of the latch off, so the bridge is
* left out. TRIM at code 0.
XDUT  in vmid clk rstb bs qb int vdd 0  lulvox_core
XNOG  bs qb run trim3 trim2 trim1 trim0 gpa gna gpb gnb vddo 0  lulvox_nog
VRUN  runs  0 0
RRUN  runs  run 1k
VT3   trim3 0 0
VT2   trim2 0 0
VT1   trim1 0 0
VT0   trim0 0 0

* ---------------------------------------------------------------- wire estimates of the top level and pin load
CWBS  bs    0 6f
CWQB  qb    0 6f
CBS   bs    0 20f

* ---------------------------------------------------------------- VMID probe of input_level.inc
* A tf analysis of vmid_probe against VPROBE returns v(vmid) at the operating
* point. The probe senses VMID and loads nothing.
VPROBE probe_gain 0 0
BPROBE vmid_probe 0 v = v(vmid) * v(probe_gain)

.include input_level.inc

.control
set num_threads=1
save v(bs) v(int) v(vmid) v(vdd) v(xfsn) v(inp)

* ---------------------------------------------------------------- transient
* 289 clocks: the window is clocks 32 to 287, and OUT is read at the edges
* that open and close it. The largest step comes from agreement_point.inc.
tran 1n 28.9u 0 $max_step
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata agreement.data v(bs) v(int) v(vmid) v(vdd) v(xfsn) v(inp)
.endc
.end
