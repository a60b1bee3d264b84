.subckt secmask_array VX VSEL ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 OUTL OUTR VDDA VSS

* row drivers
Xrow_inverter_p0 row_bar0 ROW0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ logic only, no static load
Xrow_inverter_n0 row_bar0 ROW0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic only, no static load
Xrow_select0 row_gate0 ROW0 VSEL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ passes VSEL near 0.2 V, so NMOS alone
Xrow_ground0 row_gate0 row_bar0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds unselected gates at VSS
Xrow_inverter_p1 row_bar1 ROW1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ logic only, no static load
Xrow_inverter_n1 row_bar1 ROW1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic only, no static load
Xrow_select1 row_gate1 ROW1 VSEL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ passes VSEL near 0.2 V, so NMOS alone
Xrow_ground1 row_gate1 row_bar1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds unselected gates at VSS
Xrow_inverter_p2 row_bar2 ROW2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ logic only, no static load
Xrow_inverter_n2 row_bar2 ROW2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic only, no static load
Xrow_select2 row_gate2 ROW2 VSEL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ passes VSEL near 0.2 V, so NMOS alone
Xrow_ground2 row_gate2 row_bar2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds unselected gates at VSS
Xrow_inverter_p3 row_bar3 ROW3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ logic only, no static load
Xrow_inverter_n3 row_bar3 ROW3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ logic only, no static load
Xrow_select3 row_gate3 ROW3 VSEL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ passes VSEL near 0.2 V, so NMOS alone
Xrow_ground3 row_gate3 row_bar3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds unselected gates at VSS

* left array
Xleft0_0 left0_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft0_1 left0_2 row_gate1 left0_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft0_2 left0_3 row_gate2 left0_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft0_3 left0_4 row_gate3 left0_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft_switch0 left0_4 COL0 OUTL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ on resistance far below a cell

Xleft1_0 left1_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft1_1 left1_2 row_gate1 left1_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft1_2 left1_3 row_gate2 left1_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft1_3 left1_4 row_gate3 left1_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft_switch1 left1_4 COL1 OUTL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ on resistance far below a cell

Xleft2_0 left2_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft2_1 left2_2 row_gate1 left2_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft2_2 left2_3 row_gate2 left2_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft2_3 left2_4 row_gate3 left2_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft_switch2 left2_4 COL2 OUTL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ on resistance far below a cell

Xleft3_0 left3_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft3_1 left3_2 row_gate1 left3_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft3_2 left3_3 row_gate2 left3_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft3_3 left3_4 row_gate3 left3_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xleft_switch3 left3_4 COL3 OUTL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ on resistance far below a cell

* right array
Xright0_0 right0_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright0_1 right0_2 row_gate1 right0_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright0_2 right0_3 row_gate2 right0_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright0_3 right0_4 row_gate3 right0_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright_switch0 right0_4 COL0 OUTR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ on resistance far below a cell

Xright1_0 right1_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright1_1 right1_2 row_gate1 right1_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright1_2 right1_3 row_gate2 right1_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright1_3 right1_4 row_gate3 right1_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright_switch1 right1_4 COL1 OUTR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ on resistance far below a cell

Xright2_0 right2_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright2_1 right2_2 row_gate1 right2_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright2_2 right2_3 row_gate2 right2_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright2_3 right2_4 row_gate3 right2_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright_switch2 right2_4 COL2 OUTR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ on resistance far below a cell

Xright3_0 right3_1 row_gate0 VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright3_1 right3_2 row_gate1 right3_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright3_2 right3_3 row_gate2 right3_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright3_3 right3_4 row_gate3 right3_3 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum size for the widest spread
Xright_switch3 right3_4 COL3 OUTR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ on resistance far below a cell

* loads
Xleft_diode0 OUTL OUTL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit, area sets the common load offset
Xleft_diode1 OUTL OUTL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit, area sets the common load offset
Xleft_diode2 OUTL OUTL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit, area sets the common load offset
Xleft_cross OUTL OUTR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one unit against three, r = 1/3
Xright_diode0 OUTR OUTR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit, area sets the common load offset
Xright_diode1 OUTR OUTR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit, area sets the common load offset
Xright_diode2 OUTR OUTR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit, area sets the common load offset
Xright_cross OUTR OUTL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one unit against three, r = 1/3

* wire estimates
Crow0 row_gate0 VSS 4f  $ 40 um across both arrays at 0.1 fF/um
Crow1 row_gate1 VSS 4f  $ 40 um across both arrays at 0.1 fF/um
Crow2 row_gate2 VSS 4f  $ 40 um across both arrays at 0.1 fF/um
Crow3 row_gate3 VSS 4f  $ 40 um across both arrays at 0.1 fF/um
Ccolumn0 COL0 VSS 4f  $ 40 um across both switch rows at 0.1 fF/um
Ccolumn1 COL1 VSS 4f  $ 40 um across both switch rows at 0.1 fF/um
Ccolumn2 COL2 VSS 4f  $ 40 um across both switch rows at 0.1 fF/um
Ccolumn3 COL3 VSS 4f  $ 40 um across both switch rows at 0.1 fF/um
Coutl OUTL VSS 2f  $ 20 um along the switch row at 0.1 fF/um
Coutr OUTR VSS 2f  $ 20 um along the switch row at 0.1 fF/um
Cvx VX VSS 6f  $ 60 um of source rail over both arrays at 0.1 fF/um

.ends secmask_array
