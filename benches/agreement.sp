Lulvox model agreement, transistor run of the loop as built
* ----------------------------------------------------------------------------
* agreement.sp    Core, latch, bridge and receiver, one DC input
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

* ---------------------------------------------------------------- clock, reset and run
* RUN rises at run_at, a few ns after a clock edge as the sequencer's buffer
* raises it, and the model's testbench raises it at the same instant.
VCLK  clks  0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
RCLK  clks  clk 200
VRST  rsts  0 pwl(0 0 30n 0 31n {vdd})
RRST  rsts  rstb 1k
VRUN  runs  0 pwl(0 0 {run_at} 0 {run_at+0.2n} {vdd})
RRUN  runs  run 1k

* ---------------------------------------------------------------- loop
* While RUN is high OUTN is fed back into the core in place of the DAC
* inverter, and OUTP and OUTN end the replica's copy, as in the macro.
* PGND is joined to VSS.
XDUT  in vmid clk rstb run outp outn bs qb int vdd vddo 0                lulvox_core
XNOG  bs qb run trim3 trim2 trim1 trim0 gpa gna gpb gnb vddo 0            lulvox_nog
XBR   gpa gna gpb gnb outp outn vddo 0                                    lulvox_bridge
VT3   trim3 0 {vdd*floor(code/8)}
VT2   trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1   trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0   trim0 0 {vdd*(code-2*floor(code/2))}

* ---------------------------------------------------------------- wire estimates of the top level and pin load
CWBS  bs    0 6f
CWQB  qb    0 6f
CWRUN run   0 4f
CWFB  outn  0 20f
CWFBP outp  0 20f
CBS   bs    0 20f

* ---------------------------------------------------------------- receiver
RREC  outp  coil 470
LREC  coil  sense 1m
RLOSS coil  sense 1.26Meg
VSENSE sense outn 0

* ---------------------------------------------------------------- VMID probe of input_level.inc
* A tf analysis of vmid_probe against VPROBE returns v(vmid) at the operating
* point. The probe senses VMID and loads nothing.
VPROBE probe_gain 0 0
BPROBE vmid_probe 0 v = v(vmid) * v(probe_gain)

.include input_level.inc

.control
set num_threads=1
save v(bs) v(int) v(run) v(vmid) v(vdd) v(xfsn) v(inp) i(vsense)

* ---------------------------------------------------------------- transient
* The window is clocks 8 to 135 after RUN, and OUT is read at the edges
* that open and close it. The stop time and the largest step come from
* agreement_point.inc.
tran 1n $stop 0 $max_step
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata agreement.data v(bs) v(int) v(run) v(vmid) v(vdd) v(xfsn) v(inp) i(vsense)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
