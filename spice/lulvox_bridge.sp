* ----------------------------------------------------------------------------
* lulvox_bridge.sp    H-bridge switches on VDDO
* ----------------------------------------------------------------------------

.subckt lulvox_bridge GPA GNA GPB GNB OUTP OUTN VDDO PGND

* ---------------------------------------------------------------- on-resistance
* Each switch with its gate at the rail and 1.2 mA in its drain, from the
* bridge_ron bench. The bound is the efficiency left by conduction in two
* switches in series with the 470 ohm receiver, before any switching loss.
*   corner   P (ohm)   N (ohm)   bound (%)
*   tt        7.9       8.2       96.7
*   slow     11.7      11.7       95.3
*   fast      5.5       7.5       97.3
*   sf        7.0       8.5       96.8
*   fs        8.6       8.1       96.6

* ---------------------------------------------------------------- leg A
xswitch_pa  OUTP  GPA  VDDO  VDDO  sg13_lv_pmos  w=288u  l=0.13u  ng=48  ad=54.72p as=56.52p pd=306.2u ps=318.8u  $ 7.9 ohm at tt, 11.7 ohm at slow
xswitch_na  OUTP  GNA  PGND   PGND   sg13_lv_nmos  w=88u   l=0.13u  ng=22  ad=16.72p as=17.92p pd=96.36u ps=105u    $ 8.2 ohm at tt, 11.7 ohm at slow

* ---------------------------------------------------------------- leg B
xswitch_pb  OUTN  GPB  VDDO  VDDO  sg13_lv_pmos  w=288u  l=0.13u  ng=48  ad=54.72p as=56.52p pd=306.2u ps=318.8u  $ as leg A
xswitch_nb  OUTN  GNB  PGND   PGND   sg13_lv_nmos  w=88u   l=0.13u  ng=22  ad=16.72p as=17.92p pd=96.36u ps=105u    $ as leg A

* ---------------------------------------------------------------- wire estimates
* The route to the pad dominates. With the switch junctions and overlaps
* each output totals about 0.6 pF.
cwire_outp  OUTP  PGND  0.4p  $ wire estimate
cwire_outn  OUTN  PGND  0.4p  $ wire estimate

.ends lulvox_bridge
