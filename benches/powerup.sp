Lulvox power-up with the input coupling capacitor fitted
* ----------------------------------------------------------------------------
* powerup.sp    Receiver current when RUN rises after power-up
* ----------------------------------------------------------------------------

.include spice/lulvox.sp

* ---------------------------------------------------------------- supplies
* The cell rises from 0 over 10 us, as from its switch, behind its 10 ohm.
* VDDO and VDDD sit on the cell and VDD behind the application filter of
* 47 ohm and 22 uF, so VDD lags the cell by 1 ms. The filter's capacitor
* is the system's part, so an ideal C stands for it.
VCELL cells 0 pwl(0 0 10u {vdd})
RCELL cells cell 10
VDDO  vddo  cell 0
VDDD  vddd  cell 0
RFILT cell  vddf 47
CFILT vddf  0 22u
VDD   vdd   vddf 0

* ---------------------------------------------------------------- input
* A silent source at 0 V drives IN through its 1 kohm and the coupling
* capacitor. Cc is the system's part, off the macro, so an ideal C stands
* for it. 1.04 nF with Rb parallel to Rin (153.8 kohm) gives 160 us.
VIN   inp   0 dc 0
RS    inp   inc 1k
CC    inc   in 1.04n

* ---------------------------------------------------------------- clock, reset and enable
* The clock starts once the supplies are up. RESET_B and EN are released
* together 2 us later.
VCLK  clks  0 pulse(0 {vdd} 10.05u 0.5n 0.5n 49.5n 100n)
RCLK  clks  clk 200
VRST  rsts  0 pwl(0 0 12u 0 12.001u {vdd})
RRST  rsts  rstb 1k
VEN   ens   0 pwl(0 0 12u 0 12.001u {vdd})
REN   ens   en 1k

* Hold straps at 8192 clocks, five 160 us time constants, counted once
* VDD-good has risen. HOLD0 is tied to the ramping cell.
VH1   hold1 0 0
VH0   hold0 0 pwl(0 0 10u {vdd})

* Trim pins at the committed code 15, tied to the ramping VDDO
VT3   trim3 0 pwl(0 0 10u {vdd})
VT2   trim2 0 pwl(0 0 10u {vdd})
VT1   trim1 0 pwl(0 0 10u {vdd})
VT0   trim0 0 pwl(0 0 10u {vdd})

* ---------------------------------------------------------------- circuit and receiver
XDUT  in vmid clk rstb en hold1 hold0 trim3 trim2 trim1 trim0 bs outp outn vdd vddo vddd 0 0 lulvox
RREC  outp  coil 470
LREC  coil  outn 1m
RLOSS coil  outn 1.26Meg
CBS   bs    0 20f

.control
set num_threads=1
save v(in) v(vmid) v(xdut.run) v(xdut.vddgood) v(outp) v(coil) v(vdd) v(vddo)

* ---------------------------------------------------------------- transient
* VDD-good rises near 3.1 ms, when VDD reaches 0.95 of the cell, and RUN
* 8194 clocks later, near 3.93 ms. The run ends 50 clocks after that.
tran 1n 3.96m 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata powerup.data v(in) v(vmid) v(xdut.run) v(xdut.vddgood) v(outp) v(coil) v(vdd) v(vddo)

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
