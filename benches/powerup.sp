Lulvox power-up with the input coupling capacitor fitted
* ----------------------------------------------------------------------------
* powerup.sp    Receiver current when RUN rises after power-up
* ----------------------------------------------------------------------------

.include spice/lulvox.sp

* ---------------------------------------------------------------- supplies
* All three rise from 0 over 10 us, as from the cell's switch
VDD   vdd   0 pwl(0 0 10u {vdd})
VDDO  vddo  0 pwl(0 0 10u {vdd})
VDDD  vddd  0 pwl(0 0 10u {vdd})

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

* Hold straps at 8192 clocks, five 160 us time constants. HOLD0 is tied
* to the ramping VDDD.
VH1   hold1 0 0
VH0   hold0 0 pwl(0 0 10u {vdd})

* Trim pins at the committed code 15, tied to the ramping VDDO
VT3   trim3 0 pwl(0 0 10u {vdd})
VT2   trim2 0 pwl(0 0 10u {vdd})
VT1   trim1 0 pwl(0 0 10u {vdd})
VT0   trim0 0 pwl(0 0 10u {vdd})

* ---------------------------------------------------------------- circuit and receiver
XDUT  in vmid clk rstb en hold1 hold0 trim3 trim2 trim1 trim0 bs outp outn vdd vddo vddd 0 lulvox
RREC  outp  coil 470
LREC  coil  outn 1m
RLOSS coil  outn 1.26Meg
CBS   bs    0 20f

.control
set num_threads=1
save v(in) v(vmid) v(xdut.run) v(outp) v(coil) v(vdd)

* ---------------------------------------------------------------- transient
* RUN rises 8194 clocks after 12 us, at about 831.4 us, and the run ends
* 50 clocks later
tran 1n 836.4u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata powerup.data v(in) v(vmid) v(xdut.run) v(outp) v(coil) v(vdd)
.endc
.end
