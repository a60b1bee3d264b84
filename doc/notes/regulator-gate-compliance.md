# Regulator gate above the mirror compliance at slow

## Cause

At slow (ss, 1.08 V, 0 °C) VG sat at 979 mV, above the 956 mV (VDDA − 4 Ut − 0.03 V) that the PMOS mirror driving it can reach. The follower (20 um by 2 um) needed 284 mV of gate-source voltage at its 0.44 uA, and its copy in the bias (0.5 um by 2 um) placed VG that far above the VX that the row-0 drain needs.

## Fix

The follower is 40 um wide (8 fingers) and its copy 1.25 um, so both run at a lower current density. At slow VG is now 935 mV (21 mV of margin) and VX 674 mV, 131 mV above the selected-cell drain at row 0. The larger follower gate is charged by the 0.25 uA mirror, so VG takes longer to come up after power-on.
