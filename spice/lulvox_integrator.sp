* ----------------------------------------------------------------------------
* lulvox_integrator.sp    Inverter Miller integrator and input network
* ----------------------------------------------------------------------------

.subckt lulvox_integrator IN DAC VMID OUT VDD VSS

* ---------------------------------------------------------------- inverter
* Ln = 6u and Lp = 7u give 36.6 dB at the fast corner. Wp/Wn puts the trip
* ratio at 0.406 (tt), 0.408 (slow) and 0.412 (fast), around the 9/22 null
* of the resistor network, so keep the ratio if the width is changed.
XMN1  OUT X VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ unit device, L sets gain
XMN2  OUT X VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ unit device, L sets gain
XMN3  OUT X VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ unit device, L sets gain
XMN4  OUT X VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ unit device, L sets gain
XMN5  OUT X VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ unit device, L sets gain
XMN6  OUT X VSS VSS  sg13_lv_nmos  w=0.8u  l=6u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ unit device, L sets gain
XMP1  OUT X VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ unit device, W sets trip ratio
XMP2  OUT X VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ unit device, W sets trip ratio
XMP3  OUT X VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ unit device, W sets trip ratio
XMP4  OUT X VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ unit device, W sets trip ratio
XMP5  OUT X VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ unit device, W sets trip ratio
XMP6  OUT X VDD VDD  sg13_lv_pmos  w=2.1u  l=7u  ng=1  ad=0.714p  as=0.714p  pd=4.88u  ps=4.88u  $ unit device, W sets trip ratio

* ---------------------------------------------------------------- input resistor, 10 units
* Every rppd unit is 1u wide rather than the 0.5u minimum, which halves the
* width share of its mismatch, because the unit ratios set the density.
XRIN1   IN     RIN1   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRIN2   RIN1   RIN2   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRIN3   RIN2   RIN3   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRIN4   RIN3   RIN4   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRIN5   RIN4   RIN5   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRIN6   RIN5   RIN6   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRIN7   RIN6   RIN7   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRIN8   RIN7   RIN8   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRIN9   RIN8   RIN9   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRIN10  RIN9   X      VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit

* ---------------------------------------------------------------- DAC resistor, 9 units
* With the 4 units of Rp in the DAC's high side, the low side is 9 units and
* the high side 13, which nulls the density offset of a 0.409 trip ratio.
XRDAC1  DAC    RDAC1  VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRDAC2  RDAC1  RDAC2  VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRDAC3  RDAC2  RDAC3  VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRDAC4  RDAC3  RDAC4  VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRDAC5  RDAC4  RDAC5  VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRDAC6  RDAC5  RDAC6  VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRDAC7  RDAC6  RDAC7  VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRDAC8  RDAC7  RDAC8  VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRDAC9  RDAC8  X      VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit

* ---------------------------------------------------------------- integrating capacitor
* Bottom plate (MINUS) on OUT, the driven node, to keep its parasitic off X
XCI   X  OUT  cap_cmim  w=57.7u  l=57.7u  $ 5 pF: 55 mV a clock at 10 MHz

* ---------------------------------------------------------------- input bias
* Rb only sets the coupling corner with the input capacitor, so the
* low-area rhigh serves despite its spread and temperature coefficient.
XRB   IN  VMID  VSS  rhigh  w=0.5u  l=310u  $ 1 Mohm, 5.5 times Rin

* ---------------------------------------------------------------- wire estimates
CWX    X     VSS  5f
CWOUT  OUT   VSS  5f
CWIN   IN    VSS  3f
CWDAC  DAC   VSS  3f
CWVMID VMID  VSS  2f

.ends lulvox_integrator
