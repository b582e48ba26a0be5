Lulvox modulator core quiescent current
* ----------------------------------------------------------------------------
* core_current.sp   Mean core supply current at 0 FS
* ----------------------------------------------------------------------------

.param xfs=0 run_at=10n
.include benches/lulvox_bench.inc

.control
set num_threads=1
save i(vdd) v(vdd) v(vmid) v(xfsn)

* ---------------------------------------------------------------- input level
op
let vmid_op = v(vmid)
if vmid_op < 0.1 * v(vdd)
  echo "error: no VMID operating point"
  quit 1
end
let vin_dc = vmid_op + v(xfsn) * v(vdd) * 10 / 22
alter vin dc = vin_dc

* ---------------------------------------------------------------- transient
* Clocks 50 to 149, after the loop has settled, on VDD alone
tran 1n 15.1u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata core_current.data i(vdd) v(vdd) v(vmid) v(xfsn)
.endc
.end
