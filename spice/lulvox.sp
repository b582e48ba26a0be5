* ----------------------------------------------------------------------------
* lulvox.sp    Lulvox top level, modulator and output stage
* ----------------------------------------------------------------------------

.subckt lulvox IN VMID CLK RESET_B EN HOLD1 HOLD0 TRIM3 TRIM2 TRIM1 TRIM0 BS OUTP OUTN
+ VDD VDDO VDDD VSS PGND

* ---------------------------------------------------------------- modulator core
* While RUN is high the loop closes through the bridge: OUTN is fed back in
* place of the DAC inverter, so the dead time, the switches' drops and
* VDDO's ripple are inside the loop. OUTP and OUTN end the replica's copy
* of the feedback, so the balance follows the bridge's common mode. While
* RUN is low the DAC inverter closes the loop, and the hold keeps the
* integrator settled.
XCORE IN VMID CLK RESET_B RUN OUTP OUTN BS QB INT VDD VDDO VSS  lulvox_core

* ---------------------------------------------------------------- clock-loss detector
* CLKGOOD falls about 1 us after the last clock edge and clears the
* sequencer with RESET_B, so RUN turns the bridge off and a restarted clock
* waits out the whole hold. The core's flip-flop keeps RESET_B alone.
XCLKDET  CLK CLKGOOD VDDD VSS                           lulvox_clkdet

* ---------------------------------------------------------------- VDD good
* VDDGOOD holds the sequencer in its clear until the filtered core supply
* has caught up with the cell, so RUN never rises on a core that is still
* powering up, and a restart waits out the whole hold.
XVGOOD   VDD CLK VDDGOOD VDDD VSS                       lulvox_vddgood
XSEQRST  SEQ_RESET_B RESET_B CLKGOOD VDDGOOD VDDD VSS   sg13g2_and3_1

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
* The latch, its drivers and the bridge return to PGND, which is joined to
* VSS off the macro beside the source's reference, so the bridge's current
* stays out of the core's ground.
XNOG  BS QB RUN TRIM3 TRIM2 TRIM1 TRIM0 GPA GNA GPB GNB VDDO PGND  lulvox_nog
XBR   GPA GNA GPB GNB OUTP OUTN VDDO PGND                          lulvox_bridge

* ---------------------------------------------------------------- wire estimates
* Routes outside the drawn core: BS and QB to the latch, EN, RUN, the
* detectors' outputs and OUTN and OUTP back from the bridge to the core
CWBS      BS           VSS 6f
CWQB      QB           VSS 6f
CWEN      EN           VSS 4f
CWRUN     RUN          VSS 4f
CWGOOD    CLKGOOD      VSS 4f
CWSEQRST  SEQ_RESET_B  VSS 2f
CWVGOOD   VDDGOOD      VSS 4f
CWFB      OUTN         VSS 20f
CWFBP     OUTP         VSS 20f

.ends lulvox
