* ----------------------------------------------------------------------------
* lulvox_replica.sp    Self-biased mid-rail replica of the integrator inverter
* ----------------------------------------------------------------------------

.subckt lulvox_replica VMID VDD VSS
XAMP  GATE VMID VDD VSS          lulvox_replica_amp
XNET  VMID GATE VDD VSS          lulvox_replica_net
XCD   VMID VSS  cap_cmim  w=36.5u  l=36.5u  $ 2 pF, dominant pole of the loop
.ends lulvox_replica

* ---------------------------------------------------------------- replica inverter
* Three of the integrator's six unit devices of each type, so the trip ratio
* is the integrator's at half the current.
.subckt lulvox_replica_amp GATE VMID VDD VSS
XMN1  VMID GATE VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ integrator unit device
XMN2  VMID GATE VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN3  VMID GATE VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMP1  VMID GATE VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ integrator unit device
XMP2  VMID GATE VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP3  VMID GATE VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
.ends lulvox_replica_amp

* ---------------------------------------------------------------- balance network
* GATE rests at the trip point Vt, so the network sets
* (VMID - Vt)/10 = Vt/18 - (VDD - Vt)/26. Through Rin (10 units) that cancels
* the mean current of the DAC (9 units low, 13 high) at a density of one half,
* so 0 FS is the DAC's balance point at any trip point and not only at
* Vt = 9/22 VDD. Same unit as Rin and Rdac.
.subckt lulvox_replica_net VMID GATE VDD VSS
XRF1   VMID   RF1    VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRF2   RF1    RF2    VSS  rppd  w=1u  l=70.5u
XRF3   RF2    RF3    VSS  rppd  w=1u  l=70.5u
XRF4   RF3    RF4    VSS  rppd  w=1u  l=70.5u
XRF5   RF4    RF5    VSS  rppd  w=1u  l=70.5u
XRF6   RF5    RF6    VSS  rppd  w=1u  l=70.5u
XRF7   RF6    RF7    VSS  rppd  w=1u  l=70.5u
XRF8   RF7    RF8    VSS  rppd  w=1u  l=70.5u
XRF9   RF8    RF9    VSS  rppd  w=1u  l=70.5u
XRF10  RF9    GATE   VSS  rppd  w=1u  l=70.5u
XRU1   GATE   RU1    VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRU2   RU1    RU2    VSS  rppd  w=1u  l=70.5u
XRU3   RU2    RU3    VSS  rppd  w=1u  l=70.5u
XRU4   RU3    RU4    VSS  rppd  w=1u  l=70.5u
XRU5   RU4    RU5    VSS  rppd  w=1u  l=70.5u
XRU6   RU5    RU6    VSS  rppd  w=1u  l=70.5u
XRU7   RU6    RU7    VSS  rppd  w=1u  l=70.5u
XRU8   RU7    RU8    VSS  rppd  w=1u  l=70.5u
XRU9   RU8    RU9    VSS  rppd  w=1u  l=70.5u
XRU10  RU9    RU10   VSS  rppd  w=1u  l=70.5u
XRU11  RU10   RU11   VSS  rppd  w=1u  l=70.5u
XRU12  RU11   RU12   VSS  rppd  w=1u  l=70.5u
XRU13  RU12   RU13   VSS  rppd  w=1u  l=70.5u
XRU14  RU13   RU14   VSS  rppd  w=1u  l=70.5u
XRU15  RU14   RU15   VSS  rppd  w=1u  l=70.5u
XRU16  RU15   RU16   VSS  rppd  w=1u  l=70.5u
XRU17  RU16   RU17   VSS  rppd  w=1u  l=70.5u
XRU18  RU17   RU18   VSS  rppd  w=1u  l=70.5u
XRU19  RU18   RU19   VSS  rppd  w=1u  l=70.5u
XRU20  RU19   RU20   VSS  rppd  w=1u  l=70.5u
XRU21  RU20   RU21   VSS  rppd  w=1u  l=70.5u
XRU22  RU21   RU22   VSS  rppd  w=1u  l=70.5u
XRU23  RU22   RU23   VSS  rppd  w=1u  l=70.5u
XRU24  RU23   RU24   VSS  rppd  w=1u  l=70.5u
XRU25  RU24   RU25   VSS  rppd  w=1u  l=70.5u
XRU26  RU25   VDD    VSS  rppd  w=1u  l=70.5u
XRL1   GATE   RL1    VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRL2   RL1    RL2    VSS  rppd  w=1u  l=70.5u
XRL3   RL2    RL3    VSS  rppd  w=1u  l=70.5u
XRL4   RL3    RL4    VSS  rppd  w=1u  l=70.5u
XRL5   RL4    RL5    VSS  rppd  w=1u  l=70.5u
XRL6   RL5    RL6    VSS  rppd  w=1u  l=70.5u
XRL7   RL6    RL7    VSS  rppd  w=1u  l=70.5u
XRL8   RL7    RL8    VSS  rppd  w=1u  l=70.5u
XRL9   RL8    RL9    VSS  rppd  w=1u  l=70.5u
XRL10  RL9    RL10   VSS  rppd  w=1u  l=70.5u
XRL11  RL10   RL11   VSS  rppd  w=1u  l=70.5u
XRL12  RL11   RL12   VSS  rppd  w=1u  l=70.5u
XRL13  RL12   RL13   VSS  rppd  w=1u  l=70.5u
XRL14  RL13   RL14   VSS  rppd  w=1u  l=70.5u
XRL15  RL14   RL15   VSS  rppd  w=1u  l=70.5u
XRL16  RL15   RL16   VSS  rppd  w=1u  l=70.5u
XRL17  RL16   RL17   VSS  rppd  w=1u  l=70.5u
XRL18  RL17   VSS    VSS  rppd  w=1u  l=70.5u
.ends lulvox_replica_net
