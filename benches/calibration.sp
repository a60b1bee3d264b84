secmask calibration bench: offset search and masking steps with the controller at one held address, then read thresholds by bisection

.include $ROOT/circuits/secmask_top.sp
* the blocks, for configurations that do not list every one of them as a cell
.include $ROOT/circuits/secmask_bias.sp
.include $ROOT/circuits/secmask_regulator.sp
.include $ROOT/circuits/secmask_array.sp
.include $ROOT/circuits/secmask_switches.sp
.include $ROOT/circuits/secmask_comparator.sp
.include $ROOT/benches/secmask_logic.inc
.model secmask_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/secmask_cosim.vvp"] delay=100p

* supplies and reference, both supplies ramped from 0 in 1 us as in the key bench
* The ramp also starts the run from a trivial operating point, which at slow with wcs
* resistors did not converge on some dies with the supplies on from the start.
Vanalog analog_source 0 pwl(0 0 1u {vdd})
Ranalog analog_source vdda 1
Vlogic logic_source 0 pwl(0 0 1u {vddd})
Rlogic logic_source vddd 1
Ireference vdda ibias 1u

* clock and reset
* clock edge n at 1 us + n x 100 ns after the reset release at 1.03 us, so with the two
* clocks of the reset synchroniser the search starts at clock 18 and cal_done rises at clock 88
Vclock clock_source 0 pulse(0 {vddd} 0 200p 200p 49.8n 100n)
Rclock clock_source clock_in 100
Xclock_driver clk clock_in vddd 0 sg13g2_buf_1
Vreset reset_source 0 pwl(0 0 1030n 0 1031n {vddd})
Rreset reset_source rst_n 1k

* controller
* its row and column outputs end on a load, because the bench holds one address
Xlogic clk rst_n dec logic_row0 logic_row1 logic_row2 logic_row3 logic_col0 logic_col1 logic_col2 logic_col3
+ read eq ref sign trim0 trim1 trim2 trim3 trim4 trim5 centre en cal_done done cal_error
+ code0 code1 code2 code3 code4 code5 plus0 plus1 plus2 plus3 minus0 minus1 minus2 minus3
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ stable0 stable1 stable2 stable3 stable4 stable5 stable6 stable7
+ stable8 stable9 stable10 stable11 stable12 stable13 stable14 stable15 vddd 0 secmask_logic
Cload_row0 logic_row0 0 5f
Cload_row1 logic_row1 0 5f
Cload_row2 logic_row2 0 5f
Cload_row3 logic_row3 0 5f
Cload_col0 logic_col0 0 5f
Cload_col1 logic_col1 0 5f
Cload_col2 logic_col2 0 5f
Cload_col3 logic_col3 0 5f

* macro with bias, regulator, array, switch block and comparator
* Mismatch is drawn per device in netlist order. Every device up to and including the macro
* stands in the same order as in the key bench, so a sample here is the same die as there.
Xtop vdda vddd 0 ibias clk row0 row1 row2 row3 col0 col1 col2 col3 read eq
+ ref sign trim0 trim1 trim2 trim3 trim4 trim5 centre en dec secmask_top

* address 0 held
* The lines never switch here, so each is tied through 1 kOhm to the logic supply or to ground;
* kit buffers would add 32 devices that cost run time and do nothing.
Rhold_row0 logic_source row0 1k
Rhold_row1 row1 0 1k
Rhold_row2 row2 0 1k
Rhold_row3 row3 0 1k
Rhold_column0 logic_source col0 1k
Rhold_column1 col1 0 1k
Rhold_column2 col2 0 1k
Rhold_column3 col3 0 1k

* current difference that the control script sets, added to one output and taken from the other
* a top-level element on a net named xtop.outl joins the flattened net inside the macro
Idelta_left 0 xtop.outl 0
Idelta_right xtop.outr 0 0

.control
save vdda vddd cal_done cal_error dec xtop.inp xtop.inn code0 code1 code2 code3 code4 code5
+ plus0 plus1 plus2 plus3 minus0 minus1 minus2 minus3
+ xtop.xcomparator.evaluate
+ @n.xtop.xarray.xleft0_0.nsg13_lv_pmos[ids] @n.xtop.xarray.xright0_0.nsg13_lv_pmos[ids]

let period = 100n
let reference = 1u + 88 * period
let stop_time = reference + 10n
stop when time > $&stop_time
* The input is interpolated at each decision, so the step between edges need not land on it.
* The step limit is 5 ns, as in the model and core calibration benches. At trtol 7
* (signoff/secmask.toml) a limit of 2 ns let slow sample 3 stop with a timestep collapse at
* 7.36 us, and 1, 3 and 5 ns took it through; 1 ns costs about an eighth more time, in steps
* between the edges where nothing moves.
tran 2n 20u 0 5n
* analysis time and time points up to the read phase
rusage time accept rejected

* search and reference phase
let last = length(time) - 1
if v(cal_done)[last] lt 0.6
  echo "error: cal_done is not asserted at clock 88"
  quit 1
end
let trim_code = 0
let mask_step_plus = 0
let mask_step_minus = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let trim_code = trim_code + weight * (v(code$bit)[last] gt 0.6)
  let weight = 2 * weight
end
let weight = 1
foreach bit 0 1 2 3
  let mask_step_plus = mask_step_plus + weight * (v(plus$bit)[last] gt 0.6)
  let mask_step_minus = mask_step_minus + weight * (v(minus$bit)[last] gt 0.6)
  let weight = 2 * weight
end
let cal_error_level = v(cal_error)[last] / v(vddd)[last]
if cal_error_level gt 0.2 and cal_error_level lt 0.8
  echo "error: cal_error level $&cal_error_level at clock 88"
  quit 1
end
let cal_error_flag = cal_error_level gt 0.5
echo "trim_code = $&trim_code"
echo "mask_step_plus = $&mask_step_plus"
echo "mask_step_minus = $&mask_step_minus"
echo "cal_error = $&cal_error_flag"

* held cell currents at clock 88, in equalize mode with no bench difference
let left_ids = @n.xtop.xarray.xleft0_0.nsg13_lv_pmos[ids]
let right_ids = @n.xtop.xarray.xright0_0.nsg13_lv_pmos[ids]
let left_current = left_ids[last]
let right_current = right_ids[last]
if left_current lt 1n or right_current lt 1n or left_current gt 1u or right_current gt 1u
  echo "error: held cell currents $&left_current and $&right_current A"
  quit 1
end
let cell_left_na = 1e9 * left_current
let cell_right_na = 1e9 * right_current
echo "cell_current_na = $&cell_left_na"
echo "cell_current_na = $&cell_right_na"

* input common mode just before an evaluation: equalize mode in the search, reference mode in both searches
let common = (v(xtop.inp) + v(xtop.inn)) / 2
let probe_times = 1u + period * vector(3) * 20 + 42 * period + 49n
let probe_index = 0 * vector(3)
let index = 0
while index lt 3
  let before = time lt probe_times[index]
  let probe_index[index] = mean(before) * length(before) - 1
  let index = index + 1
end
let equalize_cm_mv = 1000 * common[probe_index[0]]
let reference_plus_shift_mv = 1000 * common[probe_index[1]] - equalize_cm_mv
let reference_minus_shift_mv = 1000 * common[probe_index[2]] - equalize_cm_mv
let difference = v(xtop.inp) - v(xtop.inn)
let vref_plus_mv = 1000 * difference[probe_index[1]]
let vref_minus_mv = -1000 * difference[probe_index[2]]
echo "vref_mv = $&vref_plus_mv"
echo "vref_mv = $&vref_minus_mv"
echo "equalize_cm_mv = $&equalize_cm_mv"
echo "reference_cm_shift_mv = $&reference_plus_shift_mv"
echo "reference_cm_shift_mv = $&reference_minus_shift_mv"

* held reference at the decision of the same two clocks
* It is read as evaluate rises, after the hold has opened and before the floating pair swings,
* because the pair's own swing reaches the held inputs through its gates within the evaluation.
let evaluate_level = v(xtop.xcomparator.evaluate) - 0.5 * v(vdda)
let held_reference_mv = 0 * vector(2)
let polarity = 1
let index = 0
while index lt 2
  let edge_time = probe_times[index + 1] + 1n
  let hold_time = -1
  meas tran hold_time when evaluate_level=0 rise=1 td=$&edge_time
  let latest_time = edge_time + 20n
  if hold_time lt edge_time or hold_time gt latest_time
    echo "error: the comparator did not evaluate after $&edge_time"
    quit 1
  end
  let held = -1
  meas tran held find difference at=$&hold_time
  if held eq -1
    echo "error: held reference not measured at $&hold_time"
    quit 1
  end
  let held_reference_mv[index] = 1000 * polarity * held
  let polarity = -1
  let index = index + 1
end
let held_plus_mv = held_reference_mv[0]
let held_minus_mv = held_reference_mv[1]
echo "held_reference_mv = $&held_plus_mv"
echo "held_reference_mv = $&held_minus_mv"

* The controller reads its bits after cal_done, each with decisions at c + k, c - k and c.
* Each bit gives one bisection step for each of the three thresholds, and the run ends once
* every interval is 0.5 mV wide and both its bounds have been moved by a decision, at the
* latest after ten bits, which the transient of 20 us holds.
* The run pauses after every decision, takes its level from dec, narrows that code's
* interval at the input actually seen at the decision and sets the bench current
* difference for the next one. d_cosim does not survive a reset, so this is one transient.
* The current for a wanted input comes from a straight-line fit of the inputs seen so far
* against the current that was set. Each of the three decisions has a line of its own once it
* has been seen, because the array settles further by the later decisions. With one shared
* line, a die with a 20 mV load offset saw each c + k probe about 4 % short of its aim, and that
* threshold narrowed from one side only.

* search limits and first brackets
* Every threshold must lie within the limits. The first brackets are 5 mV wide, around 0 for c
* and around the reference plus 0.5 mV for c + k and c - k, because the read step rounds k up.
let lower_limit = 0 * vector(3)
let upper_limit = 0 * vector(3)
let upper_limit[0] = 0.018
let lower_limit[1] = -0.018
let lower_limit[2] = -0.006
let upper_limit[2] = 0.006
let expected = 0 * vector(3)
let expected[0] = 1e-3 * (vref_plus_mv + 0.5)
let expected[1] = -1e-3 * (vref_minus_mv + 0.5)
let half_bracket = 2.5e-3
let outward = 0 * vector(3) + 2.5e-3
let lower = expected - half_bracket
let upper = expected + half_bracket
let code_index = 0
while code_index lt 3
  if lower[code_index] lt lower_limit[code_index]
    let lower[code_index] = lower_limit[code_index]
  end
  if upper[code_index] gt upper_limit[code_index]
    let upper[code_index] = upper_limit[code_index]
  end
  let code_index = code_index + 1
end
let lower_moved = 0 * vector(3)
let upper_moved = 0 * vector(3)
let steps = 3 * vector(3) + 2

* The first line starts from the held pair's own current difference at 1.2 mV/nA, the output
* resistance of the array bench at tt. At 1 mV/nA the first c - k probe of a tt die with a
* fitted gain of 1.18 mV/nA landed 2.6 mV beyond its aim and outside its bracket.
let count = 0
let sum_current = 0
let sum_seen = 0
let sum_current_squared = 0
let sum_product = 0
let slope = 1.2e6
let intercept = slope * (left_current - right_current)
let own_count = 0 * vector(3)
let own_current = 0 * vector(3)
let own_seen = 0 * vector(3)
let own_current_squared = 0 * vector(3)
let own_product = 0 * vector(3)
let own_slope = 0 * vector(3)
let own_fitted = 0 * vector(3)
let last_current = 0 * vector(3)
let last_seen = 0 * vector(3)

* each output keeps at least a fifth of its cell's current, so neither load is starved
let largest_raise = 1.6 * right_current
let largest_cut = 1.6 * left_current

let bit_index = 0
let decisions = 0
let narrowed = 0
while bit_index lt 10 and narrowed eq 0
  let code_index = 0
  while code_index lt 3 and narrowed eq 0

    * outward step for a bound that no decision has moved, doubled at each use on that code
    if upper[code_index] - lower[code_index] lt 1.01e-3
      if upper_moved[code_index] eq 0
        let upper[code_index] = upper[code_index] + outward[code_index]
        if upper[code_index] gt upper_limit[code_index]
          let upper[code_index] = upper_limit[code_index]
        end
        let outward[code_index] = 2 * outward[code_index]
      end
      if lower_moved[code_index] eq 0
        let lower[code_index] = lower[code_index] - outward[code_index]
        if lower[code_index] lt lower_limit[code_index]
          let lower[code_index] = lower_limit[code_index]
        end
        let outward[code_index] = 2 * outward[code_index]
      end
    end

    * bench current for the probe
    let probe = (lower[code_index] + upper[code_index]) / 2
    if own_count[code_index] gt 0
      let line_slope = slope
      if own_fitted[code_index] gt 0
        let line_slope = own_slope[code_index]
      end
      let delta = last_current[code_index] + (probe - last_seen[code_index]) / line_slope
    else
      let delta = (probe - intercept) / slope
    end
    if delta gt largest_raise
      let delta = largest_raise
    end
    if delta lt -largest_cut
      let delta = -largest_cut
    end
    let half = delta / 2
    alter idelta_left dc=$&half
    alter idelta_right dc=$&half
    let trim_edge = reference + period * (1 + 10 * bit_index + steps[code_index])

    * decision
    let evaluate_time = trim_edge + 49n
    let stop_time = evaluate_time + 46n
    delete all
    stop when time > $&stop_time
    resume
    let last = length(time) - 1
    let level = v(dec)[last] / v(vddd)[last]
    if level gt 0.2 and level lt 0.8
      echo "error: decision level $&level at $&stop_time"
      quit 1
    end
    let before = time lt evaluate_time
    let index = mean(before) * length(before) - 1
    let input = v(xtop.inp) - v(xtop.inn)
    let fraction = (evaluate_time - time[index]) / (time[index + 1] - time[index])
    let seen = input[index] + fraction * (input[index + 1] - input[index])

    * narrowing, and a bracket moved outward where the decision lies beyond a bound no decision has moved
    if level gt 0.5
      if seen lt upper[code_index]
        let upper[code_index] = seen
        let upper_moved[code_index] = 1
        if lower_moved[code_index] eq 0 and lower[code_index] ge seen
          let lower[code_index] = seen - outward[code_index]
          if lower[code_index] lt lower_limit[code_index]
            let lower[code_index] = lower_limit[code_index]
          end
        end
      end
    else
      if seen gt lower[code_index]
        let lower[code_index] = seen
        let lower_moved[code_index] = 1
        if upper_moved[code_index] eq 0 and upper[code_index] le seen
          let upper[code_index] = seen + outward[code_index]
          if upper[code_index] gt upper_limit[code_index]
            let upper[code_index] = upper_limit[code_index]
          end
        end
      end
    end
    let seen_mv = 1000 * seen
    let probe_mv = 1000 * probe
    let decided = level gt 0.5
    echo "read bit $&bit_index code $&code_index: probe $&probe_mv mV, seen $&seen_mv mV, decision $&decided"

    * shared line
    let count = count + 1
    let sum_current = sum_current + delta
    let sum_seen = sum_seen + seen
    let sum_current_squared = sum_current_squared + delta * delta
    let sum_product = sum_product + delta * seen
    let spread = count * sum_current_squared - sum_current * sum_current
    if count gt 1 and spread gt 1e-20 * count * count
      let fitted = (count * sum_product - sum_current * sum_seen) / spread
      if fitted gt 2e5 and fitted lt 2e7
        let slope = fitted
      end
    end
    let intercept = (sum_seen - slope * sum_current) / count

    * line of this code
    * It passes through the latest decision of the code, because its next probe lies a fraction of
    * a millivolt away, with the shared slope until it has a slope of its own. A line through the
    * mean of the points left every c + k probe of a tt die 0.1 to 0.16 mV short of its aim, so
    * that interval closed from its lower end only.
    let own_count[code_index] = own_count[code_index] + 1
    let own_current[code_index] = own_current[code_index] + delta
    let own_seen[code_index] = own_seen[code_index] + seen
    let own_current_squared[code_index] = own_current_squared[code_index] + delta * delta
    let own_product[code_index] = own_product[code_index] + delta * seen
    let points = own_count[code_index]
    let spread = points * own_current_squared[code_index] - own_current[code_index] * own_current[code_index]
    if points gt 1 and spread gt 1e-20 * points * points
      let fitted = (points * own_product[code_index] - own_current[code_index] * own_seen[code_index]) / spread
      if fitted gt 2e5 and fitted lt 2e7
        let own_slope[code_index] = fitted
        let own_fitted[code_index] = 1
      end
    end
    let last_current[code_index] = delta
    let last_seen[code_index] = seen
    let decisions = decisions + 1

    * done once every interval is narrow with both bounds moved, or one can widen no further
    let narrow = (upper - lower) lt 0.49e-3
    let complete = narrow * lower_moved * upper_moved
    let lower_stuck = (1 - lower_moved) * (lower le lower_limit)
    let upper_stuck = (1 - upper_moved) * (upper ge upper_limit)
    let stuck = narrow * (lower_stuck + upper_stuck)
    let narrowed = vecmin(complete) gt 0 or vecmax(stuck) gt 0
    let code_index = code_index + 1
  end
  let bit_index = bit_index + 1
end

* thresholds at c + k, c - k and c
* a bound that no decision moved means the threshold lies outside the search interval
let threshold = 500 * (lower + upper)
let threshold_plus_mv = threshold[0]
let threshold_minus_mv = threshold[1]
let residual_mv = threshold[2]
let width = 1000 * (upper - lower)
let widest_mv = vecmax(width)
let address_offset_mv = 1000 * intercept
let read_gain_mv_per_na = 1e-6 * slope
echo "address_offset_mv = $&address_offset_mv"
echo "read_gain_mv_per_na = $&read_gain_mv_per_na"
echo "interval_mv = $&widest_mv"
echo "read_bits = $&bit_index"
if vecmin(lower_moved * upper_moved) lt 1
  echo "error: a threshold lies outside its search interval"
  quit 1
end
if widest_mv gt 0.5 or vecmin(width) lt 0
  echo "error: a threshold interval did not narrow to 0.5 mV"
  quit 1
end
echo "threshold_plus_mv = $&threshold_plus_mv"
echo "threshold_minus_mv = $&threshold_minus_mv"
let mask_plus_mv = threshold_plus_mv - residual_mv
let mask_minus_mv = residual_mv - threshold_minus_mv
echo "residual_mv = $&residual_mv"
echo "mask_mv = $&mask_plus_mv"
echo "mask_mv = $&mask_minus_mv"

* mean input-referred trim step over c - k to c + k, and the comparator's own offset from mid-code
let read_step = floor((mask_step_plus + mask_step_minus + 2) / 2)
if read_step lt 1
  echo "error: read step of $&read_step codes"
  quit 1
end
let trim_step_mv = (threshold_plus_mv - threshold_minus_mv) / (2 * read_step)
let comparator_offset_mv = trim_step_mv * (31.5 - trim_code)
echo "read_step = $&read_step"
echo "trim_step_mv = $&trim_step_mv"
echo "comparator_offset_mv = $&comparator_offset_mv"
* analysis time and time points, for the run time of the sign-off run
rusage time accept rejected
.endc

.end
