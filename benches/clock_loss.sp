Lulvox bridge turn-off and restart after a clock stopped with EN high
* ----------------------------------------------------------------------------
* clock_loss.sp    Clock stopped high and low, with Q at each level
* ----------------------------------------------------------------------------

* The whole-circuit testbench's clock is a plain source that cannot be
* gated, so this deck repeats its supplies, input and receiver. Trim code 15
* is the code committed to the efficiency bench.
.param xfs=0.5 run_at=1u code=15
.include spice/lulvox.sp

* ---------------------------------------------------------------- supplies
VDD   vdd   0 {vdd}
VDDO  vddo  0 {vdd}
VDDD  vddd  0 {vdd}

* ---------------------------------------------------------------- input
* As in the whole-circuit testbench, VIN is set from the control block to
* VMID + xfs FS and drives IN through the source's 1 kohm, and the probe
* returns v(vmid) from a tf analysis.
VIN    inp         0 dc 0.5
RS     inp         in 1k
VXFS   xfsn        0 {xfs}
VPROBE probe_gain  0 0
BPROBE vmid_probe  0 v = v(vmid) * v(probe_gain)

* ---------------------------------------------------------------- reset, enable and straps
VRST  rsts   0 pwl(0 0 30n 0 31n {vdd})
RRST  rsts   rstb 1k
VEN   ens    0 pwl(0 0 {run_at} 0 {run_at+1n} {vdd})
REN   ens    en 1k
VH1   hold1  0 0
VH0   hold0  0 0
VT3   trim3  0 {vdd*floor(code/8)}
VT2   trim2  0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1   trim1  0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0   trim0  0 {vdd*(code-2*floor(code/2))}

* ---------------------------------------------------------------- gated clock
* Digital oscillators give the free-running clock, with its rising edges at
* 50 ns + k 100 ns as in the other whole-circuit benches, and a phase that
* rises in the middle of each high half. Analog pulse sources would put
* breakpoints into every stop, where the run should take long steps. Each
* stop is armed over a window, about 6 clocks after RUN, and waits for the
* wanted level of Q. A stop low closes the gate at a falling edge and a stop
* high holds the clock from the middle of a high half, so neither leaves a
* runt pulse. After the window the clock resumes at the next rising edge
* (stop low) or falling edge (stop high) of the free-running clock.
*
*   window   clock  Q   armed     released
*   arml1s   low    1    4.9 us   16.92 us
*   arml0s   low    0   21.0 us   32.92 us
*   armh1s   high   1   37.0 us   48.92 us
*   armh0s   high   0   53.0 us   64.92 us
VOSC   oscs   0 1
VARML1 arml1s 0 pwl(0 0 4.9u 0 4.901u {vdd} 16.92u {vdd} 16.921u 0)
VARML0 arml0s 0 pwl(0 0 21u 0 21.001u {vdd} 32.92u {vdd} 32.921u 0)
VARMH1 armh1s 0 pwl(0 0 37u 0 37.001u {vdd} 48.92u {vdd} 48.921u 0)
VARMH0 armh0s 0 pwl(0 0 53u 0 53.001u {vdd} 64.92u {vdd} 64.921u 0)

.model gate_src  d_osc       cntl_array=[0 2] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=0
.model gate_mid  d_osc       cntl_array=[0 2] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=270
.model gate_in   adc_bridge  in_low={vdd/2} in_high={vdd/2}
.model gate_out  dac_bridge  out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.model gate_and  d_and
.model gate_or   d_or
.model gate_ff   d_dff       ic=0

ASRC   oscs  dsrc    gate_src
APHASE oscs  dphase  gate_mid
AGIN   [bs arml1s arml0s armh1s armh0s] [dq darml1 darml0 darmh1 darmh0]  gate_in
AWL1   [darml1 dq]   dwl1    gate_and
AWL0   [darml0 ~dq]  dwl0    gate_and
AWH1   [darmh1 dq]   dwh1    gate_and
AWH0   [darmh0 ~dq]  dwh0    gate_and
AWL    [dwl1 dwl0]   dwantl  gate_or
AWH    [dwh1 dwh0]   dwanth  gate_or
ASTL   dwantl ~dsrc  NULL NULL dstopl  dstoplb  gate_ff
ASTH   dwanth dphase NULL NULL dstoph  dstophb  gate_ff
APASS  [dsrc dstoplb] dpass  gate_and
ACLK   [dpass dstoph] dclkg  gate_or
AGOUT  [dclkg] [clks]        gate_out
RCLK   clks  clk 200

* ---------------------------------------------------------------- circuit and receiver
XDUT  in vmid clk rstb en hold1 hold0 trim3 trim2 trim1 trim0 bs outp outn vdd vddo vddd 0 0 lulvox
RREC  outp  coil 470
LREC  coil  outn 1m
RLOSS coil  outn 1.26Meg
CBS   bs    0 20f

.include benches/input_level.inc

.control
set num_threads=1
save v(clk) v(en) v(bs) v(xdut.run) v(xdut.clkgood) v(xdut.xclkdet.low) v(xdut.xclkdet.high)
+ v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(outp) v(coil) v(vddd) v(vddo)

* ---------------------------------------------------------------- transient
* RUN rises 34 clocks after EN at 1 us, and after each restart once the hold
* has run again. The record ends 0.4 us after the last restart's RUN.
tran 1n 68.8u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata clock_loss.data v(clk) v(en) v(bs) v(xdut.run) v(xdut.clkgood) v(xdut.xclkdet.low) v(xdut.xclkdet.high)
+ v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(outp) v(coil) v(vddd) v(vddo)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
