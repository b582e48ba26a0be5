Lulvox bridge release on a reset asserted mid-run at +0.5 FS
* ----------------------------------------------------------------------------
* reset.sp    Bridge turn-off and receiver current under reset
* ----------------------------------------------------------------------------

.param xfs=0.5 run_at=0.2u
.include benches/lulvox_bench.inc

* ngspice keeps the last definition of a parameter, so the reset time is set
* after the include that holds its default.
.param reset_at=11.6u

.include benches/input_level.inc

.control
set num_threads=1
save v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(outp) v(coil) v(rstb) v(vddd) v(vddo) v(vdd) v(vmid) v(xfsn)

* ---------------------------------------------------------------- transient
* RUN rises 34 clocks after EN at 0.2 us, the loop drives the bridge for 80
* clocks, then RESET_B is held low for 40 clocks
tran 1n 15.6u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata reset.data v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(outp) v(coil) v(rstb) v(vddd) v(vddo)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
