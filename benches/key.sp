secmask key bench: whole macro with the controller, reset to done

.include $ROOT/circuits/secmask_top.sp
.include $ROOT/benches/secmask_logic.inc
.model secmask_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/secmask_cosim.vvp"] delay=100p

* supplies and reference, both supplies ramped from 0 in 1 us
* the reference current is drawn from the analog supply, so it counts in the power figure
Vanalog analog_source 0 pwl(0 0 1u {vdd})
Ranalog analog_source vdda 1
Vlogic logic_source 0 pwl(0 0 1u {vddd})
Rlogic logic_source vddd 1
Ireference vdda ibias 1u

* clock and reset
* clock edge n at 1 us + n x 100 ns after the reset release at 1.03 us, so with the two
* clocks of the reset synchroniser the search starts at clock 18 and done rises at clock 248
Vclock clock_source 0 pulse(0 {vddd} 0 200p 200p 49.8n 100n)
Rclock clock_source clock_in 100
Xclock_driver clk clock_in vddd 0 sg13g2_buf_1
Vreset reset_source 0 pwl(0 0 1030n 0 1031n {vddd})
Rreset reset_source rst_n 1k

* controller
Xlogic clk rst_n dec row0 row1 row2 row3 col0 col1 col2 col3 read eq ref sign
+ trim0 trim1 trim2 trim3 trim4 trim5 centre en cal_done done cal_error
+ code0 code1 code2 code3 code4 code5 plus0 plus1 plus2 plus3 minus0 minus1 minus2 minus3 key0 key1 key2 key3 key4 key5
+ key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 stable0 stable1
+ stable2 stable3 stable4 stable5 stable6 stable7 stable8 stable9 stable10 stable11
+ stable12 stable13 stable14 stable15 vddd 0 secmask_logic

* macro
Xtop vdda vddd 0 ibias clk row0 row1 row2 row3 col0 col1 col2 col3 read eq
+ ref sign trim0 trim1 trim2 trim3 trim4 trim5 centre en dec secmask_top

.control
save cal_done done cal_error code0 code1 code2 code3 code4 code5
+ plus0 plus1 plus2 plus3 minus0 minus1 minus2 minus3 xtop.vx
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ stable0 stable1 stable2 stable3 stable4 stable5 stable6 stable7
+ stable8 stable9 stable10 stable11 stable12 stable13 stable14 stable15
+ xtop.outl xtop.outr vdda i(vanalog)
* a 2 ns step limit, because a 5 ns limit let a slow die stop at 22 us
tran 5n 26.2u 0 2n

let difference = v(xtop.outl) - v(xtop.outr)

let release_time = 1030n
let period = 100n
let end_time = 26.1u

* calibration clocks, counted on cal_done from the reset release
let cal_time = -1
meas tran cal_time when v(cal_done)=0.6 rise=1
if cal_time lt 0
  echo "error: cal_done never rose"
  quit 1
end
let cal_clocks = ceil((cal_time - release_time) / period)
echo "cal_clocks = $&cal_clocks"

* clock edge that raised cal_done; bit b, step s has its edge at reference + (1 + 10 b + s) periods
let reference = 1u + period * floor((cal_time - 1u) / period + 0.01)

let level = -1
meas tran level find v(done) at=$&end_time
if level lt 0.6
  echo "error: done is not asserted at the end of the run"
  quit 1
end

* calibrated code and its error flag
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let level = -1
  meas tran level find v(code$bit) at=$&end_time
  if level lt 0
    echo "error: code$bit not measured"
    quit 1
  end
  let trim_code = trim_code + weight * (level gt 0.6)
  let weight = 2 * weight
end
echo "trim_code = $&trim_code"
let level = -1
meas tran level find v(cal_error) at=$&end_time
if level lt 0
  echo "error: cal_error not measured"
  quit 1
end
let cal_error_flag = level gt 0.6
echo "cal_error = $&cal_error_flag"

* masking steps of both reference searches
foreach sign plus minus
  let found_step = 0
  let weight = 1
  foreach bit 0 1 2 3
    let level = -1
    meas tran level find v($sign$bit) at=$&end_time
    if level lt 0
      echo "error: $sign$bit not measured"
      quit 1
    end
    let found_step = found_step + weight * (level gt 0.6)
    let weight = 2 * weight
  end
  echo "mask_step_$sign = $&found_step"
end

* start-up of bias and regulator: VX when the search starts at clock 18, against its final value
let search_time = 1u + 18 * period + 49n
let vx_search = -1
let vx_final = -1
meas tran vx_search find v(xtop.vx) at=$&search_time
meas tran vx_final find v(xtop.vx) at=$&end_time
if vx_search lt 0 or vx_final lt 0
  echo "error: VX not measured"
  quit 1
end
let vx_error_mv = 1000 * (vx_search - vx_final)
echo "vx_error_mv = $&vx_error_mv"

* per bit: array difference just before the decisions at c + 6 and c, then key and stable
let bit_index = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let first_time = reference + period * (3 + 10 * bit_index) + 49n
  let key_time = reference + period * (9 + 10 * bit_index) + 49n
  let first_mv = -1e9
  let difference_mv = -1e9
  meas tran first_mv find difference at=$&first_time
  meas tran difference_mv find difference at=$&key_time
  let key_level = -1
  let stable_level = -1
  meas tran key_level find v(key$bit) at=$&end_time
  meas tran stable_level find v(stable$bit) at=$&end_time
  if first_mv lt -1e8 or difference_mv lt -1e8 or key_level lt 0 or stable_level lt 0
    echo "error: bit$bit not measured"
    quit 1
  end
  let first_mv = 1000 * first_mv
  let difference_mv = 1000 * difference_mv
  let key_bit = key_level gt 0.6
  let stable_bit = stable_level gt 0.6
  echo "bit{$bit}_first_mv = $&first_mv"
  echo "bit{$bit}_difference_mv = $&difference_mv"
  echo "bit{$bit}_key = $&key_bit"
  echo "bit{$bit}_stable = $&stable_bit"
  let bit_index = bit_index + 1
end

* analog supply power over the 16 bits of reads
let read_start = reference + period
let read_end = read_start + 160 * period
let supply_power = -v(vdda) * i(vanalog)
let analog_power = -1
meas tran analog_power avg supply_power from=$&read_start to=$&read_end
if analog_power lt 0
  echo "error: analog power not measured"
  quit 1
end
let analog_power_uw = 1e6 * analog_power
echo "analog_power_uw = $&analog_power_uw"
* analysis time and time points, for the run time of the sign-off run
rusage time accept rejected
.endc

.end
