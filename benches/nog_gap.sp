Lulvox non-overlap gaps of both bridge legs
* ----------------------------------------------------------------------------
* nog_gap.sp    Smallest non-overlap gap and largest dead time
* ----------------------------------------------------------------------------

.include ../spice/lulvox_nog.sp
.include ../spice/lulvox_bridge.sp

.param code   = 0
.param period = 100n

.options method=trap reltol=5e-4

* ---------------------------------------------------------------- supplies
vdd       vdd       0         {vdd}
vddo      vddo      0         {vdd}

* ---------------------------------------------------------------- clock, data, reset
vclk      clk_src   0         pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
rclk      clk_src   clk       200

* Pattern 01010011 repeated, so that runs of one and two bits switch both
* ways. The repeat starts at 50 ns and lasts exactly eight periods.
vdata     data_src  0         pwl(0 0 50n 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0
+                                 350n 0 350.2n {vdd} 450n {vdd} 450.2n 0
+                                 650n 0 650.2n {vdd} 849.8n {vdd} 850n 0) r=50n
rdata     data_src  data      1k

vreset    reset_src 0         pwl(0 0 150n 0 150.2n {vdd})
rreset    reset_src reset_b   1k

xflop     q qb clk data reset_b vdd 0  sg13g2_dfrbp_1

* ---------------------------------------------------------------- run and trim
vrun      run_src   0         {vdd}
rrun      run_src   run       1k

vtrim3    trim3_src 0         {vdd*floor(code/8)}
vtrim2    trim2_src 0         {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1    trim1_src 0         {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0    trim0_src 0         {vdd*(code-2*floor(code/2))}
rtrim3    trim3_src trim3     1k
rtrim2    trim2_src trim2     1k
rtrim1    trim1_src trim1     1k
rtrim0    trim0_src trim0     1k

* ---------------------------------------------------------------- output stage
xnog      q qb run trim3 trim2 trim1 trim0 gpa gna gpb gnb vddo 0  lulvox_nog
xbridge   gpa gna gpb gnb outp outn vddo 0                        lulvox_bridge

* ---------------------------------------------------------------- receiver
rrecv     outp      recv_mid  470
lrecv     recv_mid  recv_end  1m
rcoil     recv_mid  recv_end  1.26meg
vsense    recv_end  outn      0

.tran 1n 5.6u

* ---------------------------------------------------------------- measurement
* A switch counts as on once its gate is 0.3 V past its off rail. That is
* below the kit threshold of the 88 um N and 288 um P switches at every
* corner (0.32 V and 0.31 V at fast, 0.42 V and 0.43 V at typical), so any
* conduction is caught as overlap. Edges are paired by count from 2.05 us,
* the middle of a bit, and a pair more than 5 ns apart fails the run.
.control
set num_threads=1
save v(gpa) v(gna) v(gpb) v(gnb) v(vddo)
run

let supply = 0
meas tran supply avg v(vddo) from=2u to=5.6u
let th_n = 0.3
let th_p = supply - 0.3

let gap_a  = 1
let gap_b  = 1
let longest = -1
let broken = 0
let k = 1
while k <= 12
  let t_poff = -1
  let t_non  = -1
  let t_noff = -1
  let t_pon  = -1
  meas tran t_poff when v(gpa)=$&th_p rise=$&k td=2.05u
  meas tran t_non  when v(gna)=$&th_n rise=$&k td=2.05u
  meas tran t_noff when v(gna)=$&th_n fall=$&k td=2.05u
  meas tran t_pon  when v(gpa)=$&th_p fall=$&k td=2.05u
  let gap_pn = t_non - t_poff
  let gap_np = t_pon - t_noff
  if t_poff < 0 | t_non < 0 | t_noff < 0 | t_pon < 0 | abs(gap_pn) > 5n | abs(gap_np) > 5n
    let broken = 1
  end
  let gap_a = min(gap_a, min(gap_pn, gap_np))
  let longest = max(longest, max(gap_pn, gap_np))

  let t_poff = -1
  let t_non  = -1
  let t_noff = -1
  let t_pon  = -1
  meas tran t_poff when v(gpb)=$&th_p rise=$&k td=2.05u
  meas tran t_non  when v(gnb)=$&th_n rise=$&k td=2.05u
  meas tran t_noff when v(gnb)=$&th_n fall=$&k td=2.05u
  meas tran t_pon  when v(gpb)=$&th_p fall=$&k td=2.05u
  let gap_pn = t_non - t_poff
  let gap_np = t_pon - t_noff
  if t_poff < 0 | t_non < 0 | t_noff < 0 | t_pon < 0 | abs(gap_pn) > 5n | abs(gap_np) > 5n
    let broken = 1
  end
  let gap_b = min(gap_b, min(gap_pn, gap_np))
  let longest = max(longest, max(gap_pn, gap_np))
  let k = k + 1
end

if supply < 0.5 | broken > 0
  echo "error: gate edges missing or out of order"
else
  let gap_a_ps = gap_a*1e12
  let gap_b_ps = gap_b*1e12
  let dead_ns  = longest*1e9
  echo "gap_a_ps = $&gap_a_ps"
  echo "gap_b_ps = $&gap_b_ps"
  echo "dead_ns = $&dead_ns"
end
.endc

.end
