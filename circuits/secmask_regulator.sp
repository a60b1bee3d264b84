.subckt secmask_regulator VG VBLEED VX VDDA VSS

* follower, weak inversion at about 0.47 uA
* the width keeps its gate-source voltage near 0.26 V at slow, so VG stays within the mirror's
* compliance while VX still clears the selected-cell drain by 0.1 V
Xfollower VDDA VG VX VSS sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* bleeder, keeps VX defined with no cell selected
Xbleeder VX VBLEED VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* holds VX against column switching
Xhold VX VSS cap_cmim w=12u l=12u

.ends secmask_regulator
