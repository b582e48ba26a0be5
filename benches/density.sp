Lulvox bitstream density at a DC input
* ----------------------------------------------------------------------------
* density.sp        Whole-circuit bitstream density against the ideal
* ----------------------------------------------------------------------------

.param xfs=0 run_at=10n
.include benches/lulvox_bench.inc

.control
set num_threads=1
save v(bs) v(xdut.int) v(vmid) v(vdd) v(xfsn)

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
* Clocks 32 to 287 are counted by the post script
tran 1n 28.9u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata density.data v(bs) v(xdut.int) v(vmid) v(vdd) v(xfsn)
.endc
.end
