* ----------------------------------------------------------------------------
* lulvox_clkdet.sp    Clock-loss detector on the logic supply
* ----------------------------------------------------------------------------

.subckt lulvox_clkdet CLK GOOD VDDD VSS

* ---------------------------------------------------------------- clock phases
* The low-phase timer reads CLK itself and the high-phase timer its inverse
xclkb      clkb   CLK    VDDD   VSS    sg13g2_inv_1

* ---------------------------------------------------------------- low-phase timer
* Charged while CLK is low and emptied while it is high, so it reaches the
* NOR's threshold only when the clock stops low. The switch sits at VDDD,
* because below the resistors its source would follow the capacitor and
* leave it barely on.
xlow_p     lows   CLK    VDDD   VDDD   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 10 kohm at slow against 1.8 Mohm
xlow_r1    lows   low1   VSS    rhigh  w=0.5u  l=154u                                                            $ 455 kohm unit, four give RC 1.38 us at tt
xlow_r2    low1   low2   VSS    rhigh  w=0.5u  l=154u
xlow_r3    low2   low3   VSS    rhigh  w=0.5u  l=154u
xlow_r4    low3   low    VSS    rhigh  w=0.5u  l=154u
xlow_c     low    VSS    cap_cmim  w=22.4u  l=22.4u                                                              $ 0.76 pF, a trip near 1.1 us at tt
xlow_n     low    CLK    VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ empties a full timer within 20 ns at slow

* ---------------------------------------------------------------- high-phase timer
* Sized as the low-phase timer, on the inverse of CLK
xhigh_p    highs  clkb   VDDD   VDDD   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhigh_r1   highs  high1  VSS    rhigh  w=0.5u  l=154u
xhigh_r2   high1  high2  VSS    rhigh  w=0.5u  l=154u
xhigh_r3   high2  high3  VSS    rhigh  w=0.5u  l=154u
xhigh_r4   high3  high   VSS    rhigh  w=0.5u  l=154u
xhigh_c    high   VSS    cap_cmim  w=22.4u  l=22.4u
xhigh_n    high   clkb   VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------- clock good
* Either timer past the NOR's threshold takes GOOD low. The timer crosses it
* slowly and needs no hysteresis, because the sequencer that GOOD clears
* cannot raise RUN again without clock edges.
xgood      GOOD   low    high   VDDD   VSS    sg13g2_nor2_1

* ---------------------------------------------------------------- wire estimates
cwire_clkb  clkb  VSS  1f
cwire_low   low   VSS  2f
cwire_high  high  VSS  2f

.ends lulvox_clkdet
