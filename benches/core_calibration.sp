secmask core calibration bench: clocked offset search and read thresholds of the switch block and comparator

* array source at this corner, picked by the corner's supply {vdd} (tt 1.20 V, slow 1.08 V, fast 1.32 V)
* The common mode is equalize_cm_mv of the calibration bench in the sign-off run of commit 75a0fdd
* (170 to 179 mV at tt, 252 to 261 at slow, 77 to 84 at fast, schematic). The resistance is
* tau_balanced_ns over the 21 to 23 fF of an array output, from the array bench of that run at tt
* (13.5 to 46.0 ns) and of make crossings on commit 416d807 at slow (14.9 to 43.4 ns) and fast
* (13.3 to 26.7 ns), the values that the model bench takes. A crossing at another supply takes
* the values of the corner with that supply.
.param common_mode = {vdd < 1.14 ? 0.255 : (vdd > 1.26 ? 0.080 : 0.175)}
.param source_resistance = {vdd < 1.14 ? 1.4e6 : (vdd > 1.26 ? 1.0e6 : 1.2e6)}

* supplies
Vanalog analog_source 0 {vdd}
Ranalog analog_source vdda 10
Canalog vdda 0 1p
Vlogic logic_source 0 {vddd}
Rlogic logic_source vddd 10
Clogic vddd 0 1p

* array source; both halves are set to half the difference
Vcommon common 0 {common_mode}
Vhalf_left source_left common 0
Vhalf_right common source_right 0
Rsource_left source_left outl {source_resistance}
Rsource_right source_right outr {source_resistance}
Csource_left outl 0 15f
Csource_right outr 0 15f

* clock, low from 0.5 ns, through a kit buffer
Vclock clock_source 0 pulse({vddd} 0 0.5n 100p 100p 49.9n 100n)
Rclock clock_source clock_in 100
Xdrive_clock clk clock_in vddd 0 sg13g2_buf_1

* modes, enable, trim and centre through kit buffers, set by the control script
Vread read_source 0 0
Vequalize equalize_source 0 {vddd}
Vreference reference_source 0 0
Vsign sign_source 0 0
Venable enable_source 0 0
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source 0 0
Vtrim5 trim5_source 0 {vddd}
Vcentre centre_source 0 0
Rread read_source read_in 1k
Requalize equalize_source equalize_in 1k
Rreference reference_source reference_in 1k
Rsign sign_source sign_in 1k
Renable enable_source enable_in 1k
Rtrim0 trim0_source trim0_in 1k
Rtrim1 trim1_source trim1_in 1k
Rtrim2 trim2_source trim2_in 1k
Rtrim3 trim3_source trim3_in 1k
Rtrim4 trim4_source trim4_in 1k
Rtrim5 trim5_source trim5_in 1k
Rcentre centre_source centre_in 1k
Xdrive_read read read_in vddd 0 sg13g2_buf_1
Xdrive_equalize eq equalize_in vddd 0 sg13g2_buf_1
Xdrive_reference ref reference_in vddd 0 sg13g2_buf_1
Xdrive_sign sign sign_in vddd 0 sg13g2_buf_1
Xdrive_enable en enable_in vddd 0 sg13g2_buf_1
Xdrive_trim0 trim0 trim0_in vddd 0 sg13g2_buf_1
Xdrive_trim1 trim1 trim1_in vddd 0 sg13g2_buf_1
Xdrive_trim2 trim2 trim2_in vddd 0 sg13g2_buf_1
Xdrive_trim3 trim3 trim3_in vddd 0 sg13g2_buf_1
Xdrive_trim4 trim4 trim4_in vddd 0 sg13g2_buf_1
Xdrive_trim5 trim5 trim5_in vddd 0 sg13g2_buf_1
Xdrive_centre centre centre_in vddd 0 sg13g2_buf_1

* bench reference, 1 uA into four diode units like those of the bias block
Ireference vdda ibias 1u
Xreference_diode0 ibias ibias 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference_diode1 ibias ibias 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference_diode2 ibias ibias 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference_diode3 ibias ibias 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* devices under test, with the top's wire estimates between the blocks
Xswitches outl outr inp inn read eq ref sign clk en ibias vdda 0 secmask_switches
Xcomparator inp inn clk en trim0 trim1 trim2 trim3 trim4 trim5 centre dec vdda 0 secmask_comparator
Cwire_outl outl 0 4f
Cwire_outr outr 0 4f
Cwire_inp inp 0 2f
Cwire_inn inn 0 2f
Cload_dec dec 0 2f

.control
set num_threads=1

* vectors that outlive an analysis are made before the first one, in the constant plot
let logic_high = 0
let supply = 0
let half_supply = 0
let period = 100n
let clock = 0
let fall_time = 0
let rise_time = 0
let stop_time = 0
let last = 0
let stage = 0
let code_now = 0
let level = 0
let weight = 0
let decision = -1
let level_decision = -1
let margin = -1
let latch_decision = -1
let seen = 1
let decision_ns = 0
let slowest_decision_ns = 0
let decisions = 0
let found = 0
let trial = 0
let trial_weight = 0
let vote = 0
let votes = 0 * vector(5)
let majority = 0
let search_first_disagree = 0
let index = 0
let fraction = 0
let trim_code = -1
let codes = vector(3)
let thresholds = vector(3)
let widths = vector(3)
let target = 0
let step_guess = 0.001
let guess = 0
let span = 0
let halvings = 0
let tries = 0
let edge = 1
let ones = 0
let low = 0
let high = 0
let count = 0
let probe = 0
let shift = 0
let code_applied = -1
let half = 0
let equalize_cm_mv = 0
let source_common_mode_mv = 0
let source_resistance_mohm = 0

save v(dec) v(inp) v(inn) v(vdda) v(vddd) v(xcomparator.latch_left) v(xcomparator.latch_right)

* One transient runs the whole bench, paused 0.5 ns after every rising clock edge, where the
* controller's flops move. The clock falls at 0.5 ns + k x 100 ns and the comparator evaluates
* while it is low. DEC is read at each pause, since its latch holds it through the reset phase,
* and the lines for the next clock are set with alter, which takes effect on resume.

* clocks 0 and 1 are the controller's clocks 16 and 17, at code 32 in equalize mode with comp_en low
let clock = 1
let stop_time = 51n + clock * period
stop when time ge $&stop_time
* Steps of up to 5 ns in the quiet phases cost little accuracy, since the clock edges and the
* switching lines set the steps. A tt die gave the same code and thresholds at 2.5 ns.
tran 5n 50u 0 5n
let last = length(time) - 1
if time[last] lt stop_time - 1p
  echo "error: the transient ended before clock $&clock"
  quit 1
end

* levels and the equalize-mode common mode at the operating point
let logic_high = v(vddd)[0]
let supply = v(vdda)[0]
let half_supply = supply / 2
if logic_high lt 0.5 | half_supply lt 0.25
  echo "error: supplies missing from the operating point"
  quit 1
end
let equalize_cm_mv = 500 * (v(inp)[0] + v(inn)[0])
let source_common_mode_mv = 1000 * @vcommon[dc]
let source_resistance_mohm = 1e-6 * @rsource_left[resistance]
echo "source_common_mode_mv = $&source_common_mode_mv"
echo "source_resistance_mohm = $&source_resistance_mohm"
echo "equalize_cm_mv = $&equalize_cm_mv"

* offset search in equalize mode, centring unit out, MSB first
* comp_en rises with the first trial, so its first decision is the only one after rest. Each trial
* takes five decisions on consecutive clocks and keeps its bit on a majority of 1.
alter venable dc = $&logic_high
let clock = 2
let found = 0
let trial = 0
let trial_weight = 32
while trial_weight ge 1
  let code_now = found + trial_weight
  let weight = 1
  foreach bit 0 1 2 3 4 5
    let level = logic_high * (floor(code_now / weight) - 2 * floor(code_now / (2 * weight)))
    alter vtrim$bit dc = $&level
    let weight = 2 * weight
  end

  let ones = 0
  let vote = 0
  while vote lt 5
    let fall_time = 0.5n + clock * period
    let rise_time = fall_time + 50n
    let stop_time = rise_time + 0.5n
    delete all
    stop when time ge $&stop_time
    resume
    let last = length(time) - 1
    if time[last] lt stop_time - 1p
      echo "error: the transient ended before clock $&clock"
      quit 1
    end

    let spread = v(xcomparator.latch_left) - v(xcomparator.latch_right)
    let before = time lt rise_time
    let index = floor(mean(before) * length(before) + 0.5) - 1
    let margin = spread[index]
    let latch_decision = margin gt 0
    let level_decision = v(dec)[last]
    let decision = level_decision gt half_supply
    if abs(margin) lt half_supply | abs(level_decision - half_supply) lt 0.3 * supply | latch_decision ne decision
      echo "error: no decision in the search at code $&code_now, clock $&clock, latch $&margin V, DEC $&level_decision V"
      quit 1
    end
    let undecided = time * (time ge fall_time) * (time lt rise_time) * (abs(spread) lt half_supply)
    let decision_ns = 1e9 * (vecmax(undecided) - fall_time)
    if decision_ns gt slowest_decision_ns
      let slowest_decision_ns = decision_ns
    end
    let decisions = decisions + 1

    let votes[vote] = decision
    let ones = ones + decision
    let vote = vote + 1
    let clock = clock + 1
  end

  let majority = ones ge 3
  echo search trial $&trial code $&code_now: $&votes
  if votes[0] ne majority
    let search_first_disagree = search_first_disagree + 1
  end
  if majority eq 1
    let found = code_now
  end
  let trial_weight = trial_weight / 2
  let trial = trial + 1
end
let trim_code = found

* analysis time and time points of the search
rusage time accept rejected

* read thresholds at c, c + 1 and c - 1, with the centring unit in as the controller reads
* Each is a bisection of the input seen as the clock falls, before the hold opens. A span
* in which every decision came out alike is followed by one of twice its width beside it,
* with one more halving, at most four times. Leakage at fast puts the seen input some 35 uV
* off the source difference, so each probe is aimed by the shift of the decision before it.
* Each probe runs as a read of the controller, whose decision follows an evaluation at the same
* code on the clock before. comp_en stays low through one clock in equalize mode, where the
* probe's difference is set, then read mode starts with the code set and comp_en high for two
* evaluations, of which the second is the decision. The controller starts evaluating one clock
* later in read mode; the threshold is judged on the input held as the evaluation starts, so the
* source's settling does not enter it, and the probe keeps three clocks.
alter vcentre dc = $&logic_high
let codes[0] = trim_code
let codes[1] = min(trim_code + 1, 63)
let codes[2] = max(trim_code - 1, 0)
let target = 0
while target lt 3
  let code_now = codes[target]
  if target eq 0
    let guess = 0
    let span = 0.004
    let halvings = 7
  else
    let guess = thresholds[0] + step_guess * (code_now - trim_code)
    let span = 0.001
    let halvings = 5
  end

  let tries = 0
  let edge = 1
  while edge ne 0 and tries lt 5
    let low = guess - span
    let high = guess + span
    let count = 0
    let ones = 0
    while count lt halvings + tries
      let probe = (low + high) / 2 - shift
      let half = probe / 2

      * equalize clock, then two evaluations in read mode
      let stage = 0
      while stage lt 3
        if stage eq 0
          alter vhalf_left dc = $&half
          alter vhalf_right dc = $&half
          alter venable dc = 0
          alter vread dc = 0
          alter vequalize dc = $&logic_high
        end
        if stage eq 1
          alter vequalize dc = 0
          alter vread dc = $&logic_high
          let weight = 1
          foreach bit 0 1 2 3 4 5
            let level = logic_high * (floor(code_now / weight) - 2 * floor(code_now / (2 * weight)))
            alter vtrim$bit dc = $&level
            let weight = 2 * weight
          end
          alter venable dc = $&logic_high
        end
        let fall_time = 0.5n + clock * period
        let rise_time = fall_time + 50n
        let stop_time = rise_time + 0.5n
        delete all
        stop when time ge $&stop_time
        resume
        let last = length(time) - 1
        if time[last] lt stop_time - 1p
          echo "error: the transient ended before clock $&clock"
          quit 1
        end
        let clock = clock + 1
        let stage = stage + 1
      end

      let spread = v(xcomparator.latch_left) - v(xcomparator.latch_right)
      let before = time lt rise_time
      let index = floor(mean(before) * length(before) + 0.5) - 1
      let margin = spread[index]
      let latch_decision = margin gt 0
      let level_decision = v(dec)[last]
      let decision = level_decision gt half_supply
      let difference = v(inp) - v(inn)
      let before = time lt fall_time
      let index = floor(mean(before) * length(before) + 0.5) - 1
      let fraction = (fall_time - time[index]) / (time[index + 1] - time[index])
      let seen = difference[index] + fraction * (difference[index + 1] - difference[index])
      if abs(margin) lt half_supply | abs(level_decision - half_supply) lt 0.3 * supply | latch_decision ne decision | abs(seen) gt 0.5
        echo "error: no decision at code $&code_now with $&probe V, latch $&margin V, DEC $&level_decision V"
        quit 1
      end
      let undecided = time * (time ge fall_time) * (time lt rise_time) * (abs(spread) lt half_supply)
      let decision_ns = 1e9 * (vecmax(undecided) - fall_time)
      if decision_ns gt slowest_decision_ns
        let slowest_decision_ns = decision_ns
      end
      let decisions = decisions + 1
      * The trim lines of a new code switch half a clock before its first evaluation and move
      * the seen input by up to 0.7 mV, so that decision's shift does not aim the next probe.
      if code_now eq code_applied
        let shift = seen - probe
      end
      let code_applied = code_now

      if decision eq 1
        let ones = ones + 1
        let high = min(high, seen)
      else
        let low = max(low, seen)
      end
      let count = count + 1
    end
    let edge = 0
    if ones eq 0
      let edge = 1
    end
    if ones eq halvings + tries
      let edge = -1
    end
    let guess = guess + 3 * span * edge
    let span = span * (1 + abs(edge))
    let tries = tries + 1
  end
  if edge ne 0
    echo "error: threshold at code $&code_now outside its span"
    quit 1
  end

  let thresholds[target] = (low + high) / 2
  let widths[target] = high - low
  if widths[target] gt 1e-4 | widths[target] lt 0
    echo "error: bisection at code $&code_now did not narrow to 0.1 mV"
    quit 1
  end
  if target eq 1 and codes[1] ne trim_code
    let step_guess = (thresholds[1] - thresholds[0]) / (codes[1] - trim_code)
  end
  let target = target + 1
end

* figures
let residual_mv = 1000 * thresholds[0]
let trim_step_mv = 1000 * (thresholds[1] - thresholds[2]) / (codes[1] - codes[2])
if trim_step_mv le 0
  echo "error: trim step of $&trim_step_mv mV at code $&trim_code"
  quit 1
end
let residual_steps = residual_mv / trim_step_mv
let code_offset = trim_code - 31.5
let threshold_above_mv = 1000 * thresholds[1]
let threshold_below_mv = 1000 * thresholds[2]
let interval_mv = 1000 * vecmax(widths)
if trim_code lt 0 | trim_code gt 63 | abs(residual_mv) gt 100 | abs(threshold_above_mv) gt 100 | abs(threshold_below_mv) gt 100
  echo "error: a figure is missing"
  quit 1
end
echo "residual_mv = $&residual_mv"
echo "trim_code = $&trim_code"
echo "trim_step_mv = $&trim_step_mv"
echo "residual_steps = $&residual_steps"
echo "code_offset = $&code_offset"
echo "threshold_above_mv = $&threshold_above_mv"
echo "threshold_below_mv = $&threshold_below_mv"
echo "interval_mv = $&interval_mv"
echo "slowest_decision_ns = $&slowest_decision_ns"
echo "decisions = $&decisions"
echo "search_first_disagree = $&search_first_disagree"
rusage all
.endc

.end
