* ----------------------------------------------------------------------------
* lulvox_vddgood.sp    Core supply good detector, VDD against VDDD
* ----------------------------------------------------------------------------

.subckt lulvox_vddgood VDD CLK GOOD VDDD VSS

* ---------------------------------------------------------------- reference ladder
* The threshold is a count of equal rhigh units on VDDD, so it is a fixed
* ratio of the cell at every cell voltage, corner and temperature, and no
* device threshold enters it. VDD itself goes only to a comparator gate,
* so the detector draws no DC current from the core supply. Behind the
* application filter VDD rests 1.4 mV under VDDD, so GOOD rises at 38/40
* of VDDD and falls at 37/40.
*
* The 40 units of 100 um are three strips: 37 units under the lower tap, one
* between the taps and two above. A long strip equals its units in series to
* 0.1 %, and three devices in place of forty shorten every whole-circuit run.
xlad_low   l37    VSS    VSS    rhigh  w=0.5u  l=3700u  $ 37 units, 11 Mohm, 93 nA at 1.1 V with the rest
xlad_step  l38    l37    VSS    rhigh  w=0.5u  l=100u   $ one unit of 296 kohm at tt, the hysteresis
xlad_high  VDDD   l38    VSS    rhigh  w=0.5u  l=200u   $ two units

* ---------------------------------------------------------------- threshold select
* While GOOD is low the comparator sees the upper tap, and while it is high
* the lower one, which gives one unit of hysteresis (2.5 % of VDDD). Both
* taps sit near VDDD, so the switches are PMOS.
xsel_rise  ref    good_n l38    VDDD   sg13_lv_pmos  w=0.3u  l=0.5u   ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long, little leakage between the taps at 85 C
xsel_fall  ref    good_b l37    VDDD   sg13_lv_pmos  w=0.3u  l=0.5u   ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xref_c     ref    VSS    cap_cmim  w=18.2u l=18.2u                                                                 $ 0.5 pF, a kickback of a few mV

* ---------------------------------------------------------------- VDD sense
* VDD reaches its comparator gate through one ladder unit and the same
* 0.5 pF as the tap, so the comparator's kickback moves both inputs alike
* and cancels, where the tap alone would be pulled down at each decision.
* The gate draws no DC current. The RC of 0.15 us lags a ramp of 1 % of
* VDDD per us by 0.15 %.
xsen_r     sense  VDD    VSS    rhigh  w=0.5u  l=100u
xsen_c     sense  VSS    cap_cmim  w=18.2u l=18.2u

* ---------------------------------------------------------------- clocked comparator
* A StrongARM latch, reset while CLK is low and deciding on each rising
* edge, so it draws no static current. This is why the block takes CLK.
* With mismatch (56 samples at tt) the rising threshold spreads by 0.8 % of
* VDDD at one sigma, 0.936 to 0.968 in all, below the 0.9987 at which VDD
* rests behind the filter. The first sizes (1/1 um pair, 0.3/0.13 um
* latch) spread by 3 %, and one sample in eight never released RUN.
* OUTA falls when VDD is above the selected tap, OUTB when it is below.
xcmp_tail  tail   CLK    VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcmp_ina   dia    sense  tail   VSS    sg13_lv_nmos  w=4u    l=2u     ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u    $ 8 um2 a side: the inputs sit near VDDD, where the pair's gain is low
xcmp_inb   dib    ref    tail   VSS    sg13_lv_nmos  w=4u    l=2u     ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcmp_lna   outa   outb   dia    VSS    sg13_lv_nmos  w=2u    l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u    $ 1 um2: the latch's mismatch sets most of the offset; longer latches chattered
xcmp_lnb   outb   outa   dib    VSS    sg13_lv_nmos  w=2u    l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcmp_lpa   outa   outb   VDDD   VDDD   sg13_lv_pmos  w=2u    l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcmp_lpb   outb   outa   VDDD   VDDD   sg13_lv_pmos  w=2u    l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcmp_pra   outa   CLK    VDDD   VDDD   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcmp_prb   outb   CLK    VDDD   VDDD   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcmp_pda   dia    CLK    VDDD   VDDD   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcmp_pdb   dib    CLK    VDDD   VDDD   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------- decision latch
* Each comparator output drives one inverter, so its load does not depend
* on the latch's state. A state-dependent load had moved the thresholds
* away from the taps by 1.7 and 3.2 % of VDDD. Both outputs are high while
* CLK is low, so the latch keeps the last decision for as long as the clock
* stays stopped at either level.
xabove_p   above  outa   VDDD   VDDD   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ least load on the comparator
xabove_n   above  outa   VSS    VSS    sg13_lv_nmos  w=0.15u l=0.13u  ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbelow_p   below  outb   VDDD   VDDD   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbelow_n   below  outb   VSS    VSS    sg13_lv_nmos  w=0.15u l=0.13u  ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlatch_g   good_n below  good_b VDDD   VSS    sg13g2_nor2_1
xlatch_b   good_b above  good_n VDDD   VSS    sg13g2_nor2_1
xout       GOOD   good_b VDDD   VSS    sg13g2_inv_1

* ---------------------------------------------------------------- wire estimates
cwire_outa  outa    VSS  1f
cwire_outb  outb    VSS  1f
cwire_good  good_n  VSS  2f
cwire_bad   good_b  VSS  2f

.ends lulvox_vddgood
