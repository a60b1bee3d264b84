secmask controller through d_cosim, smoke run

.param vddd=1.2
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/benches/secmask_logic.inc
.model secmask_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/secmask_cosim.vvp"] delay=100p

* supplies and bench sources
vddd vddd 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 320n 0 321n {vddd})
rrst rst_source rst_n 1k

* decisions for code 45 with one dissenting vote per trial, then four read bits
vdec dec_source 0 pwl(
+ 0n 0 1900n 0 1901n {vddd} 2000n {vddd} 2001n 0 2100n 0
+ 2101n {vddd} 2400n {vddd} 2401n 0 2500n 0 2501n {vddd} 2600n {vddd}
+ 2601n 0 2900n 0 2901n {vddd} 3000n {vddd} 3001n 0 3100n 0
+ 3101n {vddd} 3500n {vddd} 3501n 0 3600n 0 3601n {vddd} 3900n {vddd}
+ 3901n 0 4000n 0 4001n {vddd} 4100n {vddd} 4101n 0 4400n 0
+ 4401n {vddd} 4500n {vddd} 4501n 0 4600n 0 4601n {vddd} 6200n {vddd}
+ 6201n 0 7500n 0 7501n {vddd} 8200n {vddd} 8201n 0 8500n 0
+ 8501n {vddd} 8800n {vddd} 8801n 0
+ )
rdec dec_source dec 1k

xlogic clk rst_n dec row0 row1 row2 row3 col0 col1 col2 col3 read eq
+ trim0 trim1 trim2 trim3 trim4 trim5 centre en cal_done done cal_error
+ code0 code1 code2 code3 code4 code5 key0 key1 key2 key3 key4 key5
+ key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 stable0 stable1
+ stable2 stable3 stable4 stable5 stable6 stable7 stable8 stable9 stable10 stable11
+ stable12 stable13 stable14 stable15 vddd 0 secmask_logic

* pin loads
cload_row0 row0 0 20f
cload_row1 row1 0 20f
cload_row2 row2 0 20f
cload_row3 row3 0 20f
cload_col0 col0 0 20f
cload_col1 col1 0 20f
cload_col2 col2 0 20f
cload_col3 col3 0 20f
cload_read read 0 20f
cload_eq eq 0 20f
cload_trim0 trim0 0 10f
cload_trim1 trim1 0 10f
cload_trim2 trim2 0 10f
cload_trim3 trim3 0 10f
cload_trim4 trim4 0 10f
cload_trim5 trim5 0 10f
cload_centre centre 0 10f
cload_en en 0 10f

.control
save clk cal_done trim0 trim1 trim2 trim3 trim4 trim5 en centre
+ code0 code1 code2 code3 code4 code5 cal_error done
+ key0 key1 key2 key3 stable0 stable1 stable2 stable3
tran 0.5n 8.9u

* a failed meas leaves the vector untouched, so each one is preset to -1 and checked
let failures = 0
let end_time = 8.85u

* clock n starts at the rising edge at 250 ns + n x 100 ns
let cal_time = -1
meas tran cal_time when v(cal_done)=0.6 rise=1
if cal_time lt 0
  let failures = failures + 1
end
let cal_clock = floor((cal_time - 250n) / 100n)
echo "cal_done_clock = $&cal_clock"

* calibrated code
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let level = -1
  meas tran level find v(code$bit) at=$&end_time
  if level lt 0
    let failures = failures + 1
  end
  let trim_code = trim_code + weight * (level gt 0.6)
  let weight = 2 * weight
end
echo "trim_code = $&trim_code"

* trim pins and comp_en in the decision clocks of bit 0
foreach clock 49 52 55
  let sample_time = 250n + 100n * $clock + 75n
  let pin_code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    let level = -1
    meas tran level find v(trim$bit) at=$&sample_time
    if level lt 0
      let failures = failures + 1
    end
    let pin_code = pin_code + weight * (level gt 0.6)
    let weight = 2 * weight
  end
  let level = -1
  meas tran level find v(en) at=$&sample_time
  if level lt 0
    let failures = failures + 1
  end
  let enable = level gt 0.6
  echo "clock$clock trim_pins = $&pin_code en = $&enable"
end

* key and stable of the bits read
foreach bit 0 1 2 3
  let key_level = -1
  let stable_level = -1
  meas tran key_level find v(key$bit) at=$&end_time
  meas tran stable_level find v(stable$bit) at=$&end_time
  if key_level lt 0 or stable_level lt 0
    let failures = failures + 1
  end
  let key_bit = key_level gt 0.6
  let stable_bit = stable_level gt 0.6
  echo "bit$bit key = $&key_bit stable = $&stable_bit"
end

let level = -1
meas tran level find v(cal_error) at=$&end_time
if level lt 0
  let failures = failures + 1
end
let error_flag = level gt 0.6
echo "cal_error = $&error_flag"
echo "meas_failures = $&failures"
rusage totaltime
.endc
.end
