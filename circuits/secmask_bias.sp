.subckt secmask_bias IBIAS VX VG VSEL VBLEED VDDA VSS

* reference diode, four units of 0.25 uA
Xreference0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference3 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sinks
Xsink_source source_gate IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsink_select VSEL IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos mirror
Xsource_diode source_gate source_gate VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsource_gate VG source_gate VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsource_bleed VBLEED source_gate VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regulator gate
* the copy runs at about 17 times the follower's current density, which lifts VX above vx_copy,
* and the cell-size diode below it makes VX track the cell threshold
Xfollower_copy VG VG vx_copy VSS sg13_lv_nmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
Xvx_diode VSS VSS vx_copy vx_copy sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bleeder gate
Xbleed_diode0 VBLEED VBLEED VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbleed_diode1 VBLEED VBLEED VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cell replica
* eight cells share one sink unit (31 nA each). The selected cell runs at a lower source-drain
* voltage and carries about 0.8 of a replica cell, so the count sets the cell current.
Xreplica0 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xreplica1 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xreplica2 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xreplica3 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xreplica4 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xreplica5 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xreplica6 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xreplica7 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* VSEL is decoupled to VX, not VSS, so a step on VX moves the selected gate with it and the cell
* current holds. The 220 fF is 30 times the row line, which dumps its charge here on every row change.
Xdecouple VSEL VX cap_cmim w=12u l=12u

* wire estimates
Cgate VG VSS 3f
Cbleed VBLEED VSS 3f

.ends secmask_bias
