* ----------------------------------------------------------------------------
* lulvox_bridge.sp    H-bridge switches on VDDO
* ----------------------------------------------------------------------------

.subckt lulvox_bridge GPA GNA GPB GNB OUTP OUTN VDDO VSS

* ---------------------------------------------------------------- leg A
xswitch_pa  OUTP  GPA  VDDO  VDDO  sg13_lv_pmos  w=288u  l=0.13u  ng=48  ad=54.72p as=56.52p pd=306.2u ps=318.8u  $ 8 ohm at tt, 11.7 ohm at slow
xswitch_na  OUTP  GNA  VSS   VSS   sg13_lv_nmos  w=88u   l=0.13u  ng=22  ad=16.72p as=17.92p pd=96.36u ps=105u    $ 7.7 ohm at tt, 10.5 ohm at slow

* ---------------------------------------------------------------- leg B
xswitch_pb  OUTN  GPB  VDDO  VDDO  sg13_lv_pmos  w=288u  l=0.13u  ng=48  ad=54.72p as=56.52p pd=306.2u ps=318.8u  $ as leg A
xswitch_nb  OUTN  GNB  VSS   VSS   sg13_lv_nmos  w=88u   l=0.13u  ng=22  ad=16.72p as=17.92p pd=96.36u ps=105u    $ as leg A

* ---------------------------------------------------------------- wire estimates
* The route to the pad dominates. With the switch junctions and overlaps
* each output totals about 0.6 pF.
cwire_outp  OUTP  VSS  0.4p  $ wire estimate
cwire_outn  OUTN  VSS  0.4p  $ wire estimate

.ends lulvox_bridge
