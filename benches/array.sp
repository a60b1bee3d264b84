* secmask array bench: bias, regulator and array at address 0 into a stand-in read path

.param row0_on=1 row3_on=0 column0_on=1

* supplies and reference
Vbias_supply bias_supply 0 {vdd}
Rbias_supply bias_supply vdda_bias 10
Vregulator_supply regulator_supply 0 {vdd}
Rregulator_supply regulator_supply vdda_regulator 10
Varray_supply array_supply 0 {vdd}
Rarray_supply array_supply vdda_array 10
Vread_supply read_supply 0 {vdd}
Rread_supply read_supply vdda_read 10
Vlogic_supply logic_supply 0 {vddd}
Rlogic_supply logic_supply vddd 10
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias 1u

* address and mode sources
* address 0 from the operating point, address 15 from 1000 ns, then address 0 again from 1300 ns
* with equalize for one clock and read mode from 1400 ns
Vrow0 row0_source 0 pwl(0 {row0_on*vddd} 1000n {row0_on*vddd} 1001n 0 1300n 0 1301n {vddd})
Vrow1 row1_source 0 0
Vrow2 row2_source 0 0
Vrow3 row3_source 0 pwl(0 {row3_on*vddd} 1000n {row3_on*vddd} 1001n {vddd} 1300n {vddd} 1301n 0)
Vcolumn0 column0_source 0 pwl(0 {column0_on*vddd} 1000n {column0_on*vddd} 1001n 0 1300n 0 1301n {vddd})
Vcolumn1 column1_source 0 0
Vcolumn2 column2_source 0 0
Vcolumn3 column3_source 0 pwl(0 0 1000n 0 1001n {vddd} 1300n {vddd} 1301n 0)
Vread read_source 0 pwl(0 {vddd} 1300n {vddd} 1301n 0 1400n 0 1401n {vddd})
Vequalize equalize_source 0 pwl(0 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0)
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

* device under test
Xbias ibias VX VG VSEL VBLEED vdda_bias 0 secmask_bias
Xregulator VG VBLEED VX vdda_regulator 0 secmask_regulator
Xarray VX VSEL ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 OUTL OUTR vdda_array 0 secmask_array
Cwire_vx VX 0 8f
Cwire_vsel VSEL 0 6f
Cwire_outl OUTL 0 4f
Cwire_outr OUTR 0 4f

* STAND-IN LOAD: the read path until the switch block and comparator are joined through secmask_top
Xread_path OUTL OUTR READ EQ vdda_read 0 standin_read_path

.subckt standin_read_path OUTL OUTR READ EQ VDDA VSS
Xread_invert_p read_bar READ VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xread_invert_n read_bar READ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xequal_invert_p equal_bar EQ VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xequal_invert_n equal_bar EQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xread_left_n OUTL READ INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xread_left_p OUTL read_bar INP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xread_right_n OUTR READ INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xread_right_p OUTR read_bar INN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xequal_out_n OUTL EQ OUTR VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xequal_out_p OUTL equal_bar OUTR VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xequal_in_n INP EQ INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xequal_in_p INP equal_bar INN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the pmos gate sees its reservoir near VDDA during evaluation, so it loads the input with full oxide
Xinput_left_n VSS INP VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinput_left_p VDDA INP VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinput_right_n VSS INN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinput_right_p VDDA INN VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwire_inp INP VSS 2f
Cwire_inn INN VSS 2f
.ends standin_read_path

* test currents into the outputs, zero unless altered
Iinject_left 0 OUTL 0
Iinject_right 0 OUTR 0
Ikick_left 0 OUTL pulse(0 2n 10n 1n 1n 30n 4u)
Ikick_right OUTR 0 pulse(0 2n 10n 1n 1n 30n 4u)

.control
save all

* address 0, read mode
op
let difference_mv = 1000*(v(OUTL) - v(OUTR))
let outcm_mv = 500*(v(OUTL) + v(OUTR))
let vx_mv = 1000*v(VX)
let vg_mv = 1000*v(VG)
let vsel_mv = 1000*v(VSEL)
let vsd_row0_mv = 1000*(v(VX) - v(xarray.left0_1))
let bias_power_uw = 1e6*v(bias_supply)*(-i(Vbias_supply) + 1e-6)
let array_power_uw = 1e6*v(regulator_supply)*(-i(Vregulator_supply) - i(Varray_supply))
let power_uw = bias_power_uw + array_power_uw
let regulator_current = -i(Vregulator_supply)
set difference_dc = "$&difference_mv"
set outcm_dc = "$&outcm_mv"
set regulator_selected = "$&regulator_current"
echo "difference_mv = $&difference_mv"
echo "outcm_mv = $&outcm_mv"
echo "vx_mv = $&vx_mv"
echo "vg_mv = $&vg_mv"
echo "vsel_mv = $&vsel_mv"
echo "vsd_row0_mv = $&vsd_row0_mv"
echo "bias_power_uw = $&bias_power_uw"
echo "array_power_uw = $&array_power_uw"
echo "power_uw = $&power_uw"

* gain: differential over common-mode output resistance, from 0.5 nA injected at OUTL and OUTR
alter Iinject_left 0.5n
alter Iinject_right -0.5n
op
let differential = (v(OUTL) - v(OUTR))*1000 - $difference_dc
set differential_mv = "$&differential"
alter Iinject_right 0.5n
op
let common = 1000*(v(OUTL) + v(OUTR)) - 2*$outcm_dc
let gain = $differential_mv/common
echo "gain = $&gain"
alter Iinject_left 0
alter Iinject_right 0

* cell current from the regulator current with the column switch open
alterparam column0_on=0
reset
op
let cell_current_na = 1e9*($regulator_selected + i(Vregulator_supply))/2
echo "cell_current_na = $&cell_current_na"

* row 3 selected
alterparam column0_on=1
alterparam row0_on=0
alterparam row3_on=1
reset
op
let vsd_row3_mv = 1000*(v(xarray.left0_3) - v(xarray.left0_4))
echo "vsd_row3_mv = $&vsd_row3_mv"

* differential kick from the operating point, then address change, equalize and read
alterparam row0_on=1
alterparam row3_on=0
reset
tran 0.2n 1900n
let difference = 1000*(v(OUTL) - v(OUTR))
let after_kick = -1e9
let settled = -1e9
let decay = -1
meas tran after_kick find difference at=42n
meas tran settled find difference at=1890n
if after_kick < -1e8 | settled < -1e8
  echo "error: a transient measure failed"
  quit 1
end
let target = $difference_dc + (after_kick - $difference_dc)*exp(-1)
meas tran decay when difference=$&target fall=1 from=42n to=1000n
if decay < 0
  echo "error: the decay measure failed"
  quit 1
end
let tau_ns = 1e9*decay - 42
let kick_mv = after_kick - $difference_dc
let difference_tran_mv = settled
let settle_error_mv = settled - $difference_dc
echo "kick_mv = $&kick_mv"
echo "tau_ns = $&tau_ns"
echo "difference_tran_mv = $&difference_tran_mv"
echo "settle_error_mv = $&settle_error_mv"
.endc

.end
