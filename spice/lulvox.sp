* ----------------------------------------------------------------------------
* lulvox.sp    Lulvox top level, modulator and output stage
* ----------------------------------------------------------------------------

.subckt lulvox IN VMID CLK RESET_B EN HOLD1 HOLD0 TRIM3 TRIM2 TRIM1 TRIM0 BS OUTP OUTN
+ VDD VDDO VDDD VSS

* ---------------------------------------------------------------- modulator core
XCORE IN VMID CLK RESET_B BS QB INT VDD VSS  lulvox_core

* ---------------------------------------------------------------- clock-loss detector
* CLKGOOD falls about 1 us after the last clock edge and clears the
* sequencer with RESET_B, so RUN turns the bridge off and a restarted clock
* waits out the whole hold. The core's flip-flop keeps RESET_B alone.
XCLKDET  CLK CLKGOOD VDDD VSS                   lulvox_clkdet
XSEQRST  SEQ_RESET_B RESET_B CLKGOOD VDDD VSS   sg13g2_and2_1

* ---------------------------------------------------------------- sequencer
* lulvox_seq runs as its RTL in Icarus, compiled by make seq-vvp. The input
* bridges switch at mid-rail with no unknown band, so a clock edge is never
* seen twice. Their 1 ns and the 1 ns of d_cosim stand for the routed
* block's delay, 1.3 ns from EN or RESET_B to RUN at its slow corner.
.model seq_in   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model seq_out  dac_bridge  out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model seq_rtl  d_cosim     simulation="ivlng" sim_args=["$ROOT/build/seq/lulvox_seq.vvp"] delay=1n

ASEQIN  [CLK SEQ_RESET_B EN HOLD1 HOLD0] [dclk dreset_b den dhold1 dhold0]  seq_in
ASEQ    [dclk dreset_b den dhold1 dhold0] [drun]                            seq_rtl
ASEQOUT [drun] [run_rtl]                                                    seq_out

* Input pin loads of the routed block, one port buffer each
CSCLK   CLK          VSS  2.6f
CSRSTB  SEQ_RESET_B  VSS  2.3f
CSEN    EN           VSS  2.3f
CSH1    HOLD1        VSS  2.3f
CSH0    HOLD0        VSS  2.3f

* The macro's RUN output cell, at transistor level, gives the latch a real edge
XRUNBUF RUN run_rtl VDDD VSS  sg13g2_buf_1

* ---------------------------------------------------------------- output stage
XNOG  BS QB RUN TRIM3 TRIM2 TRIM1 TRIM0 GPA GNA GPB GNB VDDO VSS  lulvox_nog
XBR   GPA GNA GPB GNB OUTP OUTN VDDO VSS                          lulvox_bridge

* ---------------------------------------------------------------- wire estimates
* Routes outside the drawn core: BS and QB to the latch, EN, RUN and the
* detector's outputs
CWBS      BS           VSS 6f
CWQB      QB           VSS 6f
CWEN      EN           VSS 4f
CWRUN     RUN          VSS 4f
CWGOOD    CLKGOOD      VSS 4f
CWSEQRST  SEQ_RESET_B  VSS 2f

.ends lulvox
