Lulvox sequencer clear against a slow core supply ramp
* ----------------------------------------------------------------------------
* vdd_good.sp    VDD-good thresholds and the sequencer's RUN
* ----------------------------------------------------------------------------

* The sequencer's clear path of the top level without the modulator core:
* detector, clock-loss detector, AND gate, sequencer and RUN buffer. The
* detector has a supply source of its own so that its current can be read.

* ---------------------------------------------------------------- supplies
* VDD holds at 0.88 of VDDD for 4.5 us, past the 34 clocks after EN in
* which RUN would rise without the VDD-good term, then ramps to VDDD by 1 %
* of VDDD a microsecond, holds for 4.5 us, and ramps back.
VDDD   vddd      0 {vdd}
VDDDET vddd_det  0 {vdd}
VDD    vdd       0 pwl(0 {0.88*vdd} 4.5u {0.88*vdd} 16.5u {vdd} 21u {vdd} 33u {0.88*vdd} 34u {0.88*vdd})

* ---------------------------------------------------------------- clock, reset and enable
VCLK  clks  0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
RCLK  clks  clk 200
VRST  rsts  0 pwl(0 0 30n 0 31n {vdd})
RRST  rsts  rstb 1k
VEN   ens   0 pwl(0 0 200n 0 201n {vdd})
REN   ens   en 1k

* Hold straps at 32 clocks
VH1   hold1 0 0
VH0   hold0 0 0

* ---------------------------------------------------------------- clear path
XVGOOD   vdd clk vddgood vddd_det 0              lulvox_vddgood
XCLKDET  clk clkgood vddd 0                      lulvox_clkdet
XSEQRST  seq_reset_b rstb clkgood vddgood vddd 0  sg13g2_and3_1

* ---------------------------------------------------------------- sequencer
* As in the top level: lulvox_seq's RTL in Icarus through d_cosim, built
* by make seq-vvp
.model seq_in   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model seq_out  dac_bridge  out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model seq_rtl  d_cosim     simulation="ivlng" sim_args=["$ROOT/build/seq/lulvox_seq.vvp"] delay=1n

ASEQIN  [clk seq_reset_b en hold1 hold0] [dclk dreset_b den dhold1 dhold0]  seq_in
ASEQ    [dclk dreset_b den dhold1 dhold0] [drun]                            seq_rtl
ASEQOUT [drun] [run_rtl]                                                    seq_out

CSCLK   clk          0  2.6f
CSRSTB  seq_reset_b  0  2.3f
CSEN    en           0  2.3f
CSH1    hold1        0  2.3f
CSH0    hold0        0  2.3f

XRUNBUF run run_rtl vddd 0  sg13g2_buf_1

* ---------------------------------------------------------------- loads
* RUN's route and the RUN inputs of the non-overlap latch
CWRUN     run          0  4f
CRUNLOAD  run          0  4f
CWGOOD    clkgood      0  4f
CWVGOOD   vddgood      0  4f
CWSEQRST  seq_reset_b  0  2f

.control
set num_threads=1
save v(clk) v(en) v(vdd) v(vddd) v(vddgood) v(clkgood) v(run) i(vdddet) i(vdd)

* ---------------------------------------------------------------- transient
* GOOD rises near 11.5 us, RUN 34 clocks later, and GOOD falls near 28.5 us
tran 1n 34u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata vdd_good.data v(clk) v(en) v(vdd) v(vddd) v(vddgood) v(clkgood) v(run) i(vdddet) i(vdd)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
