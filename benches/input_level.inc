* ----------------------------------------------------------------------------
* input_level.inc    VIN set to VMID + xfs FS from an operating point
* ----------------------------------------------------------------------------

.control

* ---------------------------------------------------------------- operating points
* The sequencer's RTL runs in Icarus, and libvvp runs once a process, so
* the first analysis that starts it must be the transient. A tf analysis
* solves the operating point without starting it, and the probe of
* lulvox_bench.inc returns v(vmid) as its transfer function. The bench's
* save list follows this file, because tf saves nothing outside it.
set num_threads=1

* ---------------------------------------------------------------- rest level
* Behind a coupling capacitor IN rests at VMID with no current in Rb. The
* first point runs with VIN at a guess, whose current through Rb pulls VMID,
* so the rest level is taken again with VIN on VMID.
let vdd_dc = @vdd[dc]
let xfs_dc = @vxfs[dc]
tf v(vmid_probe) vprobe
let vin_dc = transfer_function
if vin_dc < 0.1 * vdd_dc
  echo "error: no VMID operating point"
  quit 1
end
alter vin dc = vin_dc
tf v(vmid_probe) vprobe
set vmid_rest = $&transfer_function
let vin_dc = transfer_function + xfs_dc * vdd_dc * 10 / 22
alter vin dc = vin_dc

* ---------------------------------------------------------------- applied level
* The DC input now pulls VMID through Rb, which a coupled input would not do.
* The log shows the input against the rest level and against the moved pin.
* Vectors of one analysis are gone at the next, so the rest level rides in
* a variable and VIN is read back from its source.
tf v(vmid_probe) vprobe
let input_fs = (@vin[dc] - $vmid_rest) / (vdd_dc * 10 / 22)
let input_pin_fs = (@vin[dc] - transfer_function) / (vdd_dc * 10 / 22)
print xfs_dc input_fs input_pin_fs
.endc
