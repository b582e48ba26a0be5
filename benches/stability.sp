Lulvox integrator and replica loop phase margins
* ----------------------------------------------------------------------------
* stability.sp    Loop gain of the integrator and replica inverters
* ----------------------------------------------------------------------------

.include spice/lulvox_replica.sp
.include spice/lulvox_integrator.sp
.include spice/lulvox_dac.sp

* ---------------------------------------------------------------- bench copies
* Both loops close inside a block, so each block is copied here with its
* inverter gate brought out to a probe. The control block compares every copy
* with its original and stops when they differ, so the copies must follow any
* change to lulvox_integrator or lulvox_replica. The tolerances pass device
* mismatch (copy and original draw apart) and catch a changed device count.

* Integrator inverter, also the comparator's first stage
.subckt inverter_copy A Y VDD VSS
XMN1  Y A VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN2  Y A VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN3  Y A VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN4  Y A VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN5  Y A VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN6  Y A VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMP1  Y A VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP2  Y A VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP3  Y A VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP4  Y A VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP5  Y A VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP6  Y A VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
.ends inverter_copy

.subckt replica_copy GATE VMID VDD VSS
XMN1  VMID GATE VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN2  VMID GATE VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN3  VMID GATE VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMP1  VMID GATE VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP2  VMID GATE VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP3  VMID GATE VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XCD     VMID  VSS  cap_cmim  w=36.5u  l=36.5u
CWVMID  VMID  VSS  5f  $ wire estimate
.ends replica_copy

.subckt integrator_copy IN DAC VMID GATE X OUT VDD VSS
XINV  GATE OUT VDD VSS  inverter_copy
XRIN1   IN     RIN1   VSS  rppd  w=1u  l=70.5u
XRIN2   RIN1   RIN2   VSS  rppd  w=1u  l=70.5u
XRIN3   RIN2   RIN3   VSS  rppd  w=1u  l=70.5u
XRIN4   RIN3   RIN4   VSS  rppd  w=1u  l=70.5u
XRIN5   RIN4   RIN5   VSS  rppd  w=1u  l=70.5u
XRIN6   RIN5   RIN6   VSS  rppd  w=1u  l=70.5u
XRIN7   RIN6   RIN7   VSS  rppd  w=1u  l=70.5u
XRIN8   RIN7   RIN8   VSS  rppd  w=1u  l=70.5u
XRIN9   RIN8   RIN9   VSS  rppd  w=1u  l=70.5u
XRIN10  RIN9   X      VSS  rppd  w=1u  l=70.5u
XRDAC1   DAC    RDAC1  VSS  rppd  w=1u  l=70.5u
XRDAC2   RDAC1  RDAC2  VSS  rppd  w=1u  l=70.5u
XRDAC3   RDAC2  RDAC3  VSS  rppd  w=1u  l=70.5u
XRDAC4   RDAC3  RDAC4  VSS  rppd  w=1u  l=70.5u
XRDAC5   RDAC4  RDAC5  VSS  rppd  w=1u  l=70.5u
XRDAC6   RDAC5  RDAC6  VSS  rppd  w=1u  l=70.5u
XRDAC7   RDAC6  RDAC7  VSS  rppd  w=1u  l=70.5u
XRDAC8   RDAC7  RDAC8  VSS  rppd  w=1u  l=70.5u
XRDAC9   RDAC8  X      VSS  rppd  w=1u  l=70.5u
XCI     X     OUT   cap_cmim  w=57.7u  l=57.7u
XRB     IN    VMID  VSS  rhigh  w=0.5u  l=310u
CWX     X     VSS   5f  $ wire estimate
CWOUT   OUT   VSS   5f  $ wire estimate
CWIN    IN    VSS   3f  $ wire estimate
CWDAC   DAC   VSS   3f  $ wire estimate
CWVMID  VMID  VSS   2f  $ wire estimate
.ends integrator_copy

* ---------------------------------------------------------------- supplies
VDDR  vdd_real  0  {vdd}
VDDC  vdd_copy  0  {vdd}

* ---------------------------------------------------------------- input and DAC levels
* Q is held high, so the DAC sinks Vtrip / 9 units from X. IN is set from the
* control block to 19/9 VMID, whose current through Rin cancels that, so
* the inverter rests at its trip point with no output current, as in the
* running loop.
VIN   in_source  0  dc 0 ac 0
RS    in_source  in       1k
RSC   in_source  in_copy  1k
VQ    q_source   0  {vdd}
RQ    q_source   q        1k
RQC   q_source   q_copy   1k

* ---------------------------------------------------------------- original blocks
XREP   vmid vdd_real 0                       lulvox_replica
XINT   in dac vmid out vdd_real 0            lulvox_integrator
XDAC   q dac vdd_real 0                      lulvox_dac
XLOAD  out stage vdd_real 0                  inverter_copy
CSTG   stage  0  5f

* ---------------------------------------------------------------- copies with probes
XREPC   gate_rep vmid_copy vdd_copy 0                                  replica_copy
XINTC   in_copy dac_copy vmid_copy gate_int x_copy out_copy vdd_copy 0  integrator_copy
XDACC   q_copy dac_copy vdd_copy 0                                     lulvox_dac
XLOADC  out_copy stage_copy vdd_copy 0                                 inverter_copy
CSTGC   stage_copy  0  5f

* Middlebrook double injection: series voltage and shunt current at each gate
VZREP  gate_rep  vmid_copy  dc 0 ac 0
IZREP  0         gate_rep   dc 0 ac 0
VZINT  gate_int  x_copy     dc 0 ac 0
IZINT  0         gate_int   dc 0 ac 0

* ---------------------------------------------------------------- DC hold
* Open above a few Hz, so the integrator loop is the inverter and C alone
LHOLD   out       xint.x  1G
LHOLDC  out_copy  x_copy  1G

* ---------------------------------------------------------------- equivalence stimulus
IVMID   0  vmid       dc 0 ac 0
IVMIDC  0  vmid_copy  dc 0 ac 0

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
op
let vin_level = v(vmid) * 19 / 9
alter vin dc = vin_level
op
let trip_diff   = abs(v(out) - v(out_copy))
let vmid_diff   = abs(v(vmid) - v(vmid_copy))
let supply_diff = abs(i(vddc) / i(vddr) - 1)
print trip_diff vmid_diff supply_diff
if trip_diff > 3m
  echo "error: integrator copy trips away from lulvox_integrator"
  quit 1
end
if vmid_diff > 3m
  echo "error: replica copy settles away from lulvox_replica"
  quit 1
end
if supply_diff > 0.02
  echo "error: copies draw a different supply current"
  quit 1
end

* ---------------------------------------------------------------- copies against originals, small signal
alter @vin[acmag] = 1
alter @ivmid[acmag] = 10u
alter @ivmidc[acmag] = 10u
ac dec 40 10 10G
let out_error  = vecmax(abs(v(out_copy) - v(out))) / vecmax(abs(v(out)))
let vmid_error = vecmax(abs(v(vmid_copy) - v(vmid))) / vecmax(abs(v(vmid)))
print out_error vmid_error
if out_error > 0.03
  echo "error: integrator copy responds differently from lulvox_integrator"
  quit 1
end
if vmid_error > 0.03
  echo "error: replica copy responds differently from lulvox_replica"
  quit 1
end
alter @vin[acmag] = 0
alter @ivmid[acmag] = 0
alter @ivmidc[acmag] = 0

* ---------------------------------------------------------------- injections
alter @vzint[acmag] = 1
ac dec 40 10 10G
set int_voltage = $curplot
alter @vzint[acmag] = 0
alter @izint[acmag] = 1
ac dec 40 10 10G
set int_current = $curplot
alter @izint[acmag] = 0
alter @vzrep[acmag] = 1
ac dec 40 10 10G
set rep_voltage = $curplot
alter @vzrep[acmag] = 0
alter @izrep[acmag] = 1
ac dec 40 10 10G
set rep_current = $curplot

* ---------------------------------------------------------------- injection data
* The post script forms T = (Tv Ti - 1) / (Tv + Ti + 2) and its phase margin.
* Each vector is complex, so wrdata gives it two columns, real then imaginary.
set wr_singlescale
set wr_vecnames
option numdgt=9
setplot $int_voltage
wrdata stability_int_v.data v(x_copy) v(gate_int)
setplot $int_current
wrdata stability_int_i.data vzint#branch
setplot $rep_voltage
wrdata stability_rep_v.data v(vmid_copy) v(gate_rep)
setplot $rep_current
wrdata stability_rep_i.data vzrep#branch
.endc
.end
