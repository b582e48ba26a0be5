Lulvox mid-rail start-up after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp    VMID and BAL settling after a 10 us supply ramp
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply ramp
* The DC value serves the operating point that gives the final VMID, and
* the ramp serves the transient.
VSUP  vdd_source  0  dc {vdd} pwl(0 0 10u {vdd})
RSUP  vdd_source  vdd  10

* ---------------------------------------------------------------- core
* IN sits on VMID through the source's 1 kohm. The clock is stopped and the
* flip-flop held in reset, as before RUN.
RS    vmid  in   1k
VCLK  clks  0    0
RCLK  clks  clk  200
VRST  rsts  0    0
RRST  rsts  rstb 1k
XDUT  in vmid clk rstb 0 0 0 bs qb int vdd vdd 0  lulvox_core
CBS   bs    0  20f
CQB   qb    0  20f

.control
set num_threads=1

* ---------------------------------------------------------------- final value
op
set final_plot = $curplot
if v(vmid) < 0.2 * v(vdd)
  echo "error: no VMID operating point"
  quit 1
end

* ---------------------------------------------------------------- ramp
tran 10n 30u

* ---------------------------------------------------------------- data
* The operating point rides along as constant columns, because the post
* script judges settling against it and the op plot has no time scale.
let vdd_final  = {$final_plot}.v(vdd) + 0 * v(vmid)
let vmid_final = {$final_plot}.v(vmid) + 0 * v(vmid)
let bal_final  = {$final_plot}.v(xdut.bal) + 0 * v(vmid)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata startup.data v(vmid) v(xdut.bal) vdd_final vmid_final bal_final

* ---------------------------------------------------------------- run cost
rusage all
.endc
.end
