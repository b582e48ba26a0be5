Lulvox bitstream density at a DC input
* ----------------------------------------------------------------------------
* density.sp        Whole-circuit bitstream density against the ideal
* ----------------------------------------------------------------------------

* EN rises before the first clock, so RUN rises 34 clocks later and the
* bridge closes the loop over the whole window, as in the macro's use.
.param xfs=0 run_at=10n
.include benches/lulvox_bench.inc

.include benches/input_level.inc

* ---------------------------------------------------------------- sheet resistance probes
* One rppd and one rhigh unit with 1 uA each give Rin and Rb at the corner,
* which turn the source's mean current into the density that a coupled
* input settles to.
ICHKP  0  rchk_ppd   dc 1u
XCHKP  rchk_ppd   0  0  rppd   w=1u    l=70.5u
ICHKH  0  rchk_high  dc 1u
XCHKH  rchk_high  0  0  rhigh  w=0.5u  l=62u

.control
set num_threads=1
save v(bs) v(xdut.int) v(xdut.run) v(vmid) v(vdd) v(xfsn) v(inp) v(in) v(rchk_ppd) v(rchk_high)
+ v(outp) v(coil) v(vddo) i(vddo)

* ---------------------------------------------------------------- transient
* Clocks 40 to 295 are counted by the post script. The agreement bench reads
* this record at every level and the efficiency bench at +0.5 FS, whose
* window holds clocks 100 to 299 after RUN, so that run goes on to 33.6 us.
let xfs_now = @vxfs[dc]
let stop_s = 29.7e-6 + 3.9e-6 * (xfs_now gt 0.25)
tran 1n $&stop_s 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata density.data v(bs) v(xdut.int) v(xdut.run) v(vmid) v(vdd) v(xfsn) v(inp) v(in)
+ v(rchk_ppd) v(rchk_high) v(outp) v(coil) v(vddo) i(vddo)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
