* KELD PMOS sweep deck {{DECK}}
* ---------------------------------------------------------------------------
* pfet_sweep.sp  Saturation current of pfet_01v8_hvt against gate voltage
* ---------------------------------------------------------------------------
* Every device has its source and bulk on the supply and its drain on its
* own 0 V source, so that |VDS| is VDD at every point and the drain source
* reads the device's current alone. The gate falls from VDD to 0 in one DC
* sweep shared by all devices.
.lib "{{MODEL_LIB}}" tt
.temp {{TEMP}}

* ---------------------------------------------------------------------------
* Supplies and devices
* ---------------------------------------------------------------------------
VSUP  sup  0 {{VDD}}
VGATE gate 0 {{VDD}}
{{DEVICES}}

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------
dc vgate {{VDD}} 0 -{{STEP}}
let n_points  = {{N_POINTS}}
let n_swept   = length(v(gate))
if n_swept ne n_points
  echo "Error: KELD sweep holds $&n_swept points, planned $&n_points"
  quit
end

* Sizes read back from the device instances, as the model library scales
* them. ngspice names each BSIM4 instance after its subcircuit line. Each
* vector holds a spare last entry, because ngspice refuses to index a
* one-entry vector.
let w_read = vector({{N_DEVICES}} + 1)
let l_read = vector({{N_DEVICES}} + 1)
{{SIZE_READS}}

* ---------------------------------------------------------------------------
* Result lines
* ---------------------------------------------------------------------------
* One line a device and gate voltage: |VGS| and |VDS| from the node
* voltages, and the current that leaves the drain, positive for a
* conducting PMOS.
foreach dev {{DEVICE_NUMBERS}}
  let slot    = $dev - 1
  let w_now   = w_read[slot]
  let l_now   = l_read[slot]
  let current = i(vdrain$dev)
  let k = 0
  while k < n_points
    let vgs_now = v(sup)[k] - v(gate)[k]
    let vds_now = v(sup)[k] - v(drain$dev)[k]
    let id_now  = current[k]
    echo "KELD device=$dev point=$&k vgs_v=$&vgs_now vds_v=$&vds_now id_a=$&id_now w_m=$&w_now l_m=$&l_now"
    let k = k + 1
  end
end
quit
.endc
.end
