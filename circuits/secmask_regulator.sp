.subckt secmask_regulator VG VBLEED VX VDDA VSS

* follower, weak inversion at about 0.55 uA
* The width keeps its gate-source voltage near 0.2 V at slow, so VG stays within the mirror's
* compliance while VX clears the selected-cell drain by more than 0.1 V on every die. The 1 um
* length halves the gate area of a 2 um device of the same gate-source voltage, because the 0.29 uA
* mirror charges this gate after power-on and VX must settle by the end of the settle phase.
Xfollower VDDA VG VX VSS sg13_lv_nmos w=280u l=1u ng=28 as=56.2p ad=53.2p ps=311.24u pd=290.64u

* bleeder, a series pair at 62 nA
* the select sink in the bias already draws 0.375 uA from VX through the replica, so this one
* is kept small to hold the follower current near 0.55 uA
Xbleeder_upper VX VBLEED bleed_middle VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbleeder_lower bleed_middle VBLEED VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* holds VX against column switching
Xhold VX VSS cap_cmim w=12u l=12u

.ends secmask_regulator
