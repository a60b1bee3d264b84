* secmask railed bit bench: macro top from a railed previous bit to an 11 mV opposite bit

.include ../circuits/secmask_top.sp

* drive currents into the array outputs, positive raises OUTL and lowers OUTR
* 45 nA against the 57 nA cell current puts the pair far past the load's current ratio of 3
.param start_drive=-45n bit_drive=1n

* supplies and reference
Vanalog_supply analog_supply 0 {vdd}
Ranalog_supply analog_supply vdda 10
Canalog_supply vdda 0 1p
Vlogic_supply logic_supply 0 {vddd}
Rlogic_supply logic_supply vddd 10
Clogic_supply vddd 0 1p
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias 1u

* clock, rising at 100 ns and every 100 ns after, so clock k of the bit rises at 100 ns + k*100 ns
Vclock clock_source 0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)
Rclock clock_source CLK 100

* address 0 throughout, the bit change is made by the drive currents at clock 0
Vrow0 row0_source 0 {vddd}
Vrow1 row1_source 0 0
Vrow2 row2_source 0 0
Vrow3 row3_source 0 0
Vcolumn0 column0_source 0 {vddd}
Vcolumn1 column1_source 0 0
Vcolumn2 column2_source 0 0
Vcolumn3 column3_source 0 0

* read mode for the previous bit, equalize for clock 0, read mode from clock 1
Vread read_source 0 pwl(0 {vddd} 100n {vddd} 100.1n 0 200n 0 200.1n {vddd})
Vequalize equalize_source 0 pwl(0 0 100n 0 100.1n {vddd} 200n {vddd} 200.1n 0)

* decisions at clocks 3, 6 and 9 with c = 31: codes 37, 25 and 31, the centring unit in throughout
Venable enable_source 0 pwl(0 0 400n 0 400.1n {vddd} 500n {vddd} 500.1n 0
+ 700n 0 700.1n {vddd} 800n {vddd} 800.1n 0 1000n 0 1000.1n {vddd})
Vtrim0 trim0_source 0 {vddd}
Vtrim1 trim1_source 0 pwl(0 0 1000n 0 1000.1n {vddd})
Vtrim2 trim2_source 0 pwl(0 {vddd} 700n {vddd} 700.1n 0 1000n 0 1000.1n {vddd})
Vtrim3 trim3_source 0 pwl(0 0 700n 0 700.1n {vddd})
Vtrim4 trim4_source 0 pwl(0 0 700n 0 700.1n {vddd})
Vtrim5 trim5_source 0 pwl(0 {vddd} 700n {vddd} 700.1n 0)
Vcentre centre_source 0 {vddd}
Vreference reference_source 0 0

Rrow0 row0_source row0_in 1k
Rrow1 row1_source row1_in 1k
Rrow2 row2_source row2_in 1k
Rrow3 row3_source row3_in 1k
Rcolumn0 column0_source column0_in 1k
Rcolumn1 column1_source column1_in 1k
Rcolumn2 column2_source column2_in 1k
Rcolumn3 column3_source column3_in 1k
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
Rreference reference_source reference_in 1k

* drivers
Xdrive_row0 ROW0 row0_in vddd 0 sg13g2_buf_1
Xdrive_row1 ROW1 row1_in vddd 0 sg13g2_buf_1
Xdrive_row2 ROW2 row2_in vddd 0 sg13g2_buf_1
Xdrive_row3 ROW3 row3_in vddd 0 sg13g2_buf_1
Xdrive_column0 COL0 column0_in vddd 0 sg13g2_buf_1
Xdrive_column1 COL1 column1_in vddd 0 sg13g2_buf_1
Xdrive_column2 COL2 column2_in vddd 0 sg13g2_buf_1
Xdrive_column3 COL3 column3_in vddd 0 sg13g2_buf_1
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
Xdrive_reference REF reference_in vddd 0 sg13g2_buf_1
Xdrive_sign SIGN reference_in vddd 0 sg13g2_buf_1

* device under test
Xtop vdda vddd 0 ibias CLK ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 READ EQ
+ REF SIGN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CENTRE EN DEC secmask_top
Cload_dec DEC 0 2f

* the twin cells are equal without mismatch, so both bits are made by currents into the array outputs
Idrive_left 0 xtop.OUTL pwl(0 {start_drive} 100n {start_drive} 100.1n {bit_drive})
Idrive_right xtop.OUTR 0 pwl(0 {start_drive} 100n {start_drive} 100.1n {bit_drive})

* the output latch starts at 0, so that a first decision of 1 is an edge of DEC
.ic v(xtop.xcomparator.hold)=0

.control
set num_threads=1

* vectors that outlive an analysis are made before the first one
let trial_mv = 0
let drive = 0
let bit_mv = 0
let railed_outl_mv = 0
let railed_outr_mv = 0
let half_supply = 0
let failures = 0

save v(xtop.outl) v(xtop.outr) v(xtop.inp) v(xtop.inn) v(DEC) v(analog_supply)
+ v(xtop.xcomparator.latch_left) v(xtop.xcomparator.latch_right)

* drive for an 11 mV bit, scaled from a 1 nA trial at the operating point in read mode
alterparam start_drive=1n
reset
op
let trial_mv = 1000*(v(xtop.outl) - v(xtop.outr))
if abs(trial_mv) lt 0.5
  echo "error: the 1 nA trial moved the array outputs by only $&trial_mv mV"
  quit 1
end
let drive = 1e-9*11/trial_mv
alterparam start_drive=$&drive
reset
op
let bit_mv = 1000*(v(xtop.outl) - v(xtop.outr))
echo "bit_mv = $&bit_mv"

* railed previous bit, then the 11 mV bit from clock 0
alterparam start_drive=-45n
alterparam bit_drive=$&drive
reset
op
let railed_outl_mv = 1000*v(xtop.outl)
let railed_outr_mv = 1000*v(xtop.outr)
let half_supply = v(analog_supply)/2
echo "railed_outl_mv = $&railed_outl_mv"
echo "railed_outr_mv = $&railed_outr_mv"

* the step is held to 20 ps, because a longer one can stall the transient when the latch regenerates
tran 20p 1100n
let spread = v(xtop.xcomparator.latch_left) - v(xtop.xcomparator.latch_right)
let difference = 1000*(v(xtop.inp) - v(xtop.inn))
let output_difference = 1000*(v(xtop.outl) - v(xtop.outr))
let first_level = -1
let second_level = -1
let third_level = -1
let first_margin = -1
let second_margin = -1
let third_margin = -1
let first_input_mv = -1e3
let second_input_mv = -1e3
let third_input_mv = -1e3
let previous_mv = -1e3
let equalized_mv = -1e3
meas tran first_level find v(DEC) at=499n
meas tran second_level find v(DEC) at=799n
meas tran third_level find v(DEC) at=1099n
meas tran first_margin find spread at=499n
meas tran second_margin find spread at=799n
meas tran third_margin find spread at=1099n
meas tran first_input_mv find difference at=449n
meas tran second_input_mv find difference at=749n
meas tran third_input_mv find difference at=1049n
meas tran previous_mv find output_difference at=99n
meas tran equalized_mv find output_difference at=199n
if first_level lt 0 | second_level lt 0 | third_level lt 0
  echo "error: a decision measure failed"
  quit 1
end
if first_input_mv lt -999 | second_input_mv lt -999 | third_input_mv lt -999 | previous_mv lt -999 | equalized_mv lt -999
  echo "error: an input difference measure failed"
  quit 1
end
if abs(first_margin) lt half_supply | abs(second_margin) lt half_supply | abs(third_margin) lt half_supply
  echo "error: the latch did not decide at every decision clock"
  quit 1
end
let first_decision = first_level gt half_supply
let second_decision = second_level gt half_supply
let third_decision = third_level gt half_supply
let first_decision_correct = first_decision
echo "previous_mv = $&previous_mv"
echo "equalized_mv = $&equalized_mv"
echo "first_input_mv = $&first_input_mv"
echo "second_input_mv = $&second_input_mv"
echo "third_input_mv = $&third_input_mv"
echo "first_decision = $&first_decision"
echo "second_decision = $&second_decision"
echo "third_decision = $&third_decision"
echo "first_decision_correct = $&first_decision_correct"
.endc

.end
