* secmask comparator bench: switch block in read mode and comparator, thresholds against trim code

.param common_level=0.2

* supplies
Vswitch_supply switch_supply 0 {vdd}
Rswitch_supply switch_supply vdda_switch 10
Vcomparator_supply comparator_supply 0 {vdd}
Rcomparator_supply comparator_supply vdda_comparator 10
Vlogic_supply logic_supply 0 {vddd}
Rlogic_supply logic_supply vddd 10
* decoupling on every supply
Cswitch_supply vdda_switch 0 1p
Ccomparator_supply vdda_comparator 0 1p
Clogic_supply vddd 0 1p

* array stand-in: thevenin source per side with the array's output resistance and capacitance
Vcommon common 0 {common_level}
Vhalf_left source_left common dc 0 ac 1
Vhalf_right source_right common dc 0
Rsource_left source_left OUTL 750k
Rsource_right source_right OUTR 750k
Csource_left OUTL 0 16f
Csource_right OUTR 0 16f
Cwire_outl OUTL 0 4f
Cwire_outr OUTR 0 4f
Cwire_inp INP 0 2f
Cwire_inn INN 0 2f

* clock, low from 0.5 ns for 50 ns in every 100 ns
Vclock clock_source 0 pulse({vdd} 0 0.5n 100p 100p 49.9n 100n)
Rclock clock_source CLK 100

* mode, enable, trim and centre, code 32 until altered
Vread read_source 0 {vddd}
Vequalize equalize_source 0 0
Venable enable_source 0 {vddd}
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source 0 0
Vtrim5 trim5_source 0 {vddd}
Vcentre centre_source 0 0
Rread read_source read_in 1k
Requalize equalize_source equalize_in 1k
Renable enable_source enable_in 1k
Rtrim0 trim0_source trim0_in 1k
Rtrim1 trim1_source trim1_in 1k
Rtrim2 trim2_source trim2_in 1k
Rtrim3 trim3_source trim3_in 1k
Rtrim4 trim4_source trim4_in 1k
Rtrim5 trim5_source trim5_in 1k
Rcentre centre_source centre_in 1k
Xdrive_read READ read_in vddd 0 sg13g2_buf_1
Xdrive_equalize EQ equalize_in vddd 0 sg13g2_buf_1
Xdrive_enable EN enable_in vddd 0 sg13g2_buf_1
Xdrive_trim0 TRIM0 trim0_in vddd 0 sg13g2_buf_1
Xdrive_trim1 TRIM1 trim1_in vddd 0 sg13g2_buf_1
Xdrive_trim2 TRIM2 trim2_in vddd 0 sg13g2_buf_1
Xdrive_trim3 TRIM3 trim3_in vddd 0 sg13g2_buf_1
Xdrive_trim4 TRIM4 trim4_in vddd 0 sg13g2_buf_1
Xdrive_trim5 TRIM5 trim5_in vddd 0 sg13g2_buf_1
Xdrive_centre CENTRE centre_in vddd 0 sg13g2_buf_1

* devices under test
Xswitches OUTL OUTR INP INN READ EQ vdda_switch 0 secmask_switches
Xcomparator INP INN CLK EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CENTRE DEC vdda_comparator 0 secmask_comparator
Cload_dec DEC 0 2f

* the output latch starts every run at 0, so a decision of 1 is seen as an edge of DEC
.ic v(xcomparator.hold)=0

.control
set num_threads=1

* vectors that outlive an analysis are made before the first one, in the constant plot
let logic_high = 0
let supply = 0
let half_supply = 0
let input_cap_ff = 0
let failures = 0
let c = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0
let bit6 = 0
let level = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let level4 = 0
let level5 = 0
let level6 = 0
let low = 0
let high = 0
let middle = 0
let half = 0
let minus_half = 0
let decision = -1
let margin = -1
let threshold0 = 0
let threshold6 = 0
let threshold12 = 0
let threshold28 = 0
let threshold32 = 0
let threshold36 = 0
let threshold51 = 0
let threshold57 = 0
let threshold63 = 0
let threshold96 = 0
let shorted_code0 = -1
let shorted_code63 = -1
let clock_fall = -1
let decision_rise = -1
let supply_current = 1
let end_index = 0
let threshold_cm_low_mv = 0
let threshold_cm_high_mv = 0
let guess = 0
let span = 0
let steps = 0
let count = 0
let resolution = 0
let shown = 0

save v(logic_supply) v(comparator_supply) v(DEC) v(CLK) v(OUTL) v(xcomparator.latch_left) v(xcomparator.latch_right) i(Vcomparator_supply) v(source_left)

* levels and input capacitance in reset, read mode
op
let logic_high = v(logic_supply)
let supply = v(comparator_supply)
let half_supply = supply/2
ac lin 1 1meg 1meg
let admittance = (v(source_left) - v(OUTL))/(750e3*v(OUTL))
* the bench's 16 fF source, 4 fF output wire and 2 fF input wire are taken off
let input_cap_ff = 1e15*imag(admittance)/(2*pi*1e6) - 22
echo "input_cap_ff = $&input_cap_ff"

* threshold by bisection of the input difference, 11 halvings of a span around a guess
* the step is held to 20 ps, because a longer one can stall the transient when the latch regenerates
* a code above 63 has the centring unit in, so 96 is code 32 with the centring unit
* code 32 comes first, over +-80 mV, and places the guess of every later code at 1.15 mV a code
foreach code 32 32 0 63 6 12 28 36 51 57 96
  let c = $code
  let bit0 = c - 2*floor(c/2)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit4 = floor(c/16) - 2*floor(c/32)
  let bit5 = floor(c/32) - 2*floor(c/64)
  let bit6 = floor(c/64)
  let level0 = bit0*logic_high
  let level1 = bit1*logic_high
  let level2 = bit2*logic_high
  let level3 = bit3*logic_high
  let level4 = bit4*logic_high
  let level5 = bit5*logic_high
  let level6 = bit6*logic_high
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  alter vtrim5 dc = $&level5
  alter vcentre dc = $&level6
  if steps eq 0
    let guess = 0
    let span = 0.08
  else
    let guess = threshold32/1000 + (c - 32 - 63.5*bit6)*1.15e-3
    let span = 0.012
  end
  let low = guess - span
  let high = guess + span
  let resolution = span/1024
  let count = 0
  while count lt 11
    let middle = (low + high)/2
    let half = middle/2
    let minus_half = -half
    alter vhalf_left dc = $&half
    alter vhalf_right dc = $&minus_half
    tran 20p 4.6n
    let decision = -1
    let margin = -1
    let spread = v(xcomparator.latch_left) - v(xcomparator.latch_right)
    meas tran decision find v(DEC) at=4.5n
    meas tran margin find spread at=4.5n
    if decision lt 0
      let failures = failures + 1
    end
    if abs(margin) lt half_supply
      let failures = failures + 1
    end
    if decision gt half_supply
      let high = middle
    else
      let low = middle
    end
    let count = count + 1
  end
  if high gt guess + span - resolution | low lt guess - span + resolution
    echo "error: threshold of code $code outside the bisection span"
    let failures = failures + 1
  end
  let threshold$code = 500*(low + high)
  let shown = threshold$code
  echo "code $code threshold $&shown mV"
  let steps = steps + count
end
if failures gt 0
  echo "error: $&failures failed decisions in the bisection"
  quit 1
end

let threshold_code0_mv = threshold0
let threshold_code32_mv = threshold32
let threshold_code63_mv = threshold63
let step_mv = (threshold36 - threshold28)/8
let step_low_mv = (threshold12 - threshold6)/6
let step_high_mv = (threshold57 - threshold51)/6
let centre_mv = threshold96 - threshold32
echo "threshold_code0_mv = $&threshold_code0_mv"
echo "threshold_code32_mv = $&threshold_code32_mv"
echo "threshold_code63_mv = $&threshold_code63_mv"
echo "step_mv = $&step_mv"
echo "step_low_mv = $&step_low_mv"
echo "step_high_mv = $&step_high_mv"
echo "centre_mv = $&centre_mv"

* shorted inputs in equalize mode at codes 0 and 63
alter vhalf_left dc = 0
alter vhalf_right dc = 0
alter vcentre dc = 0
alter vread dc = 0
alter vequalize dc = $&logic_high
foreach code 0 63
  let level = $code*logic_high/63
  alter vtrim0 dc = $&level
  alter vtrim1 dc = $&level
  alter vtrim2 dc = $&level
  alter vtrim3 dc = $&level
  alter vtrim4 dc = $&level
  alter vtrim5 dc = $&level
  tran 20p 4.6n
  let decision = -1
  let margin = -1
  let spread = v(xcomparator.latch_left) - v(xcomparator.latch_right)
  meas tran decision find v(DEC) at=4.5n
  meas tran margin find spread at=4.5n
  if decision lt 0 | abs(margin) lt half_supply
    echo "error: no decision with shorted inputs at code $code"
    quit 1
  end
  let shorted_code$code = decision gt half_supply
end
echo "shorted_code0 = $&shorted_code0"
echo "shorted_code63 = $&shorted_code63"

* decision time at 0.1 mV above the code 32 threshold, read mode
alter vequalize dc = 0
alter vread dc = $&logic_high
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = $&logic_high
let half = (threshold32 + 0.1)/2000
let minus_half = -half
alter vhalf_left dc = $&half
alter vhalf_right dc = $&minus_half
tran 20p 10n
let clock_fall = -1
let decision_rise = -1
meas tran clock_fall when v(CLK)=$&half_supply fall=1
meas tran decision_rise when v(DEC)=$&half_supply rise=1
if clock_fall lt 0 | decision_rise lt 0
  echo "error: no decision edge at 0.1 mV"
  quit 1
end
let decision_ns = 1e9*(decision_rise - clock_fall)
echo "decision_ns = $&decision_ns"

* supply power over one clock period, 5 mV above the code 32 threshold
let half = (threshold32 + 5)/2000
let minus_half = -half
alter vhalf_left dc = $&half
alter vhalf_right dc = $&minus_half
tran 20p 100.5n
let supply_current = 1
meas tran supply_current avg i(Vcomparator_supply) from=0.5n to=100.5n
if supply_current gt 0
  echo "error: the supply current measure failed"
  quit 1
end
let comparator_power_uw = -1e6*supply*supply_current
echo "comparator_power_uw = $&comparator_power_uw"

* threshold at code 32 at the ends of the input common-mode range, 12 halvings of +-25 mV
foreach common 0.05 0.45
  alter vcommon dc = $common
  let guess = threshold32/1000
  let span = 0.025
  let low = guess - span
  let high = guess + span
  let resolution = span/2048
  let count = 0
  while count lt 12
    let middle = (low + high)/2
    let half = middle/2
    let minus_half = -half
    alter vhalf_left dc = $&half
    alter vhalf_right dc = $&minus_half
    tran 20p 4.6n
    let decision = -1
    let margin = -1
    let spread = v(xcomparator.latch_left) - v(xcomparator.latch_right)
    meas tran decision find v(DEC) at=4.5n
    meas tran margin find spread at=4.5n
    if decision lt 0 | abs(margin) lt half_supply
      echo "error: no decision at common mode $common"
      quit 1
    end
    if decision gt half_supply
      let high = middle
    else
      let low = middle
    end
    let count = count + 1
  end
  if high gt guess + span - resolution | low lt guess - span + resolution
    echo "error: threshold at common mode $common outside the bisection span"
    quit 1
  end
  if end_index eq 0
    let threshold_cm_low_mv = 500*(low + high)
  else
    let threshold_cm_high_mv = 500*(low + high)
  end
  let end_index = end_index + 1
end
echo "threshold_cm_low_mv = $&threshold_cm_low_mv"
echo "threshold_cm_high_mv = $&threshold_cm_high_mv"
.endc

.end
