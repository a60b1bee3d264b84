* .model secmask_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/secmask_cosim.vvp"] delay=100p

.subckt secmask_logic CLK RST_N DEC ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 READ
+ EQ REF SIGN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CENTRE EN CAL_DONE DONE CAL_ERROR
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PLUS0 PLUS1 PLUS2 PLUS3 MINUS0 MINUS1 MINUS2 MINUS3 KEY0 KEY1 KEY2 KEY3 KEY4 KEY5
+ KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 STABLE0 STABLE1
+ STABLE2 STABLE3 STABLE4 STABLE5 STABLE6 STABLE7 STABLE8 STABLE9 STABLE10 STABLE11 STABLE12 STABLE13
+ STABLE14 STABLE15 VDDD VSS

* input bridges
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(DEC VSS)] [d_clk d_rst_n d_dec] secmask_logic_in
.model secmask_logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* controller
adut [d_clk d_rst_n d_dec]
+ [d_row3 d_row2 d_row1 d_row0 d_col3 d_col2 d_col1 d_col0
+ d_read d_eq d_ref d_sign d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_centre d_en
+ d_cal_done d_done d_cal_error d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_plus3 d_plus2 d_plus1 d_plus0 d_minus3 d_minus2 d_minus1 d_minus0
+ d_key15 d_key14 d_key13 d_key12 d_key11 d_key10 d_key9 d_key8
+ d_key7 d_key6 d_key5 d_key4 d_key3 d_key2 d_key1 d_key0
+ d_stable15 d_stable14 d_stable13 d_stable12 d_stable11 d_stable10 d_stable9 d_stable8
+ d_stable7 d_stable6 d_stable5 d_stable4 d_stable3 d_stable2 d_stable1 d_stable0]
+ secmask_cosim

* control outputs through kit buffers on VDDD
acontrol [d_row0 d_row1 d_row2 d_row3 d_col0 d_col1 d_col2 d_col3
+ d_read d_eq d_ref d_sign d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5
+ d_centre d_en]
+ [a_row0 a_row1 a_row2 a_row3 a_col0 a_col1 a_col2 a_col3
+ a_read a_eq a_ref a_sign a_trim0 a_trim1 a_trim2 a_trim3 a_trim4 a_trim5
+ a_centre a_en] secmask_logic_out
xbuf_row0 ROW0 a_row0 VDDD VSS sg13g2_buf_1
xbuf_row1 ROW1 a_row1 VDDD VSS sg13g2_buf_1
xbuf_row2 ROW2 a_row2 VDDD VSS sg13g2_buf_1
xbuf_row3 ROW3 a_row3 VDDD VSS sg13g2_buf_1
xbuf_col0 COL0 a_col0 VDDD VSS sg13g2_buf_1
xbuf_col1 COL1 a_col1 VDDD VSS sg13g2_buf_1
xbuf_col2 COL2 a_col2 VDDD VSS sg13g2_buf_1
xbuf_col3 COL3 a_col3 VDDD VSS sg13g2_buf_1
xbuf_read READ a_read VDDD VSS sg13g2_buf_1
xbuf_eq EQ a_eq VDDD VSS sg13g2_buf_1
xbuf_ref REF a_ref VDDD VSS sg13g2_buf_1
xbuf_sign SIGN a_sign VDDD VSS sg13g2_buf_1
xbuf_trim0 TRIM0 a_trim0 VDDD VSS sg13g2_buf_1
xbuf_trim1 TRIM1 a_trim1 VDDD VSS sg13g2_buf_1
xbuf_trim2 TRIM2 a_trim2 VDDD VSS sg13g2_buf_1
xbuf_trim3 TRIM3 a_trim3 VDDD VSS sg13g2_buf_1
xbuf_trim4 TRIM4 a_trim4 VDDD VSS sg13g2_buf_1
xbuf_trim5 TRIM5 a_trim5 VDDD VSS sg13g2_buf_1
xbuf_centre CENTRE a_centre VDDD VSS sg13g2_buf_1
xbuf_en EN a_en VDDD VSS sg13g2_buf_1

* status outputs for observation
astatus [d_cal_done d_done d_cal_error d_code0 d_code1 d_code2 d_code3 d_code4
+ d_code5 d_plus0 d_plus1 d_plus2 d_plus3 d_minus0 d_minus1 d_minus2 d_minus3 d_key0 d_key1 d_key2 d_key3 d_key4 d_key5 d_key6
+ d_key7 d_key8 d_key9 d_key10 d_key11 d_key12 d_key13 d_key14
+ d_key15 d_stable0 d_stable1 d_stable2 d_stable3 d_stable4 d_stable5 d_stable6
+ d_stable7 d_stable8 d_stable9 d_stable10 d_stable11 d_stable12 d_stable13 d_stable14
+ d_stable15]
+ [CAL_DONE DONE CAL_ERROR CODE0 CODE1 CODE2 CODE3 CODE4
+ CODE5 PLUS0 PLUS1 PLUS2 PLUS3 MINUS0 MINUS1 MINUS2 MINUS3 KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6
+ KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14
+ KEY15 STABLE0 STABLE1 STABLE2 STABLE3 STABLE4 STABLE5 STABLE6
+ STABLE7 STABLE8 STABLE9 STABLE10 STABLE11 STABLE12 STABLE13 STABLE14
+ STABLE15] secmask_logic_out

.model secmask_logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
.ends secmask_logic
