Lulvox integrator and replica loop phase margins
* ----------------------------------------------------------------------------
* stability.sp    Loop gain of the integrator and replica inverters
* ----------------------------------------------------------------------------

.include spice/lulvox_replica.sp
.include spice/lulvox_integrator.sp
.include spice/lulvox_comparator.sp
.include spice/lulvox_dac.sp

* ---------------------------------------------------------------- probed copies
* Both loops close inside a block, so each block is built again here from its
* own inner subcircuits, with the inverter gate brought out to a probe. The
* control block compares every copy with its original and stops when they
* differ, which catches a part left out of the copy.

.subckt replica_copy GATE NET BAL VDD VSS
XAMP  GATE BAL VDD VSS                       lulvox_replica_amp
XNET  BAL NET UPPER LOWER VSS                lulvox_replica_net
XEND  UPPER LOWER VSS VSS VSS VDD VDD VSS     lulvox_replica_ends
XCD   BAL VSS  cap_cmim  w=36.5u  l=36.5u
.ends replica_copy

.subckt integrator_copy IN DAC VMID BAL GATE X OUT VDD VSS
XAMP  GATE OUT VDD VSS             lulvox_integrator_amp
XNET  IN DAC VMID BAL X OUT VSS    lulvox_integrator_net
.ends integrator_copy

* ---------------------------------------------------------------- supplies
VDDR  vdd_real  0  {vdd}
VDDC  vdd_copy  0  {vdd}

* ---------------------------------------------------------------- input and DAC levels
* RUN is held low, so the DAC inverter closes the loop as in the hold.
* Q is held high, so the DAC sinks Vtrip / 11 units from X. Against the
* replica's balance current that is an input of full scale, so IN is set
* from the control block to VMID + 10/22 VDD, and the inverter rests at its
* trip point with no output current, as in the running loop.
VIN   in_source  0  dc 0 ac 0
RS    in_source  in       1k
RSC   in_source  in_copy  1k
VQ    q_source   0  {vdd}
RQ    q_source   q        1k
RQC   q_source   q_copy   1k

* ---------------------------------------------------------------- original blocks
* The comparator loads OUT as in the circuit, with its clock stopped and its
* flip-flop in reset.
VCLK  clk_source  0  0
RCLK  clk_source  clk  200
VRST  rst_source  0  0
RRST  rst_source  rstb  1k

XREP   vmid bal 0 0 0 vdd_real vdd_real 0    lulvox_replica
XINT   in dac vmid bal out vdd_real 0        lulvox_integrator
XDAC   q 0 0 dac vdd_real 0                  lulvox_dac
XCMP   out clk rstb bs qb vdd_real 0         lulvox_comparator

* ---------------------------------------------------------------- copies with probes
XREPC   gate_rep net_rep bal_copy vdd_copy 0                                  replica_copy
XINTC   in_copy dac_copy vmid_copy bal_copy gate_int x_copy out_copy vdd_copy 0  integrator_copy
XREFC   vmid_copy vdd_copy 0                                                  lulvox_replica_ref
XDACC   q_copy 0 0 dac_copy vdd_copy 0                                 lulvox_dac
XCMPC   out_copy clk rstb bs_copy qb_copy vdd_copy 0                   lulvox_comparator

* Middlebrook double injection: series voltage and shunt current at each gate
VZREP  gate_rep  net_rep  dc 0 ac 0
IZREP  0         gate_rep   dc 0 ac 0
VZINT  gate_int  x_copy     dc 0 ac 0
IZINT  0         gate_int   dc 0 ac 0

* ---------------------------------------------------------------- wire loads
* The blocks carry no wire estimates of their own, because the drawn core's
* extraction gives them. These are the wire capacitances of its extracted
* netlist on the loop nodes, on the originals and on the copies alike.
CWX     xint.x     0  84f
CWXC    x_copy     0  84f
CWOUT   out        0  89f
CWOUTC  out_copy   0  89f
CWGATE  xrep.gate  0  95f
CWGATEC net_rep    0  95f
CWVMID  vmid       0  29f
CWVMIDC vmid_copy  0  29f
CWBAL   bal        0  51f
CWBALC  bal_copy   0  51f

* ---------------------------------------------------------------- DC hold
* Open above a few Hz, so the integrator loop is the inverter and C alone
LHOLD   out       xint.x  1G
LHOLDC  out_copy  x_copy  1G

* ---------------------------------------------------------------- equivalence stimulus
IGATE   0  xrep.gate  dc 0 ac 0
IGATEC  0  net_rep    dc 0 ac 0

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
op
let vin_level = v(vmid) + v(vdd_real) * 10 / 22
alter vin dc = vin_level
op
let trip_diff   = abs(v(out) - v(out_copy))
let vmid_diff   = abs(v(bal) - v(bal_copy))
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
alter @igate[acmag] = 10u
alter @igatec[acmag] = 10u
ac dec 40 10 10G
let out_error  = vecmax(abs(v(out_copy) - v(out))) / vecmax(abs(v(out)))
let vmid_error = vecmax(abs(v(bal_copy) - v(bal))) / vecmax(abs(v(bal)))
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
alter @igate[acmag] = 0
alter @igatec[acmag] = 0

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
wrdata stability_rep_v.data v(net_rep) v(gate_rep)
setplot $rep_current
wrdata stability_rep_i.data vzrep#branch

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
