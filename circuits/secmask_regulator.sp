.subckt secmask_regulator VG VBLEED VX VDDA VSS

Xfollower VDDA VG VX VSS sg13_lv_nmos w=20u l=2u ng=4 as=3.4p ad=3.4p ps=25u pd=25u  $ wide and long for weak inversion, about 0.21 V gate-source
Xbleeder VX VBLEED VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bias unit, keeps VX defined with no cell selected

* holds VX against column switching
Xhold VX VSS cap_cmim w=12u l=12u

.ends secmask_regulator
