* secmask array noise: estimate from .noise of the differential output at address 0 in read mode

* supplies and reference
Vanalog_supply analog_supply 0 {vdd}
Ranalog_supply analog_supply vdda 10
Vlogic_supply logic_supply 0 {vddd}
Rlogic_supply logic_supply vddd 10
Ireference vdda ibias 1u

* address 0, read mode
Vhigh high_source 0 {vddd}
Vlow low_source 0 0
Rhigh high_source high_in 1k
Rlow low_source low_in 1k
Xdrive_row0 ROW0 high_in vddd 0 sg13g2_buf_1
Xdrive_row1 ROW1 low_in vddd 0 sg13g2_buf_1
Xdrive_row2 ROW2 low_in vddd 0 sg13g2_buf_1
Xdrive_row3 ROW3 low_in vddd 0 sg13g2_buf_1
Xdrive_column0 COL0 high_in vddd 0 sg13g2_buf_1
Xdrive_column1 COL1 low_in vddd 0 sg13g2_buf_1
Xdrive_column2 COL2 low_in vddd 0 sg13g2_buf_1
Xdrive_column3 COL3 low_in vddd 0 sg13g2_buf_1
Xdrive_read READ high_in vddd 0 sg13g2_buf_1
Xdrive_equalize EQ low_in vddd 0 sg13g2_buf_1

* device under test
Xbias ibias VX VG VSEL VBLEED vdda 0 secmask_bias
Xregulator VG VBLEED VX vdda 0 secmask_regulator
Xarray VX VSEL ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 OUTL OUTR vdda 0 secmask_array
Cwire_vx VX 0 8f
Cwire_vsel VSEL 0 6f
Cwire_outl OUTL 0 4f
Cwire_outr OUTR 0 4f

* STAND-IN LOAD: the read path until the switch block and comparator are joined through secmask_top
Xread_path OUTL OUTR READ EQ vdda 0 standin_read_path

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
Xinput_left_n VSS INP VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinput_left_p VDDA INP VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinput_right_n VSS INN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xinput_right_p VDDA INN VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwire_inp INP VSS 2f
Cwire_inn INN VSS 2f
.ends standin_read_path

* noise input, zero current
Iinject_left 0 OUTL dc 0 ac 1

.control
* the band starts at 100 Hz because flicker noise below it moves slower than one enrolment
* and reads as drift, and ends well past the output pole
noise v(OUTL,OUTR) Iinject_left dec 20 100 1g
setplot noise2
let noise_mv_rms = 1000*onoise_total
if noise_mv_rms <= 0
  echo "error: no output noise"
  quit 1
end
echo "noise_mv_rms = $&noise_mv_rms"
.endc

.end
