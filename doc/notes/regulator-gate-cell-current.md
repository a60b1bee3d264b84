# Regulator gate compliance at twice the cell current

## Cause

Raising the cell current from 25 to 57 nA put 110 nA more through the follower and lifted the selected-cell drain, so the 40 um follower with a 0.5 um copy gave VG = 1011 mV at slow, 55 mV above the 956 mV that the mirror allows, and 63 nA of cell current (replica ratio 0.84) at tt. The single cell-size diode that set vx_copy also moved VX by its own 15.8 mV mismatch on every die.

## Fix

The follower is 240 um by 2 um, which takes its gate-source voltage at slow from 262 to about 200 mV. vx_copy now comes from four stacks of three cells with their gates at VSS and their wells at VX, so it sits 4 to 11 mV above the row-0 drain at slow, tt and fast, and the copy is 3 um wide. The select sink is 0.375 uA into five replica cells, and the bleeder is a series pair at 62 nA, because the select sink already draws from VX. At slow VG margin is 29 to 55 mV and the row-0 headroom 29 to 64 mV over four dies; at tt the cell current is 57.3 nA with a replica ratio of 0.79.
