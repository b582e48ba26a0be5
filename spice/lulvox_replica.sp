* ----------------------------------------------------------------------------
* lulvox_replica.sp    Self-biased replica, its network and the input bias
* ----------------------------------------------------------------------------

.subckt lulvox_replica VMID BAL RUN FBP FB VDD VDDO VSS
XAMP  GATE BAL VDD VSS                      lulvox_replica_amp
XNET  BAL GATE UPPER LOWER VSS              lulvox_replica_net
XEND  UPPER LOWER RUN FBP FB VDD VDDO VSS   lulvox_replica_ends
XCD   BAL VSS  cap_cmim  w=36.5u  l=36.5u  $ 2 pF, dominant pole of the loop
XREF  VMID VDD VSS                          lulvox_replica_ref
.ends lulvox_replica

* ---------------------------------------------------------------- input bias
* Rb takes IN to VMID, an inverter of the integrator's units with its input
* tied to its output, so VMID rests at the trip point. It is kept apart from
* the balance loop, because a DC input's current through Rb would move BAL
* and return to X through Rbal, as a gain error of Rin / Rb.
.subckt lulvox_replica_ref VMID VDD VSS
* One unit of each type: VMID only biases IN through 1 Mohm, so its output
* resistance of some 60 kohm costs nothing.
XMN1  VMID VMID VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ integrator unit device
XMP1  VMID VMID VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ integrator unit device
.ends lulvox_replica_ref

* ---------------------------------------------------------------- replica inverter
* The integrator's six unit devices of each type, so the trip point is the
* integrator's. BAL carries twice the network's imbalance current, and the
* full width halves the input offset I/gm that it costs.
.subckt lulvox_replica_amp GATE BAL VDD VSS
XMN1  BAL GATE VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ integrator unit device
XMN2  BAL GATE VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN3  BAL GATE VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN4  BAL GATE VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN5  BAL GATE VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN6  BAL GATE VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMP1  BAL GATE VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ integrator unit device
XMP2  BAL GATE VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP3  BAL GATE VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP4  BAL GATE VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP5  BAL GATE VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP6  BAL GATE VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
.ends lulvox_replica_amp

* ---------------------------------------------------------------- copy of the integrator's DC network
* GATE, the inverter's input, rests at the trip point Vt and sees the DC
* network of X: the balance resistor from BAL, the feedback at a density of
* one half (22 units to each rail, as 11 units switched between them) and
* Rx to VSS. BAL therefore settles where the same network at X draws no
* current, so 0 FS is the feedback's balance point at any trip point and any
* sheet resistance. The halves end on UPPER and LOWER, which follow RUN
* (lulvox_replica_ends). Each branch is of the same material as the branch
* at X that it copies.
*
* BAL and Rbal load the replica inverter to a gain of about 26, and GATE
* sees a fifth of BAL's move, so the loop corrects only some 80 % of the
* network's imbalance, also of the feedback's move with VDDO, which left the
* cell's ripple at the receiver. RF is therefore 5/4 of Rbal: BAL then moves
* 5/4 as far for the same correction at GATE, and X receives the whole of it.
.subckt lulvox_replica_net BAL GATE UPPER LOWER VSS
XRF1     BAL     RF1     VSS  rhigh  w=0.5u  l=56u  $ Rbal's unit, five of them against its four
XRF2     RF1     RF2     VSS  rhigh  w=0.5u  l=56u
XRF3     RF2     RF3     VSS  rhigh  w=0.5u  l=56u
XRF4     RF3     RF4     VSS  rhigh  w=0.5u  l=56u
XRF5     RF4     GATE    VSS  rhigh  w=0.5u  l=56u
XRU1     GATE    RU1     VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit, twice Rdac
XRU2     RU1     RU2     VSS  rppd  w=1u  l=70.5u
XRU3     RU2     RU3     VSS  rppd  w=1u  l=70.5u
XRU4     RU3     RU4     VSS  rppd  w=1u  l=70.5u
XRU5     RU4     RU5     VSS  rppd  w=1u  l=70.5u
XRU6     RU5     RU6     VSS  rppd  w=1u  l=70.5u
XRU7     RU6     RU7     VSS  rppd  w=1u  l=70.5u
XRU8     RU7     RU8     VSS  rppd  w=1u  l=70.5u
XRU9     RU8     RU9     VSS  rppd  w=1u  l=70.5u
XRU10    RU9     RU10    VSS  rppd  w=1u  l=70.5u
XRU11    RU10    RU11    VSS  rppd  w=1u  l=70.5u
XRU12    RU11    RU12    VSS  rppd  w=1u  l=70.5u
XRU13    RU12    RU13    VSS  rppd  w=1u  l=70.5u
XRU14    RU13    RU14    VSS  rppd  w=1u  l=70.5u
XRU15    RU14    RU15    VSS  rppd  w=1u  l=70.5u
XRU16    RU15    RU16    VSS  rppd  w=1u  l=70.5u
XRU17    RU16    RU17    VSS  rppd  w=1u  l=70.5u
XRU18    RU17    RU18    VSS  rppd  w=1u  l=70.5u
XRU19    RU18    RU19    VSS  rppd  w=1u  l=70.5u
XRU20    RU19    RU20    VSS  rppd  w=1u  l=70.5u
XRU21    RU20    RU21    VSS  rppd  w=1u  l=70.5u
XRU22    RU21    UPPER   VSS  rppd  w=1u  l=70.5u
XRL1     GATE    RL1     VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit, twice Rdac
XRL2     RL1     RL2     VSS  rppd  w=1u  l=70.5u
XRL3     RL2     RL3     VSS  rppd  w=1u  l=70.5u
XRL4     RL3     RL4     VSS  rppd  w=1u  l=70.5u
XRL5     RL4     RL5     VSS  rppd  w=1u  l=70.5u
XRL6     RL5     RL6     VSS  rppd  w=1u  l=70.5u
XRL7     RL6     RL7     VSS  rppd  w=1u  l=70.5u
XRL8     RL7     RL8     VSS  rppd  w=1u  l=70.5u
XRL9     RL8     RL9     VSS  rppd  w=1u  l=70.5u
XRL10    RL9     RL10    VSS  rppd  w=1u  l=70.5u
XRL11    RL10    RL11    VSS  rppd  w=1u  l=70.5u
XRL12    RL11    RL12    VSS  rppd  w=1u  l=70.5u
XRL13    RL12    RL13    VSS  rppd  w=1u  l=70.5u
XRL14    RL13    RL14    VSS  rppd  w=1u  l=70.5u
XRL15    RL14    RL15    VSS  rppd  w=1u  l=70.5u
XRL16    RL15    RL16    VSS  rppd  w=1u  l=70.5u
XRL17    RL16    RL17    VSS  rppd  w=1u  l=70.5u
XRL18    RL17    RL18    VSS  rppd  w=1u  l=70.5u
XRL19    RL18    RL19    VSS  rppd  w=1u  l=70.5u
XRL20    RL19    RL20    VSS  rppd  w=1u  l=70.5u
XRL21    RL20    RL21    VSS  rppd  w=1u  l=70.5u
XRL22    RL21    LOWER   VSS  rppd  w=1u  l=70.5u
XRX1     GATE    RX1     VSS  rhigh  w=0.5u  l=67.4u  $ 218 kohm unit, as Rx
XRX2     RX1     RX2     VSS  rhigh  w=0.5u  l=67.4u
XRX3     RX2     RX3     VSS  rhigh  w=0.5u  l=67.4u
XRX4     RX3     VSS     VSS  rhigh  w=0.5u  l=67.4u
.ends lulvox_replica_net

* ---------------------------------------------------------------- ends of the copy
* While RUN is high the upper half ends on OUTP (FBP) and the lower on OUTN
* (FB), so GATE sees their sum where it saw VDDO, and the difference of the
* bridge's switch drops, which OUTN alone carries to X, is balanced away.
* The two square waves cancel at GATE, as each level of the one meets the
* other's opposite through the same kind of device. While RUN is low the
* bridge is tristated and its outputs float, so the halves end on VDDO and
* VSS. Each switch is a quarter of the feedback select's device, so its
* share of a half (4 Rdac) is the select's share of Rdac.
.subckt lulvox_replica_ends UPPER LOWER RUN FBP FB VDD VDDO VSS
XMRN  RUNB   RUN   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ RUN's complement, kept apart from the DAC's
XMRP  RUNB   RUN   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

* OUTP and OUTN, while RUN is high
XMUN  UPPER  RUN   FBP   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ passes OUTP low, a quarter of XMFN
XMUP  UPPER  RUNB  FBP   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ passes OUTP high, a quarter of XMFP
XMLN  LOWER  RUN   FB    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ passes OUTN low
XMLP  LOWER  RUNB  FB    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ passes OUTN high

* VDDO and VSS, while RUN is low
XMUH  UPPER  RUN   VDDO  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ one level to pass, so one device
XMLL  LOWER  RUNB  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u  ps=1.68u  $ one level to pass, so one device
.ends lulvox_replica_ends
