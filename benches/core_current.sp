Lulvox modulator core quiescent current
* ----------------------------------------------------------------------------
* core_current.sp   Mean core supply current at 0 FS
* ----------------------------------------------------------------------------

.param xfs=0 run_at=10n
.include benches/lulvox_bench.inc

.include benches/input_level.inc

.control
set num_threads=1
save i(vdd) v(vdd) v(vmid) v(xfsn)

* ---------------------------------------------------------------- transient
* Clocks 50 to 149, after the loop has settled, on VDD alone
tran 1n 15.1u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata core_current.data i(vdd) v(vdd) v(vmid) v(xfsn)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
