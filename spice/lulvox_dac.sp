* ----------------------------------------------------------------------------
* lulvox_dac.sp    One-bit inverter DAC
* ----------------------------------------------------------------------------

.subckt lulvox_dac Q DAC VDD VSS

* ---------------------------------------------------------------- inverter
* Both levels leave through the same node into Rdac, so a rising and a
* falling edge see one network and their charges cancel in pairs.
XMN1  DAC  Q  VSS  VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u  $ 0.61 kohm at slow, 0.3% of Rdac
XMP1  DAC  Q  VDD  VDD  sg13_lv_pmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u  $ 0.81 kohm at slow, 0.4% of Rdac

.ends lulvox_dac
