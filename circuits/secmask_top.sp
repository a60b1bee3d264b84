* secmask_top
.subckt secmask_top VDDA VDDD VSS IBIAS CLK ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 READ EQ
+ REF SIGN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CENTRE EN DEC

* VDDD feeds only the controller and its drivers, which sit outside this cell
xbias IBIAS VX VG VSEL VBLEED VDDA VSS secmask_bias
xregulator VG VBLEED VX VDDA VSS secmask_regulator
xarray VX VSEL ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 OUTL OUTR VDDA VSS secmask_array
xswitches OUTL OUTR INP INN READ EQ REF SIGN CLK EN IBIAS VDDA VSS secmask_switches
xcomparator INP INN CLK EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CENTRE DEC VDDA VSS secmask_comparator

* wire estimates between blocks, 0.1 fF/um on metal 2
cwire_vx VX VSS 8f
cwire_vsel VSEL VSS 6f
cwire_outl OUTL VSS 4f
cwire_outr OUTR VSS 4f
cwire_inp INP VSS 2f
cwire_inn INN VSS 2f
.ends
