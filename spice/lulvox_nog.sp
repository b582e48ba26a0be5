* ----------------------------------------------------------------------------
* lulvox_nog.sp    Non-overlap latch, dead-time banks and gate drivers
* ----------------------------------------------------------------------------

.subckt lulvox_nog Q QB RUN TRIM3 TRIM2 TRIM1 TRIM0 GPA GNA GPB GNB VDDO PGND

* ---------------------------------------------------------------- phase 1 request
xreq1_pa   x1    Q     VDDO  VDDO  sg13_lv_pmos  w=1.5u        l=0.13u  ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u                              $ off path only
xreq1_pb   x1    RUN   VDDO  VDDO  sg13_lv_pmos  w=1.5u        l=0.13u  ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u
xreq1_na   x1    Q     x1m   PGND   sg13_lv_nmos  w=1.5u        l=0.13u  ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u
xreq1_nb   x1m   RUN   PGND   PGND   sg13_lv_nmos  w=1.5u        l=0.13u  ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u

* ---------------------------------------------------------------- phase 1 latch
* GNA drives the NOR directly and GPB through a high-threshold
* inverter, so each trips near the off level of its switch.
xlatch1_nr n1    x1    PGND   PGND   sg13_lv_nmos  w=1u          l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u                              $ discharges the bank at turn-off
xlatch1_np n1    spb   PGND   PGND   sg13_lv_nmos  w=0.6u        l=0.13u  ng=1  ad=0.204p as=0.204p pd=1.88u ps=1.88u
xlatch1_nn n1    GNA   PGND   PGND   sg13_lv_nmos  w=4u          l=0.13u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u                              $ strong against the stack, trip below mid-rail
xlatch1_pr n1r   x1    VDDO  VDDO  sg13_lv_pmos  w=7u          l=0.13u  ng=1  ad=2.38p as=2.38p pd=14.68u ps=14.68u                            $ stack charges the bank
xlatch1_pp n1p   spb   n1r   VDDO  sg13_lv_pmos  w=7u          l=0.13u  ng=1  ad=2.38p as=2.38p pd=14.68u ps=14.68u
xlatch1_pn n1    GNA   n1p   VDDO  sg13_lv_pmos  w=7u          l=0.13u  ng=1  ad=2.38p as=2.38p pd=14.68u ps=14.68u                            $ last to switch, nearest the output
xsense1_p  spb   GPB   VDDO  VDDO  sg13_lv_pmos  w=8u          l=0.13u  ng=1  ad=2.72p as=2.72p pd=16.68u ps=16.68u                            $ 16:1 against the N, trip near VDDO
xsense1_n  spb   GPB   PGND   PGND   sg13_lv_nmos  w=0.5u        l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------- phase 1 dead-time bank
* Binary cap_cmim units on the latch node, each grounded through its
* TRIM switch. An open switch leaves its cap floating on the junction.
* The whole bank is 20 fF, because at slow a bank of 33 fF already cost
* 1.1 dB of SNDR at the receiver. The LSB is two 2.66 fF plates in series,
* since one plate of the 1.14 um minimum width would still be 2.1 fF.
xbank1_0a  n1    n1m0   cap_cmim  w=1.28u l=1.28u                                                                                              $ 1.33 fF unit in series
xbank1_0b  n1m0  n1b0   cap_cmim  w=1.28u l=1.28u
xbank1_1   n1    n1b1   cap_cmim  w=1.28u l=1.28u                                                                                              $ 2.66 fF
xbank1_2   n1    n1b2   cap_cmim  w=1.83u l=1.83u                                                                                              $ 5.32 fF
xbank1_3   n1    n1b3   cap_cmim  w=2.61u l=2.61u                                                                                              $ 10.64 fF
xtrim1_0   n1b0  TRIM0 PGND   PGND   sg13_lv_nmos  w=0.3u        l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u                            $ switch RC under 20 ps
xtrim1_1   n1b1  TRIM1 PGND   PGND   sg13_lv_nmos  w=0.3u        l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtrim1_2   n1b2  TRIM2 PGND   PGND   sg13_lv_nmos  w=0.3u        l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtrim1_3   n1b3  TRIM3 PGND   PGND   sg13_lv_nmos  w=0.6u        l=0.13u  ng=1  ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---------------------------------------------------------------- phase 1 drivers
xgpa1_p    gpa1  n1    VDDO  VDDO  sg13_lv_pmos  w=3u          l=0.13u  ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u                              $ taper of about 4 into the P switch
xgpa1_n    gpa1  n1    PGND   PGND   sg13_lv_nmos  w=1.5u        l=0.13u  ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u
xgpa2_p    gpa2  gpa1  VDDO  VDDO  sg13_lv_pmos  w=12u         l=0.13u  ng=1  ad=4.08p as=4.08p pd=24.68u ps=24.68u
xgpa2_n    gpa2  gpa1  PGND   PGND   sg13_lv_nmos  w=6u          l=0.13u  ng=1  ad=2.04p as=2.04p pd=12.68u ps=12.68u
xgpa3_p    GPA   gpa2  VDDO  VDDO  sg13_lv_pmos  w=48u         l=0.13u  ng=8  ad=9.12p as=10.92p pd=51.04u ps=63.64u
xgpa3_n    GPA   gpa2  PGND   PGND   sg13_lv_nmos  w=24u         l=0.13u  ng=4  ad=4.56p as=6.36p pd=25.52u ps=38.12u
* The N driver turns off slowly on purpose, so that its switch stays on
* until the P switch of the same phase is off.
xgnb1_p    gnb1  n1    VDDO  VDDO  sg13_lv_pmos  w=1.5u        l=0.13u  ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u                              $ weak, slows the turn-off
xgnb1_n    gnb1  n1    PGND   PGND   sg13_lv_nmos  w=2u          l=0.13u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgnb2_p    GNB   gnb1  VDDO  VDDO  sg13_lv_pmos  w=16u         l=0.13u  ng=2  ad=3.04p as=5.44p pd=16.76u ps=33.36u                            $ fast turn-on of the 88 um gate
xgnb2_n    GNB   gnb1  PGND   PGND   sg13_lv_nmos  w=4u          l=0.13u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u                              $ weak, slows the turn-off

* ---------------------------------------------------------------- phase 2 request
xreq2_pa   x2    QB    VDDO  VDDO  sg13_lv_pmos  w=1.5u        l=0.13u  ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u                              $ off path only
xreq2_pb   x2    RUN   VDDO  VDDO  sg13_lv_pmos  w=1.5u        l=0.13u  ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u
xreq2_na   x2    QB    x2m   PGND   sg13_lv_nmos  w=1.5u        l=0.13u  ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u
xreq2_nb   x2m   RUN   PGND   PGND   sg13_lv_nmos  w=1.5u        l=0.13u  ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u

* ---------------------------------------------------------------- phase 2 latch
* GNB drives the NOR directly and GPA through a high-threshold
* inverter, so each trips near the off level of its switch.
xlatch2_nr n2    x2    PGND   PGND   sg13_lv_nmos  w=1u          l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u                              $ discharges the bank at turn-off
xlatch2_np n2    spa   PGND   PGND   sg13_lv_nmos  w=0.6u        l=0.13u  ng=1  ad=0.204p as=0.204p pd=1.88u ps=1.88u
xlatch2_nn n2    GNB   PGND   PGND   sg13_lv_nmos  w=4u          l=0.13u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u                              $ strong against the stack, trip below mid-rail
xlatch2_pr n2r   x2    VDDO  VDDO  sg13_lv_pmos  w=7u          l=0.13u  ng=1  ad=2.38p as=2.38p pd=14.68u ps=14.68u                            $ stack charges the bank
xlatch2_pp n2p   spa   n2r   VDDO  sg13_lv_pmos  w=7u          l=0.13u  ng=1  ad=2.38p as=2.38p pd=14.68u ps=14.68u
xlatch2_pn n2    GNB   n2p   VDDO  sg13_lv_pmos  w=7u          l=0.13u  ng=1  ad=2.38p as=2.38p pd=14.68u ps=14.68u                            $ last to switch, nearest the output
xsense2_p  spa   GPA   VDDO  VDDO  sg13_lv_pmos  w=8u          l=0.13u  ng=1  ad=2.72p as=2.72p pd=16.68u ps=16.68u                            $ 16:1 against the N, trip near VDDO
xsense2_n  spa   GPA   PGND   PGND   sg13_lv_nmos  w=0.5u        l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------- phase 2 dead-time bank
* Binary cap_cmim units on the latch node, each grounded through its
* TRIM switch. An open switch leaves its cap floating on the junction.
* The whole bank is 20 fF, because at slow a bank of 33 fF already cost
* 1.1 dB of SNDR at the receiver. The LSB is two 2.66 fF plates in series,
* since one plate of the 1.14 um minimum width would still be 2.1 fF.
xbank2_0a  n2    n2m0   cap_cmim  w=1.28u l=1.28u                                                                                              $ 1.33 fF unit in series
xbank2_0b  n2m0  n2b0   cap_cmim  w=1.28u l=1.28u
xbank2_1   n2    n2b1   cap_cmim  w=1.28u l=1.28u                                                                                              $ 2.66 fF
xbank2_2   n2    n2b2   cap_cmim  w=1.83u l=1.83u                                                                                              $ 5.32 fF
xbank2_3   n2    n2b3   cap_cmim  w=2.61u l=2.61u                                                                                              $ 10.64 fF
xtrim2_0   n2b0  TRIM0 PGND   PGND   sg13_lv_nmos  w=0.3u        l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u                            $ switch RC under 20 ps
xtrim2_1   n2b1  TRIM1 PGND   PGND   sg13_lv_nmos  w=0.3u        l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtrim2_2   n2b2  TRIM2 PGND   PGND   sg13_lv_nmos  w=0.3u        l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtrim2_3   n2b3  TRIM3 PGND   PGND   sg13_lv_nmos  w=0.6u        l=0.13u  ng=1  ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---------------------------------------------------------------- phase 2 drivers
xgpb1_p    gpb1  n2    VDDO  VDDO  sg13_lv_pmos  w=3u          l=0.13u  ng=1  ad=1.02p as=1.02p pd=6.68u ps=6.68u                              $ taper of about 4 into the P switch
xgpb1_n    gpb1  n2    PGND   PGND   sg13_lv_nmos  w=1.5u        l=0.13u  ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u
xgpb2_p    gpb2  gpb1  VDDO  VDDO  sg13_lv_pmos  w=12u         l=0.13u  ng=1  ad=4.08p as=4.08p pd=24.68u ps=24.68u
xgpb2_n    gpb2  gpb1  PGND   PGND   sg13_lv_nmos  w=6u          l=0.13u  ng=1  ad=2.04p as=2.04p pd=12.68u ps=12.68u
xgpb3_p    GPB   gpb2  VDDO  VDDO  sg13_lv_pmos  w=48u         l=0.13u  ng=8  ad=9.12p as=10.92p pd=51.04u ps=63.64u
xgpb3_n    GPB   gpb2  PGND   PGND   sg13_lv_nmos  w=24u         l=0.13u  ng=4  ad=4.56p as=6.36p pd=25.52u ps=38.12u
* The N driver turns off slowly on purpose, so that its switch stays on
* until the P switch of the same phase is off.
xgna1_p    gna1  n2    VDDO  VDDO  sg13_lv_pmos  w=1.5u        l=0.13u  ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u                              $ weak, slows the turn-off
xgna1_n    gna1  n2    PGND   PGND   sg13_lv_nmos  w=2u          l=0.13u  ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgna2_p    GNA   gna1  VDDO  VDDO  sg13_lv_pmos  w=16u         l=0.13u  ng=2  ad=3.04p as=5.44p pd=16.76u ps=33.36u                            $ fast turn-on of the 88 um gate
xgna2_n    GNA   gna1  PGND   PGND   sg13_lv_nmos  w=4u          l=0.13u  ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u                              $ weak, slows the turn-off

* ---------------------------------------------------------------- wire estimates
cwire_x1   x1   PGND  2f       $ wire estimate
cwire_x2   x2   PGND  2f       $ wire estimate
cwire_n1   n1   PGND  3f       $ wire estimate
cwire_n2   n2   PGND  3f       $ wire estimate
cwire_spa  spa  PGND  2f       $ wire estimate
cwire_spb  spb  PGND  2f       $ wire estimate
cwire_gpa  GPA  PGND  20f      $ wire estimate, route to the bridge
cwire_gna  GNA  PGND  20f      $ wire estimate
cwire_gpb  GPB  PGND  20f      $ wire estimate
cwire_gnb  GNB  PGND  20f      $ wire estimate

.ends lulvox_nog
