.subckt secmask_array VX VSEL ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 OUTL OUTR VDDA VSS

* row drivers
* the selected gate only needs VSEL near 0.2 V, so an NMOS pass device is enough
Xrow_inverter_p0 row_bar0 ROW0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrow_inverter_n0 row_bar0 ROW0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xrow_select0 row_gate0 ROW0 VSEL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrow_ground0 row_gate0 row_bar0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrow_inverter_p1 row_bar1 ROW1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrow_inverter_n1 row_bar1 ROW1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xrow_select1 row_gate1 ROW1 VSEL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrow_ground1 row_gate1 row_bar1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrow_inverter_p2 row_bar2 ROW2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrow_inverter_n2 row_bar2 ROW2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xrow_select2 row_gate2 ROW2 VSEL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrow_ground2 row_gate2 row_bar2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrow_inverter_p3 row_bar3 ROW3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrow_inverter_n3 row_bar3 ROW3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xrow_select3 row_gate3 ROW3 VSEL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrow_ground3 row_gate3 row_bar3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* left array
Xleft0_0 left0_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft0_1 left0_2 row_gate1 left0_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft0_2 left0_3 row_gate2 left0_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft0_3 left0_4 row_gate3 left0_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft_switch0 left0_4 COL0 OUTL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

Xleft1_0 left1_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft1_1 left1_2 row_gate1 left1_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft1_2 left1_3 row_gate2 left1_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft1_3 left1_4 row_gate3 left1_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft_switch1 left1_4 COL1 OUTL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

Xleft2_0 left2_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft2_1 left2_2 row_gate1 left2_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft2_2 left2_3 row_gate2 left2_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft2_3 left2_4 row_gate3 left2_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft_switch2 left2_4 COL2 OUTL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

Xleft3_0 left3_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft3_1 left3_2 row_gate1 left3_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft3_2 left3_3 row_gate2 left3_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft3_3 left3_4 row_gate3 left3_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xleft_switch3 left3_4 COL3 OUTL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* right array
Xright0_0 right0_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright0_1 right0_2 row_gate1 right0_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright0_2 right0_3 row_gate2 right0_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright0_3 right0_4 row_gate3 right0_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright_switch0 right0_4 COL0 OUTR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

Xright1_0 right1_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright1_1 right1_2 row_gate1 right1_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright1_2 right1_3 row_gate2 right1_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright1_3 right1_4 row_gate3 right1_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright_switch1 right1_4 COL1 OUTR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

Xright2_0 right2_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright2_1 right2_2 row_gate1 right2_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright2_2 right2_3 row_gate2 right2_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright2_3 right2_4 row_gate3 right2_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright_switch2 right2_4 COL2 OUTR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

Xright3_0 right3_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright3_1 right3_2 row_gate1 right3_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright3_2 right3_3 row_gate2 right3_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright3_3 right3_4 row_gate3 right3_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xright_switch3 right3_4 COL3 OUTR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* cross-coupled loads, r = 1/3
* each unit is 0.6 um2 of gate, so the eight shared units leave about 7 mV sigma of die-level
* offset. Long and narrow keeps their capacitance low, and the 1.5 um length still holds the
* output common mode above 50 mV at fast.
Xleft_diode0 OUTL OUTL VSS VSS sg13_lv_nmos w=0.4u l=1.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xleft_diode1 OUTL OUTL VSS VSS sg13_lv_nmos w=0.4u l=1.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xleft_diode2 OUTL OUTL VSS VSS sg13_lv_nmos w=0.4u l=1.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xleft_cross OUTL OUTR VSS VSS sg13_lv_nmos w=0.4u l=1.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xright_diode0 OUTR OUTR VSS VSS sg13_lv_nmos w=0.4u l=1.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xright_diode1 OUTR OUTR VSS VSS sg13_lv_nmos w=0.4u l=1.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xright_diode2 OUTR OUTR VSS VSS sg13_lv_nmos w=0.4u l=1.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xright_cross OUTR OUTL VSS VSS sg13_lv_nmos w=0.4u l=1.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* wire estimates
Crow0 row_gate0 VSS 4f
Crow1 row_gate1 VSS 4f
Crow2 row_gate2 VSS 4f
Crow3 row_gate3 VSS 4f
Ccolumn0 COL0 VSS 4f
Ccolumn1 COL1 VSS 4f
Ccolumn2 COL2 VSS 4f
Ccolumn3 COL3 VSS 4f
Coutl OUTL VSS 2f
Coutr OUTR VSS 2f
Cvx VX VSS 6f

.ends secmask_array
