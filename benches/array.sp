* secmask array bench: the macro top at address 0 with its switch block and an idle comparator

.include $ROOT/circuits/secmask_top.sp

.param row0_on=1 row3_on=0 column0_on=1
.param thermal_voltage={8.617e-5*(temper + 273.15)}

* supplies and reference
Vanalog analog_source 0 {vdd}
Ranalog analog_source vdda 10
Vlogic logic_source 0 {vddd}
Rlogic logic_source vddd 10
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias 1u

* thermal voltage at the run temperature, for the VG compliance limit
* ngspice takes temper in a resistor value but not in a source value, hence 1 uA into 1 Mohm per volt
Ithermal 0 thermal 1u
Rthermal thermal 0 {1meg*thermal_voltage}

* address and mode sources
* address 0 in read mode from the operating point, address 15 from 200 ns and address 0 again
* from 700 ns, each with one clock of equalize before read mode
Vrow0 row0_source 0 pwl(0 {row0_on*vddd} 200n {row0_on*vddd} 201n 0 700n 0 701n {vddd})
Vrow1 row1_source 0 0
Vrow2 row2_source 0 0
Vrow3 row3_source 0 pwl(0 {row3_on*vddd} 200n {row3_on*vddd} 201n {vddd} 700n {vddd} 701n 0)
Vcolumn0 column0_source 0 pwl(0 {column0_on*vddd} 200n {column0_on*vddd} 201n 0 700n 0 701n {vddd})
Vcolumn1 column1_source 0 0
Vcolumn2 column2_source 0 0
Vcolumn3 column3_source 0 pwl(0 0 200n 0 201n {vddd} 700n {vddd} 701n 0)
Vread read_source 0 pwl(0 {vddd} 200n {vddd} 201n 0 300n 0 301n {vddd} 700n {vddd} 701n 0 800n 0 801n {vddd})
Vequalize equalize_source 0 pwl(0 0 200n 0 201n {vddd} 300n {vddd} 301n 0 700n 0 701n {vddd} 800n {vddd} 801n 0)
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

* comparator idle at code 32: clock high holds it in reset and enable is low
Vhigh high_source 0 {vddd}
Vlow low_source 0 0
Rhigh high_source high_in 1k
Rlow low_source low_in 1k

* drivers
Xdrive_row0 row0 row0_in vddd 0 sg13g2_buf_1
Xdrive_row1 row1 row1_in vddd 0 sg13g2_buf_1
Xdrive_row2 row2 row2_in vddd 0 sg13g2_buf_1
Xdrive_row3 row3 row3_in vddd 0 sg13g2_buf_1
Xdrive_column0 col0 column0_in vddd 0 sg13g2_buf_1
Xdrive_column1 col1 column1_in vddd 0 sg13g2_buf_1
Xdrive_column2 col2 column2_in vddd 0 sg13g2_buf_1
Xdrive_column3 col3 column3_in vddd 0 sg13g2_buf_1
Xdrive_read read read_in vddd 0 sg13g2_buf_1
Xdrive_equalize eq equalize_in vddd 0 sg13g2_buf_1
Xdrive_clock clk high_in vddd 0 sg13g2_buf_1
Xdrive_enable en low_in vddd 0 sg13g2_buf_1
Xdrive_trim0 trim0 low_in vddd 0 sg13g2_buf_1
Xdrive_trim1 trim1 low_in vddd 0 sg13g2_buf_1
Xdrive_trim2 trim2 low_in vddd 0 sg13g2_buf_1
Xdrive_trim3 trim3 low_in vddd 0 sg13g2_buf_1
Xdrive_trim4 trim4 low_in vddd 0 sg13g2_buf_1
Xdrive_trim5 trim5 high_in vddd 0 sg13g2_buf_1
Xdrive_centre centre low_in vddd 0 sg13g2_buf_1
Xdrive_reference ref low_in vddd 0 sg13g2_buf_1
Xdrive_sign sign low_in vddd 0 sg13g2_buf_1

* macro
Xtop vdda vddd 0 ibias clk row0 row1 row2 row3 col0 col1 col2 col3 read eq
+ ref sign trim0 trim1 trim2 trim3 trim4 trim5 centre en dec secmask_top

* test currents into the array outputs, zero unless altered
* a top-level element on a net named xtop.outl joins the flattened net inside the macro
Iinject_left 0 xtop.outl dc 0 ac 1
Iinject_right 0 xtop.outr 0
Ikick_left 0 xtop.outl pulse(0 2n 10n 1n 1n 30n 4u)
Ikick_right xtop.outr 0 pulse(0 2n 10n 1n 1n 30n 4u)

.control
save v(xtop.outl) v(xtop.outr) v(xtop.vx) v(xtop.vg) v(xtop.vsel) v(thermal) v(vdda) v(analog_source) v(reference_supply)
save v(xtop.xarray.left0_1) v(xtop.xarray.left0_3) v(xtop.xarray.left0_4) i(Vanalog) i(Vreference_supply) v(ibias)

* a failed operating point leaves its vectors out, so each one is checked
let solved = 0

* address 0, read mode
op
let solved = v(xtop.vx) gt 0.1
if solved eq 0
  echo "error: no operating point for address 0"
  quit 1
end
let difference_mv = 1000*(v(xtop.outl) - v(xtop.outr))
let outcm_mv = 500*(v(xtop.outl) + v(xtop.outr))
let vx_mv = 1000*v(xtop.vx)
let vg_mv = 1000*v(xtop.vg)
let vsel_mv = 1000*v(xtop.vsel)
let ibias_mv = 1000*v(ibias)
let vsd_row0_mv = 1000*(v(xtop.vx) - v(xtop.xarray.left0_1))
let headroom_row0_mv = vsd_row0_mv - 100
let vg_limit_mv = 1000*(v(vdda) - 4*v(thermal) - 0.03)
let vg_margin_mv = vg_limit_mv - vg_mv
let cell_current_na = 0.5e9*(@n.xtop.xarray.xleft0_0.nsg13_lv_pmos[ids] + @n.xtop.xarray.xright0_0.nsg13_lv_pmos[ids])
let replica_sum = @n.xtop.xbias.xreplica0.nsg13_lv_pmos[ids] + @n.xtop.xbias.xreplica1.nsg13_lv_pmos[ids]
let replica_sum = replica_sum + @n.xtop.xbias.xreplica2.nsg13_lv_pmos[ids] + @n.xtop.xbias.xreplica3.nsg13_lv_pmos[ids]
let replica_sum = replica_sum + @n.xtop.xbias.xreplica4.nsg13_lv_pmos[ids]
let replica_cell_na = 1e9*replica_sum/5
let replica_ratio = cell_current_na/replica_cell_na
let follower_na = 1e9*@n.xtop.xregulator.xfollower.nsg13_lv_nmos[ids]
let regulator_power_uw = 1e-3*v(vdda)*follower_na

* power of bias, regulator and array from their own branch currents, because in an operating
* point the idle comparator's output latch can sit half way and draw several microamps
let bias_na = 1e9*(@n.xtop.xbias.xsource_diode.nsg13_lv_pmos[ids] + @n.xtop.xbias.xsource_gate.nsg13_lv_pmos[ids] + @n.xtop.xbias.xsource_bleed_upper.nsg13_lv_pmos[ids])
let bias_power_uw = 1e-3*v(vdda)*bias_na - 1e6*v(reference_supply)*i(Vreference_supply)
let power_uw = bias_power_uw + regulator_power_uw
let supply_power_uw = -1e6*(v(analog_source)*i(Vanalog) + v(reference_supply)*i(Vreference_supply))

* the cell nearer to inversion of the pair, negative in weak inversion
let overdrive_left = 1000*@n.xtop.xarray.xleft0_0.nsg13_lv_pmos[vgt]
let overdrive_right = 1000*@n.xtop.xarray.xright0_0.nsg13_lv_pmos[vgt]
let cell_overdrive_mv = 0.5*(overdrive_left + overdrive_right + abs(overdrive_left - overdrive_right))
let cell_amps = 1e-9*cell_current_na
let cell_imbalance = @n.xtop.xarray.xleft0_0.nsg13_lv_pmos[ids] - @n.xtop.xarray.xright0_0.nsg13_lv_pmos[ids]
let balance_left = 0.5*(abs(cell_imbalance) - cell_imbalance)
let balance_right = 0.5*(abs(cell_imbalance) + cell_imbalance)
set balance_left = "$&balance_left"
set balance_right = "$&balance_right"
set difference_dc = "$&difference_mv"
set outcm_dc = "$&outcm_mv"
set cell_amps = "$&cell_amps"
echo "difference_mv = $&difference_mv"
echo "outcm_mv = $&outcm_mv"
echo "vx_mv = $&vx_mv"
echo "vg_mv = $&vg_mv"
echo "vg_margin_mv = $&vg_margin_mv"
echo "vsel_mv = $&vsel_mv"
echo "ibias_mv = $&ibias_mv"
echo "vsd_row0_mv = $&vsd_row0_mv"
echo "headroom_row0_mv = $&headroom_row0_mv"
echo "cell_current_na = $&cell_current_na"
echo "replica_cell_na = $&replica_cell_na"
echo "replica_ratio = $&replica_ratio"
echo "cell_overdrive_mv = $&cell_overdrive_mv"
echo "follower_na = $&follower_na"
echo "regulator_power_uw = $&regulator_power_uw"
echo "bias_power_uw = $&bias_power_uw"
echo "power_uw = $&power_uw"
echo "supply_power_uw = $&supply_power_uw"

* gain: differential over common-mode output resistance, from 0.5 nA injected at each output
alter Iinject_left 0.5n
alter Iinject_right -0.5n
let solved = 0
op
let solved = v(xtop.vx) gt 0.1
if solved eq 0
  echo "error: no operating point for the gain step"
  quit 1
end
let differential = (v(xtop.outl) - v(xtop.outr))*1000 - $difference_dc
set differential_mv = "$&differential"
alter Iinject_right 0.5n
let solved = 0
op
let solved = v(xtop.vx) gt 0.1
if solved eq 0
  echo "error: no operating point for the gain step"
  quit 1
end
let common = 1000*(v(xtop.outl) + v(xtop.outr)) - 2*$outcm_dc
let gain = $differential_mv/common
echo "gain = $&gain"
alter Iinject_left 0
alter Iinject_right 0

* capacitance on OUTL, switch block and comparator included, from its admittance at 100 MHz
ac lin 1 100meg 100meg
let output_cap_ff = 1e15*imag(1/v(xtop.outl))/(2*pi*1e8)
if output_cap_ff le 0
  echo "error: no capacitance on OUTL"
  quit 1
end
echo "output_cap_ff = $&output_cap_ff"

* die-level offset: every column open and the cell current into each output
alterparam column0_on=0
reset
alter Iinject_left $cell_amps
alter Iinject_right $cell_amps
let solved = 0
op
let solved = v(xtop.vx) gt 0.1
if solved eq 0
  echo "error: no operating point for the die-level offset"
  quit 1
end
let die_offset_mv = 1000*(v(xtop.outl) - v(xtop.outr))
echo "die_offset_mv = $&die_offset_mv"
alter Iinject_left 0
alter Iinject_right 0

* row 3 selected
alterparam column0_on=1
alterparam row0_on=0
alterparam row3_on=1
reset
let solved = 0
op
let solved = v(xtop.vx) gt 0.1
if solved eq 0
  echo "error: no operating point for row 3"
  quit 1
end
let vsd_row3_mv = 1000*(v(xtop.xarray.left0_3) - v(xtop.xarray.left0_4))
let headroom_row3_mv = 1000*(v(xtop.vx) - v(xtop.xarray.left0_4)) - 100
let cell_current_row3_na = 0.5e9*(@n.xtop.xarray.xleft0_3.nsg13_lv_pmos[ids] + @n.xtop.xarray.xright0_3.nsg13_lv_pmos[ids])
echo "vsd_row3_mv = $&vsd_row3_mv"
echo "headroom_row3_mv = $&headroom_row3_mv"
echo "cell_current_row3_na = $&cell_current_row3_na"

* kick, then address 15 and address 0 again, each after one clock of equalize
alterparam row0_on=1
alterparam row3_on=0
reset
tran 2n 1360n
let difference = 1000*(v(xtop.outl) - v(xtop.outr))
let before_kick = -1e9
let kick_early = -1e9
let kick_late = -1e9
let difference_250 = -1e9
let difference_550 = -1e9
meas tran before_kick find difference at=9n
meas tran kick_early find difference at=62n
meas tran kick_late find difference at=142n
meas tran difference_250 find difference at=1050n
meas tran difference_550 find difference at=1350n
if before_kick lt -1e8 | kick_early lt -1e8 | kick_late lt -1e8
  echo "error: a kick measure failed"
  quit 1
end
if difference_250 lt -1e8 | difference_550 lt -1e8
  echo "error: a settling measure failed"
  quit 1
end

* the kick decays as one pole, so two samples 80 ns apart give its time constant
* A kick that is gone below 1 uV by the late sample gives only an upper bound, taken at 1 uV.
let early = abs(kick_early - $difference_dc)
let late = abs(kick_late - $difference_dc)
let resolution = 0.001
let same_sign = (kick_early - $difference_dc) * (kick_late - $difference_dc) gt 0
if late le resolution
  let late = resolution
  let early = max(early, 2 * resolution)
  echo "note: the kick is below 1 uV at 142 ns, so tau_ns is an upper bound"
else
  if same_sign eq 0 | late ge early
    echo "error: the kick does not decay"
    quit 1
  end
end
let tau_ns = 80/ln(early/late)
let kick_mv = early
let start_error_mv = before_kick - $difference_dc
let difference_250_mv = difference_250
let settle_error_250_mv = difference_250 - $difference_dc
let settle_error_550_mv = difference_550 - $difference_dc
echo "kick_mv = $&kick_mv"
echo "start_error_mv = $&start_error_mv"
echo "tau_ns = $&tau_ns"
echo "difference_250_mv = $&difference_250_mv"
echo "settle_error_250_mv = $&settle_error_250_mv"
echo "settle_error_550_mv = $&settle_error_550_mv"

* pair at the read threshold
* The same die and address with a bench current into the weaker output that balances the load
* currents. tau_ns of a pair near the load's current ratio of 3 runs far above that of the pairs
* that the masking decisions resolve, and this figure is the one those decisions see.
alter Iinject_left $balance_left
alter Iinject_right $balance_right
let solved = 0
op
let solved = v(xtop.vx) gt 0.1
if solved eq 0
  echo "error: no operating point for the balanced pair"
  quit 1
end
let balanced_dc = 1000*(v(xtop.outl) - v(xtop.outr))
set balanced_dc = "$&balanced_dc"
echo "balanced_difference_mv = $&balanced_dc"
tran 2n 150n
let difference = 1000*(v(xtop.outl) - v(xtop.outr))
let kick_early = -1e9
let kick_late = -1e9
meas tran kick_early find difference at=62n
meas tran kick_late find difference at=142n
if kick_early lt -1e8 | kick_late lt -1e8
  echo "error: a kick measure of the balanced pair failed"
  quit 1
end
let early = abs(kick_early - $balanced_dc)
let late = abs(kick_late - $balanced_dc)
let resolution = 0.001
let same_sign = (kick_early - $balanced_dc) * (kick_late - $balanced_dc) gt 0
if late le resolution
  let late = resolution
  let early = max(early, 2 * resolution)
  echo "note: the kick of the balanced pair is below 1 uV at 142 ns, so tau_balanced_ns is an upper bound"
else
  if same_sign eq 0 | late ge early
    echo "error: the kick of the balanced pair does not decay"
    quit 1
  end
end
let tau_balanced_ns = 80/ln(early/late)
echo "tau_balanced_ns = $&tau_balanced_ns"
.endc

.end
