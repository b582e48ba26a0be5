Lulvox bitstream density at a DC input
* ----------------------------------------------------------------------------
* density.sp        Whole-circuit bitstream density against the ideal
* ----------------------------------------------------------------------------

* EN stays low, so the output stage is idle while the loop runs. The bridge
* sits outside the loop on its own supply, and idle it takes a third off
* the run time.
.param xfs=0 run_at=1
.include benches/lulvox_bench.inc

.include benches/input_level.inc

.control
set num_threads=1
save v(bs) v(xdut.int) v(vmid) v(vdd) v(xfsn)

* ---------------------------------------------------------------- transient
* Clocks 32 to 287 are counted by the post script
tran 1n 28.9u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata density.data v(bs) v(xdut.int) v(vmid) v(vdd) v(xfsn)
.endc
.end
