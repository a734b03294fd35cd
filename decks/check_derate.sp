* KELD derate check deck {{DECK}}
* ---------------------------------------------------------------------------
* check_derate.sp  Reference-point delays for the derate check
* ---------------------------------------------------------------------------
* keld check derates runs this deck on a cell's fresh netlist and on each
* aged netlist that the check writes from its own stress labels, and compares
* the delay ratios with the derate files. The deck is written for the check
* alone, with its own meas lines, and shares no template with the
* characterisation, so that a fault in a characterisation template cannot
* agree with itself.
.lib "{{MODEL_LIB}}" tt
.include "{{NETLIST}}"
.temp {{TEMP}}

* ---------------------------------------------------------------------------
* Supplies, stimulus, holds and loads
* ---------------------------------------------------------------------------
* One source on every input and one capacitor on every output, each set by
* every point with alter and read back. An output with an enable point has
* a switch to a hold source that is closed in the operating point and opens
* before the enabling edge.
VPWR VPWR 0 {{VDD}}
VGND VGND 0 0
{{INPUT_SOURCES}}
{{OUTPUT_LOADS}}
{{HOLD_ELEMENTS}}
XDUT {{PORTS}} {{CELL}}
.model keld_hold sw vt=0.5 vh=0 ron=1k roff=1e15

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Point list
* ---------------------------------------------------------------------------
* Each list ends in a sentinel 0, because ngspice refuses to index a
* one-entry vector. p_arc indexes the deck's arcs, p_related and p_output
* the cell's inputs and outputs, p_hold is 1 for an enable point, and each
* p_level list gives an input's level before the edge.
compose p_slew     values {{SLEWS}} 0
compose p_load     values {{LOADS}} 0
compose p_arc      values {{ARCS}} 0
compose p_related  values {{RELATED}} 0
compose p_output   values {{OUTPUTS}} 0
compose p_in_rise  values {{INPUT_RISES}} 0
compose p_out_rise values {{OUTPUT_RISES}} 0
compose p_hold     values {{HOLDS}} 0
{{LEVEL_LISTS}}
let n_points = {{N_POINTS}}
let k = 0

* Edge definition: a straight ramp from 0% to 100% whose 20% to 80% time is
* the slew, starting after the pre-roll; delays from 50% to 50%, output
* transitions from 20% to 80%
let vdd           = {{VDD}}
let trip          = 0.5*vdd
let slew_low      = 0.2*vdd
let slew_high     = 0.8*vdd
let t_edge        = {{PREROLL}}
let release_from  = {{RELEASE_FROM}}
let release_to    = {{RELEASE_TO}}
let settle_target = {{SETTLE_SHARE}}*vdd

while k < n_points
  let slew_now   = p_slew[k]
  let ramp       = slew_now/0.6
  let out_rise   = p_out_rise[k]
  let rail_end   = out_rise*vdd
  let hold_level = vdd - rail_end
  if p_in_rise[k] > 0.5
    set in_dir = rise
  else
    set in_dir = fall
  end
  if out_rise > 0.5
    set out_dir = rise
    let tran_from = slew_low
    let tran_to   = slew_high
  else
    set out_dir = fall
    let tran_from = slew_high
    let tran_to   = slew_low
  end

  * nodes of the arc
{{SELECT_NODES}}

  * inputs: the related pin ramps, every other input holds its level
{{INPUT_ALTER}}

  * loads and holds: the reference load on the arc's output, none elsewhere
{{OUTPUT_ALTER}}

  * delay, start and end levels, time points and transition, kept across
  * the transients
  let res = 0*vector(5)

  * The step is fixed by the ramp. The window doubles while the output
  * misses its final rail at the end, at most {{MAX_RUNS}} runs, and the
  * target is half the limit that the lines are held to, because ngspice
  * prints six digits.
  let step   = ramp/{{STEP_DIVISOR}}
  let window = {{WINDOW}}
  let runs   = 0
  let again  = 1
  while again > 0.5
    let stop      = t_edge + ramp + window
    let settle_at = stop - step
    let planned   = stop/step
    if planned > {{MAX_TIME_POINTS}}
      echo "Error: KELD point $&k plans $&planned time points, over the limit of {{MAX_TIME_POINTS}}"
      quit
    end
    let runs  = runs + 1
    let again = 0

    * The transient starts from its own operating point, the state before
    * the edge, and the output is read just before the ramp and at the end
    tran $&step $&stop 0 $&step
    meas tran v_start find v($out_node) at=$&t_edge
    meas tran v_settle find v($out_node) at=$&settle_at
    let res[1] = v_start
    let res[2] = v_settle
    let res[3] = res[3] + length(time)
    if abs(v_settle - rail_end) > settle_target
      if runs < {{MAX_RUNS}}
        let window = 2*window
        let again  = 1
      end
    end
    if again < 0.5
      meas tran delay trig v($in_node) val=$&trip $in_dir=1 targ v($out_node) val=$&trip $out_dir=1
      let res[0] = delay
      meas tran transition trig v($out_node) val=$&tran_from $out_dir=1 targ v($out_node) val=$&tran_to $out_dir=1
      let res[4] = transition
    end
    destroy all
  end

  let delay_now   = res[0]
  let start_now   = res[1]
  let settle_now  = res[2]
  let time_points = res[3]
  let tran_now    = res[4]
  echo "KELD point=$&k arc=$arc_word edge=$out_dir slew_s=$&slew_read delay_s=$&delay_now transition_s=$&tran_now start_v=$&start_now settle_v=$&settle_now step_s=$&step window_s=$&window runs=$&runs time_points=$&time_points{{READ_FIELDS}}"
  destroy all
  let k = k + 1
end
quit
.endc
.end
