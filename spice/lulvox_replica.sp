* ----------------------------------------------------------------------------
* lulvox_replica.sp    Self-biased mid-rail replica of the integrator inverter
* ----------------------------------------------------------------------------

.subckt lulvox_replica VMID VDD VSS

* ---------------------------------------------------------------- replica inverter
* Three of the integrator's six unit devices of each type, so the trip ratio
* is the integrator's at half the current.
XMN1  VMID VMID VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ integrator unit device
XMN2  VMID VMID VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ integrator unit device
XMN3  VMID VMID VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ integrator unit device
XMP1  VMID VMID VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ integrator unit device
XMP2  VMID VMID VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ integrator unit device
XMP3  VMID VMID VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ integrator unit device

* ---------------------------------------------------------------- decoupling
XCD   VMID VSS  cap_cmim  w=36.5u  l=36.5u  $ 2 pF: dominant pole of the loop, settles in 0.3 us at slow

* ---------------------------------------------------------------- wire estimates
CWVMID  VMID  VSS  5f

.ends lulvox_replica
