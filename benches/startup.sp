Lulvox mid-rail start-up after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp    VMID settling after a 10 us supply ramp
* ----------------------------------------------------------------------------

.include spice/lulvox_replica.sp
.include spice/lulvox_integrator.sp
.include spice/lulvox_dac.sp

* ---------------------------------------------------------------- comparator first stage
.subckt stage_copy A Y VDD VSS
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
.ends stage_copy

* ---------------------------------------------------------------- supply ramp
* The DC value serves the operating point that gives the final VMID, and
* the ramp serves the transient.
VSUP  vdd_source  0  dc {vdd} pwl(0 0 10u {vdd})
RSUP  vdd_source  vdd  10

* ---------------------------------------------------------------- blocks
* IN sits on VMID through the source's 1 kohm, and Q is low as with the
* flip-flop in reset.
XREP   vmid vdd 0                   lulvox_replica
XINT   in dac vmid out vdd 0        lulvox_integrator
XDAC   q dac vdd 0                  lulvox_dac
XLOAD  out stage vdd 0              stage_copy
CSTG   stage  0  5f
RS     vmid  in  1k
RQ     q     0   1k

.control
set num_threads=1

* ---------------------------------------------------------------- final value
op
set final_plot = $curplot
if v(vmid) < 0.2 * v(vdd)
  echo "error: no VMID operating point"
  quit 1
end

* ---------------------------------------------------------------- ramp
tran 10n 30u

* ---------------------------------------------------------------- data
* The operating point rides along as constant columns, because the post
* script judges settling against it and the op plot has no time scale.
let vdd_final  = {$final_plot}.v(vdd) + 0 * v(vmid)
let vmid_final = {$final_plot}.v(vmid) + 0 * v(vmid)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata startup.data v(vmid) vdd_final vmid_final
.endc
.end
