.subckt secmask_bias IBIAS VX VG VSEL VBLEED VDDA VSS

* reference diode
Xreference0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ four units of 0.25 uA, long for low output conductance
Xreference1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit
Xreference2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit
Xreference3 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit

* sinks
Xsink_source source_gate IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one unit feeds the pmos mirror
Xsink_select VSEL IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one unit, weak inversion so it holds down to VSEL near 0.15 V

* pmos mirror
Xsource_diode source_gate source_gate VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long for matched legs
Xsource_gate VG source_gate VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same unit, needs only 4 Ut below VDDA
Xsource_bleed VBLEED source_gate VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same unit

* regulator gate
Xfollower_copy VG VG vx_copy VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ follower length at about 25 times its current density, which lifts VX above vx_copy
Xvx_diode VSS VSS vx_copy vx_copy sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ cell size, so VX tracks the cell threshold

* bleeder gate
Xbleed_diode0 VBLEED VBLEED VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two units against one bleeder unit
Xbleed_diode1 VBLEED VBLEED VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ unit

* cell replica
* seven cells share one sink unit. The selected cell runs at a lower source-drain voltage and
* carries about 0.8 of a replica cell, so the count sets the cell current.
Xreplica0 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ cell size
Xreplica1 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ cell size
Xreplica2 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ cell size
Xreplica3 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ cell size
Xreplica4 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ cell size
Xreplica5 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ cell size
Xreplica6 VSEL VSEL VX VX sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ cell size

* VSEL is decoupled to VX, not VSS, so a step on VX moves the selected gate with it and the cell
* current holds. About 220 fF is 30 times the row line, which dumps its charge here on every row change.
Xdecouple VSEL VX cap_cmim w=12u l=12u

* wire estimates
Cgate VG VSS 3f  $ 30 um to the regulator at 0.1 fF/um
Cbleed VBLEED VSS 3f  $ 30 um to the regulator at 0.1 fF/um

.ends secmask_bias
