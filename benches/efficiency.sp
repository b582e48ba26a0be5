Lulvox output-stage efficiency at +0.5 FS
* ----------------------------------------------------------------------------
* efficiency.sp     Load power over output-stage supply power
* ----------------------------------------------------------------------------

.param xfs=0.5 run_at=0.2u
.include benches/lulvox_bench.inc

.include benches/input_level.inc

.control
set num_threads=1
save v(outp) v(coil) v(vddo) i(vddo) v(xdut.run) v(bs) v(vdd) v(vmid) v(xfsn)

* ---------------------------------------------------------------- transient
* EN rises at 0.2 us and RUN 34 clocks later, after the synchroniser and the
* shortest hold. The window holds clocks 100 to 299 after RUN.
tran 1n 33.8u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata efficiency.data v(outp) v(coil) v(vddo) i(vddo) v(xdut.run) v(bs) v(vdd) v(vmid) v(xfsn)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
