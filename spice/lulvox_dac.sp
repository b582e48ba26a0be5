* ----------------------------------------------------------------------------
* lulvox_dac.sp    One-bit inverter DAC with high-side series resistor
* ----------------------------------------------------------------------------

.subckt lulvox_dac Q DAC VDD VSS

* ---------------------------------------------------------------- inverter
XMN1  DAC   Q  VSS  VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u  $ 0.61 kohm at slow, 0.37% of Rdac
XMP1  HIGH  Q  VDD  VDD  sg13_lv_pmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u  $ 0.81 kohm at slow, 0.34% of Rdac + Rp

* ---------------------------------------------------------------- high-side resistor Rp, 4 units
* Rp makes the high side 13 units against 9 on the low side, so the density
* is 0.5 at a trip ratio of 9/22 rather than 1/2. Same unit as Rin and Rdac.
XRP1  HIGH  RP1   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRP2  RP1   RP2   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRP3  RP2   RP3   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit
XRP4  RP3   DAC   VSS  rppd  w=1u  l=70.5u  $ 18.18 kohm unit

* ---------------------------------------------------------------- speed-up capacitor
* Without it the high side charges Rdac's substrate capacitance through Rp
* and arrives about 2.8 ns after the low side, which costs 0.014 of density
* at 0 FS, where the loop toggles every clock. Sized for Rp Cs equal to the
* DAC node's time constant. Top plate on DAC, bottom plate on the driven HIGH.
XCS   DAC   HIGH  cap_cmim  w=13.5u  l=13.5u  $ 0.27 pF, pattern error within 0.012 uA at every corner

.ends lulvox_dac
