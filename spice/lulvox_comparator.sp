* ----------------------------------------------------------------------------
* lulvox_comparator.sp    Three-inverter slicer and sampling flip-flop
* ----------------------------------------------------------------------------

.subckt lulvox_comparator INT CLK RESET_B Q QB VDD VSS

* ---------------------------------------------------------------- first stage
* Two of the integrator's unit devices of each type: the same trip ratio, so
* INT rests where X does and the integrator stays at its high-gain point.
XM1N1 S1 INT VSS VSS sg13_lv_nmos w=0.8u  l=6u    ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ integrator unit
XM1N2 S1 INT VSS VSS sg13_lv_nmos w=0.8u  l=6u    ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ integrator unit
XM1P1 S1 INT VDD VDD sg13_lv_pmos w=2.1u  l=7u    ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u  $ integrator unit
XM1P2 S1 INT VDD VDD sg13_lv_pmos w=2.1u  l=7u    ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u  $ integrator unit

* ---------------------------------------------------------------- second stage
* Long narrow pair: little crowbar current while S1 slews through mid-rail
XM2N  S2 S1 VSS VSS sg13_lv_nmos w=0.3u  l=1u    ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM2P  S2 S1 VDD VDD sg13_lv_pmos w=0.6u  l=1u    ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---------------------------------------------------------------- third stage
* Minimum length for a sharp edge into the flip-flop's D pin
XM3N  D  S2 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM3P  D  S2 VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---------------------------------------------------------------- sampler
XFF   Q QB CLK D RESET_B VDD VSS sg13g2_dfrbp_1

.ends lulvox_comparator
