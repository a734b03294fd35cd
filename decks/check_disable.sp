* KELD disable check deck {{DECK}}
* ---------------------------------------------------------------------------
* check_disable.sp  Direct three_state_disable delays for the own check
* ---------------------------------------------------------------------------
* keld check disable compares the written three_state_disable tables, fresh
* and aged, with the delays that this deck measures. The deck is written for
* the check alone, with its own meas lines, and shares no template with the
* characterisation, so that a fault in a characterisation template cannot
* agree with itself.
.lib "{{MODEL_LIB}}" tt
.include "{{NETLIST}}"
.temp {{TEMP}}

* ---------------------------------------------------------------------------
* Supplies, stimulus and load
* ---------------------------------------------------------------------------
* Every point sets the enable ramp, the data level, the rail of the pull
* resistor and the load with alter and reads each back.
VPWR  VPWR  0 {{VDD}}
VGND  VGND  0 0
VEN   {{RELATED}} 0 PWL(0 0 1e-10 0 2e-10 {{VDD}})
VDATA {{DATA}} 0 DC 0
VPULL pull 0 DC 0
RPULL {{OUT}} pull 10k
XDUT  {{PORTS}} {{CELL}}
CLOAD {{OUT}} 0 1e-15

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Point list
* ---------------------------------------------------------------------------
* Each list ends in a sentinel 0, because ngspice refuses to index a
* one-entry vector. p_data is the data input's level and p_pull the rail of
* the pull resistor (1 VDD, 0 ground).
compose p_slew values {{SLEWS}} 0
compose p_load values {{LOADS}} 0
compose p_data values {{DATA_LEVELS}} 0
compose p_pull values {{PULLS}} 0
let n_points = {{N_POINTS}}
let k = 0

* Edge definition
let vdd     = {{VDD}}
let swing   = 0.1*vdd
let trip    = 0.5*vdd
let r_pull  = @rpull[resistance]
let t_start = 1e-10

while k < n_points
  let slew_now = p_slew[k]
  let load_now = p_load[k]
  let data_now = p_data[k]*vdd
  let pull_now = p_pull[k]*vdd

  * straight ramp whose 20% to 80% time is the slew
  let ramp  = slew_now/0.6
  let pw    = vector(6)
  let pw[0] = 0
  let pw[1] = 0
  let pw[2] = t_start
  let pw[3] = 0
  let pw[4] = t_start + ramp
  let pw[5] = vdd
  alter @ven[pwl] = pw
  alter @vdata[dc] = data_now
  alter @vpull[dc] = pull_now
  alter @cload[capacitance] = load_now

  * read back
  let pw_read   = @ven[pwl]
  let slew_read = (pw_read[4] - pw_read[2])*0.6
  let high_read = pw_read[5]
  let data_read = @vdata[dc]
  let pull_read = @vpull[dc]
  let load_read = @cload[capacitance]

  * The step is the shorter of the ramp and the pull resistor's RC with the
  * load alone (tau), over 50. The crossing is read by linear interpolation,
  * whose error on an exponential is under step^2/(8 tau), at most 5e-5 tau,
  * while Z takes at least 0.1 tau to move 10% of VDD: 0.05% of the RC part
  * of the delay, and 2.6 fs on a 10 ps delay (tau 52 ps), inside the 0.2%
  * bound of 20 fs. The cell's own capacitance only lengthens tau.
  let tau       = r_pull*load_now
  let step_edge = tau
  if ramp < step_edge
    let step_edge = ramp
  end
  let step = step_edge/50

  * window: the ramp, 500 ps for the driver to turn off and two RCs of the load
  let stop    = t_start + ramp + 5e-10 + 2*tau
  let read_at = t_start - step
  let planned = stop/step
  if planned > {{MAX_TIME_POINTS}}
    echo "Error: KELD point $&k plans $&planned time points, over the limit of {{MAX_TIME_POINTS}}"
    quit
  end

  * Z starts at its DC operating point with the resistor in place, and the
  * 10% is taken from that level, read just before the ramp
  tran $&step $&stop 0 $&step
  meas tran driven find v({{OUT}}) at=$&read_at
  if pull_now > trip
    set edge_word = rise
    let target = driven + swing
    meas tran delay trig v({{RELATED}}) val=$&trip rise=1 targ v({{OUT}}) val=$&target rise=1
  else
    set edge_word = fall
    let target = driven - swing
    meas tran delay trig v({{RELATED}}) val=$&trip rise=1 targ v({{OUT}}) val=$&target fall=1
  end
  let time_points = length(time)
  echo "KELD arc={{ARC}} point=$&k edge=$edge_word slew_s=$&slew_read high_v=$&high_read load_f=$&load_read data_v=$&data_read pull_v=$&pull_read step_s=$&step time_points=$&time_points delay_s=$&delay driven_v=$&driven"
  destroy all
  let k = k + 1
end
quit
.endc
.end
