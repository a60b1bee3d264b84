.subckt secmask_bias IBIAS VX VG VSEL VBLEED VDDA VSS

* reference diode, four units of 0.25 uA
Xreference0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference3 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sinks
Xsink_source source_gate IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* select sink, one unit and a series pair for 0.375 uA
Xsink_select VSEL IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsink_select_upper VSEL IBIAS select_middle VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsink_select_lower select_middle IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos mirror
* 4 um wide to keep the VG branch near weak inversion, where its compliance is close to 4 Ut
Xsource_diode source_gate source_gate VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xsource_gate VG source_gate VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bleeder gate, a series pair into one unit for 0.125 uA
Xsource_bleed_upper bleed_middle source_gate VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xsource_bleed_lower VBLEED source_gate bleed_middle VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbleed_diode VBLEED VBLEED VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regulator gate
* the copy runs far denser than the follower, which puts VX that much above vx_copy
Xfollower_copy VG VG vx_copy VSS sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* column copies under vx_copy
* four stacks of three cells with their gates at VSS and wells at VX, like the cells under a
* selected row 0, so vx_copy sits at the selected drain at every corner
Xcolumn0_0 column0_1 VSS vx_copy VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcolumn0_1 column0_2 VSS column0_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcolumn0_2 VSS VSS column0_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcolumn1_0 column1_1 VSS vx_copy VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcolumn1_1 column1_2 VSS column1_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcolumn1_2 VSS VSS column1_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcolumn2_0 column2_1 VSS vx_copy VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcolumn2_1 column2_2 VSS column2_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcolumn2_2 VSS VSS column2_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcolumn3_0 column3_1 VSS vx_copy VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcolumn3_1 column3_2 VSS column3_1 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcolumn3_2 VSS VSS column3_2 VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* cell replica
* five cells share the 0.375 uA select sink (75 nA each). The selected cell runs at a lower
* source-drain voltage and carries about 0.75 of a replica cell, so the count sets the cell current.
Xreplica0 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xreplica1 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xreplica2 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xreplica3 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xreplica4 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* VSEL is decoupled to VX, not VSS, so a step on VX moves the selected gate with it and the cell
* current holds. The 220 fF is 30 times the row line, which dumps its charge here on every row change.
Xdecouple VSEL VX cap_cmim w=12u l=12u

* wire estimates
Cgate VG VSS 3f
Cbleed VBLEED VSS 3f
Ccopy vx_copy VSS 2f

.ends secmask_bias
