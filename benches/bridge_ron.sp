Lulvox bridge switch on-resistance at the mean load current
* ----------------------------------------------------------------------------
* bridge_ron.sp    On-resistance of the P and N bridge switches
* ----------------------------------------------------------------------------

.include ../spice/lulvox_bridge.sp

.param iload = 1.2m

* ---------------------------------------------------------------- supplies
vddo      vddo      0         {vdd}

* ---------------------------------------------------------------- gates
* Diagonal A on with its gates at the rails, diagonal B off
vgpa      gpa       0         0
vgna      gna       0         0
vgpb      gpb       0         {vdd}
vgnb      gnb       0         {vdd}

* ---------------------------------------------------------------- bridge and load
xbridge   gpa gna gpb gnb outp outn vddo 0  lulvox_bridge
iload     outp      outn      {iload}

.control
set num_threads=1
op

* ---------------------------------------------------------------- figures
let ron_p = (v(vddo) - v(outp)) / @iload[dc]
let ron_n = v(outn) / @iload[dc]
let eff_bound = 100 * 470 / (470 + ron_p + ron_n)
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"
echo "eff_bound_pct = $&eff_bound"

* ---------------------------------------------------------------- run cost
rusage all
.endc

.end
