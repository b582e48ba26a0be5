Lulvox supply rejection, bitstream density across a VDD step
* ----------------------------------------------------------------------------
* supply_step.sp    Bitstream density of the core before and after a VDD step
* ----------------------------------------------------------------------------

* The source stays where input_level.inc sets it at the nominal supply, as a
* coupling capacitor holds it at audio frequencies, while VDD steps by 100 mV
* toward 1.1 V at clock 300. The output stage takes no part in the loop, so
* the core runs alone with its pin loads.
.param step_at={50n+300*100n} vdd_step={vdd < 1.1 ? 0.1 : -0.1}

* ---------------------------------------------------------------- supply and stimulus
VDD   vdd   0     dc {vdd} pwl(0 {vdd} {step_at} {vdd} {step_at+1u} {vdd+vdd_step})
VIN   inp   0     dc 0.5
RS    inp   in    1k
VXFS  xfsn  0     0
VCLK  clks  0     pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
RCLK  clks  clk   200
VRST  rsts  0     pwl(0 0 30n 0 31n {vdd})
RRST  rsts  rstb  1k

* ---------------------------------------------------------------- core and loads
* The latch's inputs and the top level's wires, as in the macro
XDUT  in vmid clk rstb 0 0 0 bs qb int vdd vdd 0  lulvox_core
CBS   bs    0     26f
CQB   qb    0     26f

* ---------------------------------------------------------------- VMID probe of input_level.inc
VPROBE probe_gain 0 0
BPROBE vmid_probe 0 v = v(vmid) * v(probe_gain)

.include benches/input_level.inc

.control
set num_threads=1
save v(bs) v(int) v(vmid) v(vdd) v(xfsn) v(inp) v(in)

* ---------------------------------------------------------------- transient
* Clocks 32 to 287 and 332 to 587 are counted by the post script
tran 1n 58.9u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata supply_step.data v(bs) v(int) v(vmid) v(vdd) v(xfsn) v(inp) v(in)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
