* ----------------------------------------------------------------------------
* lulvox_dac.sp    One-bit DAC and feedback select
* ----------------------------------------------------------------------------

.subckt lulvox_dac Q FB RUN DAC VDD VSS

* ---------------------------------------------------------------- select
XMSN  RUNB  RUN   VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XMSP  RUNB  RUN   VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

* ---------------------------------------------------------------- inverter
* Both levels leave through the same node into Rdac, so a rising and a
* falling edge see one network and their charges cancel in pairs. The
* inverter drives DACI at all times, so no node of the select floats, which
* a tri-state stack's inner node did until the solver stopped on it.
XMN1  DACI  Q     VSS   VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ 0.61 kohm at slow, 0.3% of Rdac
XMP1  DACI  Q     VDD   VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u   $ 0.81 kohm at slow, 0.4% of Rdac

* ---------------------------------------------------------------- inverter to Rdac, while RUN is low
XMIN  DAC   RUNB  DACI  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ passes the low level, 0.6 kohm at slow
XMIP  DAC   RUN   DACI  VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u   $ passes the high level, 0.8 kohm at slow

* ---------------------------------------------------------------- bridge output to Rdac, while RUN is high
* FB is OUTN, which is low while Q is high, as the inverter's output is.
* It sits at a rail but for its edges, so each device passes one level.
XMFN  DAC   RUN   FB    VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1  ad=0.68p   as=0.68p   pd=4.68u  ps=4.68u   $ passes the low level, 0.6 kohm at slow
XMFP  DAC   RUNB  FB    VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.36p   as=1.36p   pd=8.68u  ps=8.68u   $ passes the high level, 0.8 kohm at slow

.ends lulvox_dac
