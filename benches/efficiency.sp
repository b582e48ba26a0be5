Lulvox output-stage efficiency at +0.5 FS
* ----------------------------------------------------------------------------
* efficiency.sp     Load power over output-stage supply power
* ----------------------------------------------------------------------------

.param xfs=0.5 run_at=2u
.include benches/lulvox_bench.inc

.control
set num_threads=1
save v(outp) v(coil) v(vddo) i(vddo) v(en) v(vdd) v(vmid) v(xfsn)
.endc

.include benches/input_level.inc

.control

* ---------------------------------------------------------------- transient
* RUN rises at 2 us, and the window holds clocks 100 to 299 after it
tran 1n 32.1u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata efficiency.data v(outp) v(coil) v(vddo) i(vddo) v(en) v(vdd) v(vmid) v(xfsn)
.endc
.end
