* ----------------------------------------------------------------------------
* lulvox_integrator.sp    Inverter Miller integrator and input network
* ----------------------------------------------------------------------------

.subckt lulvox_integrator IN DAC VMID BAL OUT VDD VSS
XAMP  X OUT VDD VSS              lulvox_integrator_amp
XNET  IN DAC VMID BAL X OUT VSS  lulvox_integrator_net
.ends lulvox_integrator

* ---------------------------------------------------------------- inverter
* Ln = 6u and Lp = 7u give 36.6 dB at the fast corner. Wp/Wn puts the trip
* ratio near 0.41 at every corner. The replica and the comparator's first
* stage use the same unit devices, so change all three together.
.subckt lulvox_integrator_amp X OUT VDD VSS
XMN1  OUT X VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ unit device, L sets gain
XMN2  OUT X VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN3  OUT X VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN4  OUT X VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN5  OUT X VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMN6  OUT X VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u
XMP1  OUT X VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ unit device, W sets trip ratio
XMP2  OUT X VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP3  OUT X VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP4  OUT X VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP5  OUT X VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
XMP6  OUT X VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u
.ends lulvox_integrator_amp

* ---------------------------------------------------------------- resistors and capacitor
.subckt lulvox_integrator_net IN DAC VMID BAL X OUT VSS

* ---------------------------------------------------------------- input resistor, 10 units
* Every rppd unit is 1u wide rather than the 0.5u minimum, which halves the
* width share of its mismatch, because the unit ratios set the density.
XRIN1    IN      RIN1    VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRIN2    RIN1    RIN2    VSS  rppd  w=1u  l=70.5u
XRIN3    RIN2    RIN3    VSS  rppd  w=1u  l=70.5u
XRIN4    RIN3    RIN4    VSS  rppd  w=1u  l=70.5u
XRIN5    RIN4    RIN5    VSS  rppd  w=1u  l=70.5u
XRIN6    RIN5    RIN6    VSS  rppd  w=1u  l=70.5u
XRIN7    RIN6    RIN7    VSS  rppd  w=1u  l=70.5u
XRIN8    RIN7    RIN8    VSS  rppd  w=1u  l=70.5u
XRIN9    RIN8    RIN9    VSS  rppd  w=1u  l=70.5u
XRIN10   RIN9    X       VSS  rppd  w=1u  l=70.5u

* ---------------------------------------------------------------- DAC resistor, 11 units
* Both DAC levels drive X through the same 11 units, so every edge sees the
* same network and the charge of a clock does not depend on the bits
* before it. Rin/Rdac = 10/11 puts full scale at 0.4545 VDD.
XRDAC1   DAC     RDAC1   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRDAC2   RDAC1   RDAC2   VSS  rppd  w=1u  l=70.5u
XRDAC3   RDAC2   RDAC3   VSS  rppd  w=1u  l=70.5u
XRDAC4   RDAC3   RDAC4   VSS  rppd  w=1u  l=70.5u
XRDAC5   RDAC4   RDAC5   VSS  rppd  w=1u  l=70.5u
XRDAC6   RDAC5   RDAC6   VSS  rppd  w=1u  l=70.5u
XRDAC7   RDAC6   RDAC7   VSS  rppd  w=1u  l=70.5u
XRDAC8   RDAC7   RDAC8   VSS  rppd  w=1u  l=70.5u
XRDAC9   RDAC8   RDAC9   VSS  rppd  w=1u  l=70.5u
XRDAC10  RDAC9   RDAC10  VSS  rppd  w=1u  l=70.5u
XRDAC11  RDAC10  X       VSS  rppd  w=1u  l=70.5u

* ---------------------------------------------------------------- balance resistor, 4 rhigh units
* Brings the replica's balance current to X directly, so no DC flows in Rin
* and a coupling capacitor at IN leaves the density where it is. It carries
* only what Rx leaves of the feedback's imbalance, so it is made four times
* Rin, which keeps the leak of the finite gain and the dead band of the idle
* pattern near their values without it. Its copy in the replica is of the
* same material, so rhigh serves despite its spread, in four units rather
* than twenty rppd units, which halves the core's resistor count.
XRBAL1     BAL     RBAL1   VSS  rhigh  w=0.5u  l=56u  $ 182 kohm unit, 727 kohm in all
XRBAL2     RBAL1   RBAL2   VSS  rhigh  w=0.5u  l=56u
XRBAL3     RBAL2   RBAL3   VSS  rhigh  w=0.5u  l=56u
XRBAL4     RBAL3   X       VSS  rhigh  w=0.5u  l=56u

* ---------------------------------------------------------------- imbalance resistor Rx, 4 rhigh units
* At the trip ratio of 0.406 the feedback alone would push (VDD - 2 Vt)/2 Rdac
* into X at a density of one half. Rx takes most of it, so the replica
* supplies only what the trip point's spread leaves.
XRX1     X       RX1     VSS  rhigh  w=0.5u  l=67.4u  $ 218 kohm unit, 874 kohm in all
XRX2     RX1     RX2     VSS  rhigh  w=0.5u  l=67.4u
XRX3     RX2     RX3     VSS  rhigh  w=0.5u  l=67.4u
XRX4     RX3     VSS     VSS  rhigh  w=0.5u  l=67.4u

* ---------------------------------------------------------------- zero-nulling resistor
* Without it the feedforward through C moves OUT the wrong way by I/gm at
* every DAC edge, as much as one integration step. With both DAC edges on one
* network, one unit gave the highest worst-case SNDR of one to four units in
* parallel on the loop model (63.8, 59.7, 57.5 and 58.8 dB, every corner).
XRZ1   X      ZERO   VSS  rppd  w=1u  l=70.5u  $ 18.2 kohm, 2/gm at tt, 1.1/gm at slow

* ---------------------------------------------------------------- integrating capacitor
* Bottom plate (MINUS) on OUT, the driven node, to keep its parasitic off X
XCI   ZERO  OUT  cap_cmim  w=57.7u  l=57.7u  $ 5 pF: 55 mV a clock at 10 MHz

* ---------------------------------------------------------------- input bias
* Rb holds IN at the replica's trip point VMID, where X rests, so no DC
* flows in Rin. It only sets the coupling corner with the input capacitor,
* so the low-area rhigh serves despite its spread and temperature coefficient.
* Five straight units rather than one 310 um strip, to fit the array height.
XRB1  IN   RB1   VSS  rhigh  w=0.5u  l=62u  $ 1 Mohm in all, 5.5 times Rin
XRB2  RB1  RB2   VSS  rhigh  w=0.5u  l=62u
XRB3  RB2  RB3   VSS  rhigh  w=0.5u  l=62u
XRB4  RB3  RB4   VSS  rhigh  w=0.5u  l=62u
XRB5  RB4  VMID  VSS  rhigh  w=0.5u  l=62u

.ends lulvox_integrator_net
