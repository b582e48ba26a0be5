Lulvox core supply current by block
* ----------------------------------------------------------------------------
* core_parts.sp    Mean VDD current of each block of the core at 0 FS
* ----------------------------------------------------------------------------

.include spice/lulvox_replica.sp
.include spice/lulvox_integrator.sp
.include spice/lulvox_comparator.sp
.include spice/lulvox_dac.sp

* ---------------------------------------------------------------- supplies
* Every block of the core draws through its own 0 V source, so the mean of
* each is that block's part of the core current. The copy network's upper
* half sits on VDDO in the macro and is read apart.
VDD    vdd       0        {vdd}
VSAMP  vdd       vdd_amp  0
VSREF  vdd       vdd_ref  0
VSNET  vdd       vdd_net  0
VSINT  vdd       vdd_int  0
VSCMP  vdd       vdd_cmp  0
VSDAC  vdd       vdd_dac  0
VSFFC  vdd       vdd_ffc  0

* ---------------------------------------------------------------- input, clock and reset as in the whole-circuit benches
VIN   inp   0 dc 0.5
RS    inp   in 1k
VXFS  xfsn  0 0
VCLK  clks  0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
RCLK  clks  clk 200
VRST  rsts  0 pwl(0 0 30n 0 31n {vdd})
RRST  rsts  rstb 1k

* ---------------------------------------------------------------- core, block by block
* As lulvox_core wires them, with RUN low, so the DAC inverter closes the
* loop. With RUN high it only switches its inner node and the feedback
* comes from VDDO. The copy's end switches pass its current to VDD and
* ground and draw none of their own, so the network ends on them directly.
XAMP   gate bal vdd_amp 0               lulvox_replica_amp
XNET   bal gate vdd_net 0 0             lulvox_replica_net
XCD    bal  0   cap_cmim  w=36.5u  l=36.5u
XREF   vmid vdd_ref 0                   lulvox_replica_ref
XINT   in dac vmid bal int vdd_int 0    lulvox_integrator
XCMP   int clk rstb bs qb vdd_cmp 0     lulvox_comparator
XDAC   bs 0 0 dac vdd_dac 0             lulvox_dac
CBS    bs   0  26f
CQB    qb   0  26f

* The flip-flop sits inside the comparator, so a copy with its own supply,
* the same D, clock and reset and the same load gives its part, and the
* slicer's is the comparator's less it.
XFFC   bs_copy qb_copy clk xcmp.d rstb vdd_ffc 0  sg13g2_dfrbp_1
CBSC   bs_copy  0  40f
CQBC   qb_copy  0  26f

* ---------------------------------------------------------------- VMID probe of input_level.inc
VPROBE probe_gain 0 0
BPROBE vmid_probe 0 v = v(vmid) * v(probe_gain)

.include benches/input_level.inc

.control
set num_threads=1

* ---------------------------------------------------------------- clocks 50 to 149
tran 1n 15.1u 0 1n
let replica_amp = 1e6 * i(vsamp)
let reference   = 1e6 * i(vsref)
let copy_net    = 1e6 * i(vsnet)
let integrator  = 1e6 * i(vsint)
let comparator  = 1e6 * i(vscmp)
let dac         = 1e6 * i(vsdac)
let flip_flop   = 1e6 * i(vsffc)
meas tran replica_ua    avg replica_amp from=5.05u to=15.05u
meas tran reference_ua  avg reference   from=5.05u to=15.05u
meas tran network_ua    avg copy_net    from=5.05u to=15.05u
meas tran integrator_ua avg integrator  from=5.05u to=15.05u
meas tran comparator_ua avg comparator  from=5.05u to=15.05u
meas tran dac_ua        avg dac         from=5.05u to=15.05u
meas tran flip_flop_ua  avg flip_flop   from=5.05u to=15.05u
let slicer_ua = comparator_ua - flip_flop_ua
let vdd_ua = replica_ua + reference_ua + integrator_ua + comparator_ua + dac_ua
print slicer_ua vdd_ua

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
