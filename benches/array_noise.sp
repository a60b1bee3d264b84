* secmask array noise: estimate from .noise of the differential output at address 0 in read mode

.include $ROOT/circuits/secmask_top.sp

* KLU breaks .noise, so the run keeps the sparse solver
.option sparse

* supplies and reference
Vanalog analog_source 0 {vdd}
Ranalog analog_source vdda 10
Vlogic logic_source 0 {vddd}
Rlogic logic_source vddd 10
Vreference_supply reference_supply 0 {vdd}
Ireference reference_supply ibias 1u

* address 0, read mode, comparator idle at code 32
Vhigh high_source 0 {vddd}
Vlow low_source 0 0
Rhigh high_source high_in 1k
Rlow low_source low_in 1k
Xdrive_row0 row0 high_in vddd 0 sg13g2_buf_1
Xdrive_row1 row1 low_in vddd 0 sg13g2_buf_1
Xdrive_row2 row2 low_in vddd 0 sg13g2_buf_1
Xdrive_row3 row3 low_in vddd 0 sg13g2_buf_1
Xdrive_column0 col0 high_in vddd 0 sg13g2_buf_1
Xdrive_column1 col1 low_in vddd 0 sg13g2_buf_1
Xdrive_column2 col2 low_in vddd 0 sg13g2_buf_1
Xdrive_column3 col3 low_in vddd 0 sg13g2_buf_1
Xdrive_read read high_in vddd 0 sg13g2_buf_1
Xdrive_equalize eq low_in vddd 0 sg13g2_buf_1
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

* reference input of the noise analysis, zero current
* a top-level element on a net named xtop.outl joins the flattened net inside the macro
Iinject_left 0 xtop.outl dc 0 ac 1

.control
* the band starts at 100 Hz because flicker noise below it moves slower than one enrolment
* and reads as drift, and ends well past the output pole
noise v(xtop.outl, xtop.outr) Iinject_left dec 20 100 1g
setplot noise2
let noise_output_mv_rms = 1000*onoise_total
if noise_output_mv_rms le 0
  echo "error: no output noise"
  quit 1
end
echo "noise_output_mv_rms = $&noise_output_mv_rms"

* the same at the comparator input, behind the read switches
noise v(xtop.inp, xtop.inn) Iinject_left dec 20 100 1g
setplot noise4
let noise_input_mv_rms = 1000*onoise_total
if noise_input_mv_rms le 0
  echo "error: no input noise"
  quit 1
end
echo "noise_input_mv_rms = $&noise_input_mv_rms"
.endc

.end
