Lulvox supply rejection, bitstream density across a VDD step
* ----------------------------------------------------------------------------
* supply_step.sp    Bitstream density before and after a VDD step
* ----------------------------------------------------------------------------

* The source stays where input_level.inc sets it at the nominal supply, as a
* coupling capacitor holds it at audio frequencies, while VDD steps by 50 mV
* toward 1.1 V at clock 560. EN stays low, as in the density bench.
.param xfs=0 run_at=1
.include benches/lulvox_bench.inc

* ngspice keeps the last definition of a parameter, so the step is set after
* the include that holds its default.
.param step_at={50n+560*100n} vdd_step={vdd < 1.1 ? 0.05 : -0.05}

.include benches/input_level.inc

.control
set num_threads=1
save v(bs) v(xdut.int) v(vmid) v(vdd) v(xfsn) v(inp) v(in)

* ---------------------------------------------------------------- transient
* Clocks 32 to 543 and 624 to 1135 are counted by the post script
tran 1n 113.7u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata supply_step.data v(bs) v(xdut.int) v(vmid) v(vdd) v(xfsn) v(inp) v(in)
.endc
.end
