Lulvox integrator DC gain at its trip point
* ----------------------------------------------------------------------------
* integrator_gain.sp    Integrator inverter DC gain where OUT equals X
* ----------------------------------------------------------------------------

.include spice/lulvox_replica.sp
.include spice/lulvox_integrator.sp
.include spice/lulvox_dac.sp

* ---------------------------------------------------------------- supply
VDD   vdd   0  {vdd}

* ---------------------------------------------------------------- input and DAC level
* IN is swept over the whole supply through the source's 1 kohm. Q is held
* high so the DAC sits at VSS. With the DAC at VDD the divider would keep X
* above 0.43 VDD, over the trip point, and OUT would never equal X.
VIN   inp   0  0
RS    inp   in  1k
VQ    qs    0  {vdd}
RQ    qs    q   1k

* ---------------------------------------------------------------- blocks
XREP  vmid  vdd 0               lulvox_replica
XINT  in dac vmid out vdd 0     lulvox_integrator
XDAC  q dac vdd 0               lulvox_dac

* ---------------------------------------------------------------- load
* Copy of the integrator inverter, which the comparator's first stage is
XLN1  s1 out 0   0    sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XLN2  s1 out 0   0    sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XLN3  s1 out 0   0    sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XLN4  s1 out 0   0    sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XLN5  s1 out 0   0    sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XLN6  s1 out 0   0    sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XLP1  s1 out vdd vdd  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XLP2  s1 out vdd vdd  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XLP3  s1 out vdd vdd  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XLP4  s1 out vdd vdd  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XLP5  s1 out vdd vdd  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XLP6  s1 out vdd vdd  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
CLS1  s1    0  5f  $ second stage gate and wire

* ---------------------------------------------------------------- sweep
.dc VIN 0 {vdd} 0.1m

.control
set num_threads=1
save v(out) v(xint.x)
run

* ---------------------------------------------------------------- data
* The post script takes the gain where OUT equals X
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata integrator_gain.data v(out) v(xint.x)
.endc
.end
