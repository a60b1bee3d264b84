* secmask comparator bench: switch block and comparator behind the array's source, thresholds, search, reference and power

.param common_mode=0.2

* supplies
Vswitch_supply switch_supply 0 {vdd}
Rswitch_supply switch_supply vdda_switch 10
Vcomparator_supply comparator_supply 0 {vdd}
Rcomparator_supply comparator_supply vdda_comparator 10
Vlogic_supply logic_supply 0 {vddd}
Rlogic_supply logic_supply vddd 10
Cswitch_supply vdda_switch 0 1p
Ccomparator_supply vdda_comparator 0 1p
Clogic_supply vddd 0 1p

* array thevenin source, 1.2 MOhm and 15 fF a side; both half sources are set to half the difference
Vcommon common 0 {common_mode}
Vhalf_left source_left common dc 0 ac 1
Vhalf_right common source_right dc 0
Rsource_left source_left OUTL 1.2meg
Rsource_right source_right OUTR 1.2meg
Csource_left OUTL 0 15f
Csource_right OUTR 0 15f

* wire estimates of the top
Cwire_outl OUTL 0 4f
Cwire_outr OUTR 0 4f
Cwire_inp INP 0 2f
Cwire_inn INN 0 2f

* clock, low from 0.5 ns for 50 ns in every 100 ns
Vclock clock_source 0 pulse({vddd} 0 0.5n 100p 100p 49.9n 100n)
Rclock clock_source clock_in 100
Xdrive_clock CLK clock_in vddd 0 sg13g2_buf_1

* modes, enable, trim and centre; read mode at code 32 until altered
Vread read_source 0 {vddd}
Vequalize equalize_source 0 0
Vreference reference_source 0 0
Vsign sign_source 0 0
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
Xdrive_read READ read_in vddd 0 sg13g2_buf_1
Xdrive_equalize EQ equalize_in vddd 0 sg13g2_buf_1
Xdrive_reference REF reference_in vddd 0 sg13g2_buf_1
Xdrive_sign SIGN sign_in vddd 0 sg13g2_buf_1
Xdrive_enable EN enable_in vddd 0 sg13g2_buf_1
Xdrive_trim0 TRIM0 trim0_in vddd 0 sg13g2_buf_1
Xdrive_trim1 TRIM1 trim1_in vddd 0 sg13g2_buf_1
Xdrive_trim2 TRIM2 trim2_in vddd 0 sg13g2_buf_1
Xdrive_trim3 TRIM3 trim3_in vddd 0 sg13g2_buf_1
Xdrive_trim4 TRIM4 trim4_in vddd 0 sg13g2_buf_1
Xdrive_trim5 TRIM5 trim5_in vddd 0 sg13g2_buf_1
Xdrive_centre CENTRE centre_in vddd 0 sg13g2_buf_1

* bench reference, 1 uA into four diode units like those of the bias block
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias 1u
Xreference_diode0 ibias ibias 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference_diode1 ibias ibias 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference_diode2 ibias ibias 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference_diode3 ibias ibias 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* devices under test
Xswitches OUTL OUTR INP INN READ EQ REF SIGN CLK EN ibias vdda_switch 0 secmask_switches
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
let failures = 0
let c = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0
let bit6 = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let level4 = 0
let level5 = 0
let level6 = 0
let low = 0
let high = 0
let probe = 0
let half = 0
let seen = 0
let guess = 0
let span = 0
let slope = 0
let halvings = 0
let count = 0
let decision = -1
let margin = -1
let measured = 0
let shown = 0
let threshold0 = 0
let threshold6 = 0
let threshold7 = 0
let threshold20 = 0
let threshold21 = 0
let threshold31 = 0
let threshold32 = 0
let threshold33 = 0
let threshold44 = 0
let threshold45 = 0
let threshold56 = 0
let threshold57 = 0
let threshold63 = 0
let threshold96 = 0
let residual_mv = 0
let shorted_code0 = -1
let shorted_code63 = -1
let flip_code = 0
let trial = 0
let weight = 0
let residual_code = 0
let item = 0
let input_capacitance_ff = 0
let vref_plus_mv = 0
let vref_minus_mv = 0
let common_plus = 0
let common_minus = 0
let common_equalize = 0
let clock_fall = -1
let decision_rise = -1
let current_switch = 1
let current_comparator = 1
let power_active = 0
let power_idle = 0
let hold_open = -1
let reservoir_connect = -1

save v(logic_supply) v(comparator_supply) v(DEC) v(CLK) v(INP) v(INN) v(OUTL) v(source_left)
+ v(xcomparator.latch_left) v(xcomparator.latch_right) i(Vcomparator_supply) i(Vswitch_supply)
+ v(xswitches.track) v(xcomparator.evaluate)

* levels, and the input capacitance in read mode while the inputs track
op
let logic_high = v(logic_supply)
let supply = v(comparator_supply)
let half_supply = supply/2
ac lin 1 1meg 1meg
let admittance = (v(source_left) - v(OUTL))/(1.2e6*v(OUTL))
* the bench's 15 fF source and the top's 4 fF and 2 fF wires are taken off
let input_capacitance_ff = 1e15*imag(admittance)/(2*pi*1e6) - 21
echo "input_capacitance_ff = $&input_capacitance_ff"

* reference mode between evaluations, against equalize mode
alter vread dc = 0
alter vreference dc = $&logic_high
alter vsign dc = $&logic_high
op
let vref_plus_mv = 1000*(v(INP) - v(INN))
let common_plus = (v(INP) + v(INN))/2
alter vsign dc = 0
op
let vref_minus_mv = 1000*(v(INN) - v(INP))
let common_minus = (v(INP) + v(INN))/2
alter vreference dc = 0
alter vequalize dc = $&logic_high
op
let common_equalize = (v(INP) + v(INN))/2
let shift_plus_mv = 1000*(common_plus - common_equalize)
let shift_minus_mv = 1000*(common_minus - common_equalize)
echo "vref_plus_mv = $&vref_plus_mv"
echo "vref_minus_mv = $&vref_minus_mv"
echo "reference_cm_shift_mv = $&shift_plus_mv"
echo "reference_cm_shift_mv = $&shift_minus_mv"

* shorted inputs in equalize mode at codes 0 and 63
* every decision is one evaluation from the operating point; the step is held to 20 ps,
* because a longer one stalls the transient when the latch regenerates
foreach code 0 63
  let level0 = $code*logic_high/63
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level0
  alter vtrim2 dc = $&level0
  alter vtrim3 dc = $&level0
  alter vtrim4 dc = $&level0
  alter vtrim5 dc = $&level0
  tran 20p 5n
  let decision = -1
  let margin = -1
  let spread = v(xcomparator.latch_left) - v(xcomparator.latch_right)
  meas tran decision find v(DEC) at=4.9n
  meas tran margin find spread at=4.9n
  if decision lt 0 | abs(margin) lt half_supply
    echo "error: no decision with shorted inputs at code $code"
    quit 1
  end
  let shorted_code$code = decision gt half_supply
end
echo "shorted_code0 = $&shorted_code0"
echo "shorted_code63 = $&shorted_code63"

* search in equalize mode as the controller runs it, MSB first, a bit kept on a decision of 1
let flip_code = 0
let weight = 32
while weight ge 1
  let trial = flip_code + weight
  let bit0 = trial - 2*floor(trial/2)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  let bit4 = floor(trial/16) - 2*floor(trial/32)
  let bit5 = floor(trial/32) - 2*floor(trial/64)
  let level0 = bit0*logic_high
  let level1 = bit1*logic_high
  let level2 = bit2*logic_high
  let level3 = bit3*logic_high
  let level4 = bit4*logic_high
  let level5 = bit5*logic_high
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  alter vtrim5 dc = $&level5
  tran 20p 5n
  let decision = -1
  let margin = -1
  let spread = v(xcomparator.latch_left) - v(xcomparator.latch_right)
  meas tran decision find v(DEC) at=4.9n
  meas tran margin find spread at=4.9n
  if decision lt 0 | abs(margin) lt half_supply
    echo "error: no decision in the search at code $&trial"
    quit 1
  end
  if decision gt half_supply
    let flip_code = trial
  end
  let weight = weight/2
end
echo "flip_code = $&flip_code"

* read-mode thresholds by bisection of the input seen 0.5 ns into the run, before the hold opens
* a code above 63 has the centring unit in, so 96 is code 32 with it and the last is the
* residual at the flip code. Code 32 comes first over +-25 mV, and the slope from codes 31
* to 33 places every later guess.
alter vequalize dc = 0
alter vread dc = $&logic_high
let residual_code = 64 + flip_code
set residual = "$&residual_code"
let slope = 1.2e-3
let item = 0
foreach code 32 33 31 44 45 20 21 56 57 6 7 63 0 96 $residual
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
  if c eq 32
    let guess = 0
    let span = 0.025
    let halvings = 12
  else
    let guess = threshold32/1000 + slope*(c - 32 - 63.5*bit6)
    let span = 0.001 + 0.25*abs(slope*(c - 32 - 63.5*bit6))
    let halvings = 10
  end
  let low = guess - span
  let high = guess + span
  let count = 0
  while count lt halvings
    let probe = (low + high)/2
    let half = probe/2
    alter vhalf_left dc = $&half
    alter vhalf_right dc = $&half
    tran 20p 5n
    let decision = -1
    let margin = -1
    let seen = 1
    let spread = v(xcomparator.latch_left) - v(xcomparator.latch_right)
    let difference = v(INP) - v(INN)
    meas tran decision find v(DEC) at=4.9n
    meas tran margin find spread at=4.9n
    meas tran seen find difference at=0.5n
    if decision lt 0 | abs(margin) lt half_supply | abs(seen) gt 0.5
      let failures = failures + 1
    end
    if decision gt half_supply
      let high = min(high, seen)
    else
      let low = max(low, seen)
    end
    let count = count + 1
  end
  if high gt guess + 0.999*span | low lt guess - 0.999*span | high - low gt span/100
    echo "error: threshold of code $code outside its bisection span"
    let failures = failures + 1
  end
  let measured = 500*(low + high)
  if item lt 14
    let threshold$code = measured
  else
    let residual_mv = measured
  end
  let item = item + 1
  echo "code $code threshold $&measured mV"
  if c eq 31
    let slope = (threshold33 - threshold31)/2000
  end
  if c eq 33
    let slope = (threshold33 - threshold32)/1000
  end
end
if failures gt 0
  echo "error: $&failures failed decisions in the bisection"
  quit 1
end

let threshold_code0_mv = threshold0
let threshold_code32_mv = threshold32
let threshold_code63_mv = threshold63
let step6 = threshold7 - threshold6
let step20 = threshold21 - threshold20
let step31 = threshold32 - threshold31
let step32 = threshold33 - threshold32
let step44 = threshold45 - threshold44
let step56 = threshold57 - threshold56
let steps = vector(6)
let steps[0] = step6
let steps[1] = step20
let steps[2] = step31
let steps[3] = step32
let steps[4] = step44
let steps[5] = step56
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let centre_step_mv = threshold96 - threshold32
echo "threshold_code0_mv = $&threshold_code0_mv"
echo "threshold_code32_mv = $&threshold_code32_mv"
echo "threshold_code63_mv = $&threshold_code63_mv"
echo "step_code6_mv = $&step6"
echo "step_code20_mv = $&step20"
echo "step_code31_mv = $&step31"
echo "step_code32_mv = $&step32"
echo "step_code44_mv = $&step44"
echo "step_code56_mv = $&step56"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "centre_step_mv = $&centre_step_mv"
echo "residual_mv = $&residual_mv"

* decision time at 0.1 mV above the code 32 threshold, from the clock pin to DEC
alter vcentre dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = $&logic_high
let half = (threshold32 + 0.1)/2000
alter vhalf_left dc = $&half
alter vhalf_right dc = $&half
tran 20p 25n
let clock_fall = -1
let decision_rise = -1
meas tran clock_fall when v(CLK)=$&half_supply fall=1
meas tran decision_rise when v(DEC)=$&half_supply rise=1
if clock_fall lt 0 | decision_rise lt 0
  echo "error: no decision within 25 ns at 0.1 mV"
  quit 1
end
let decision_time_ns = 1e9*(decision_rise - clock_fall)
echo "decision_time_ns = $&decision_time_ns"

* the hold must open before the reservoir connects
let hold_open = -1
let reservoir_connect = -1
meas tran hold_open when v(xswitches.track)=$&half_supply fall=1
meas tran reservoir_connect when v(xcomparator.evaluate)=$&half_supply rise=1
if hold_open lt 0 | reservoir_connect lt 0
  echo "error: no hold or evaluate edge"
  quit 1
end
let hold_lead_ns = 1e9*(reservoir_connect - hold_open)
echo "hold_lead_ns = $&hold_lead_ns"

* supply power of both blocks over one clock period with a decision and one without,
* 5 mV above the code 32 threshold, scaled to one decision per 333 ns
let half = (threshold32 + 5)/2000
alter vhalf_left dc = $&half
alter vhalf_right dc = $&half
foreach enable 1 0
  let level0 = $enable*logic_high
  alter venable dc = $&level0
  tran 20p 100.5n
  let current_switch = 1
  let current_comparator = 1
  meas tran current_switch avg i(Vswitch_supply) from=0.5n to=100.5n
  meas tran current_comparator avg i(Vcomparator_supply) from=0.5n to=100.5n
  if current_switch gt 0 | current_comparator gt 0
    echo "error: a supply current measure failed"
    quit 1
  end
  if $enable eq 1
    let power_active = -supply*(current_switch + current_comparator)
  else
    let power_idle = -supply*(current_switch + current_comparator)
  end
end
let power_uw = 1e6*(power_idle + (power_active - power_idle)*100/333)
echo "power_uw = $&power_uw"
.endc

.end
