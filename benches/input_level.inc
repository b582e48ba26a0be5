* ----------------------------------------------------------------------------
* input_level.inc    VIN set to VMID + xfs FS from an operating point
* ----------------------------------------------------------------------------

.control

* ---------------------------------------------------------------- rest level
* Behind a coupling capacitor IN rests at VMID with no current in Rb. The
* first point runs with VIN at a guess, whose current through Rb pulls VMID,
* so the rest level is taken again with VIN on VMID.
op
if v(vmid) < 0.1 * v(vdd)
  echo "error: no VMID operating point"
  quit 1
end
let vin_dc = v(vmid)
alter vin dc = vin_dc
op
set vmid_rest = $&v(vmid)
let vin_dc = v(vmid) + v(xfsn) * v(vdd) * 10 / 22
alter vin dc = vin_dc

* ---------------------------------------------------------------- applied level
* The DC input now pulls VMID through Rb, which a coupled input would not do.
* The log shows the input against the rest level and against the moved pin.
* Vectors of one operating point are gone at the next, so the rest level
* rides in a variable and VIN is read back from its source.
op
let input_fs = (@vin[dc] - $vmid_rest) / (v(vdd) * 10 / 22)
let input_pin_fs = (@vin[dc] - v(vmid)) / (v(vdd) * 10 / 22)
print v(xfsn) input_fs input_pin_fs
.endc
