secmask calibration bench: search with the controller, then read thresholds by bisection

.include $ROOT/benches/secmask_logic.inc
.model secmask_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/secmask_cosim.vvp"] delay=100p

* array output as seen by the switch block, from the array bench at tt
* the array's own output is nearer 2 MOhm. A quarter of that still holds the input kick through
* the 1.3 ns decision, and lets the input settle to the probe within the 255 ns before it.
.param common_mode=0.2
.param source_resistance=500k
.param array_capacitance=15f

* supplies
Vanalog analog_source 0 {vdd}
Ranalog analog_source vdda 1
Vlogic logic_source 0 {vddd}
Rlogic logic_source vddd 1

* clock and reset
* clock edge n at 200 ns + n x 100 ns after the reset release at 230 ns
Vclock clock_source 0 pulse(0 {vddd} 0 200p 200p 49.8n 100n)
Rclock clock_source clock_in 100
Xclock_driver clk clock_in vddd 0 sg13g2_buf_1
Vreset reset_source 0 pwl(0 0 230n 0 231n {vddd})
Rreset reset_source rst_n 1k

* array thevenin model; the control script moves the two half sources
Vcommon common 0 {common_mode}
Vhalf_left left_source common 0
Vhalf_right common right_source 0
Rleft left_source outl {source_resistance}
Rright right_source outr {source_resistance}
Cleft outl 0 {array_capacitance}
Cright outr 0 {array_capacitance}

* controller
Xlogic clk rst_n dec row0 row1 row2 row3 col0 col1 col2 col3 read eq
+ trim0 trim1 trim2 trim3 trim4 trim5 centre en cal_done done cal_error
+ code0 code1 code2 code3 code4 code5 key0 key1 key2 key3 key4 key5
+ key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 stable0 stable1
+ stable2 stable3 stable4 stable5 stable6 stable7 stable8 stable9 stable10 stable11
+ stable12 stable13 stable14 stable15 vddd 0 secmask_logic

* switch block and comparator with the top's wire estimates
Xswitches outl outr inp inn read eq vdda 0 secmask_switches
Xcomparator inp inn clk en trim0 trim1 trim2 trim3 trim4 trim5 centre dec vdda 0 secmask_comparator
Cwire_outl outl 0 4f
Cwire_outr outr 0 4f
Cwire_inp inp 0 2f
Cwire_inn inn 0 2f

.control
save vddd cal_done dec inp inn code0 code1 code2 code3 code4 code5

* the controller reads its bits after cal_done at clock 46, each with decisions at c + 6,
* c - 6 and c. The run pauses after every decision, takes its level from dec, narrows that
* code's interval and sets the differential input for the next decision. d_cosim does not
* survive a reset, so the whole measurement is one transient.
* Each interval is narrowed at the input actually seen 1 ns before the decision.
let period = 100n
let reference = 200n + 46 * period
* vector(n) counts up from 0, so the intervals start from a zeroed copy
let lower = 0 * vector(3) - 0.05
let upper = 0 * vector(3) + 0.05
let steps = 3 * vector(3) + 2

let stop_time = reference + 10n
stop when time > $&stop_time
tran 2n 21.2u

let last = length(time) - 1
if v(cal_done)[last] lt 0.6
  echo "error: cal_done is not asserted at clock 46"
  quit 1
end
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let trim_code = trim_code + weight * (v(code$bit)[last] gt 0.6)
  let weight = 2 * weight
end
echo "trim_code = $&trim_code"

let bit_index = 0
while bit_index lt 12
  let code_index = 0
  while code_index lt 3
    let probe = (lower[code_index] + upper[code_index]) / 2
    let half = probe / 2
    alter vhalf_left dc=$&half
    alter vhalf_right dc=$&half
    let evaluate_time = reference + period * (1 + 10 * bit_index + steps[code_index]) + 49n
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
    let seen = v(inp)[index] - v(inn)[index]
    if level gt 0.5
      let upper[code_index] = min(upper[code_index], seen)
    else
      let lower[code_index] = max(lower[code_index], seen)
    end
    let code_index = code_index + 1
  end
  let bit_index = bit_index + 1
end

* thresholds at c + 6, c - 6 and c; an interval left at a bound means the search ran out of range
let threshold = 500 * (lower + upper)
let threshold_plus_mv = threshold[0]
let threshold_minus_mv = threshold[1]
let residual_mv = threshold[2]
let width = 1000 * (upper - lower)
let widest_mv = vecmax(width)
echo "interval_mv = $&widest_mv"
if widest_mv gt 0.5 or vecmin(width) lt 0
  echo "error: a threshold interval did not narrow to 0.5 mV"
  quit 1
end
echo "threshold_plus_mv = $&threshold_plus_mv"
echo "threshold_minus_mv = $&threshold_minus_mv"
if abs(threshold_plus_mv) gt 49 or abs(threshold_minus_mv) gt 49 or abs(residual_mv) gt 49
  echo "error: a threshold lies outside +-50 mV"
  quit 1
end
let mask_plus_mv = threshold_plus_mv - residual_mv
let mask_minus_mv = residual_mv - threshold_minus_mv
echo "residual_mv = $&residual_mv"
echo "mask_mv = $&mask_plus_mv"
echo "mask_mv = $&mask_minus_mv"
rusage totaltime
.endc

.end
