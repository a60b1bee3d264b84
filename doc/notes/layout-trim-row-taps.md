# Trim driver rows without their right-hand taps

## Cause

After the trim drivers were scaled with their bits, DRC reported 6 LU.a errors (p+ Activ in NWell more than 20 um from a well tie) at the right-hand end of the 27 um trim driver row. The edit that folded the drivers into fingers had also dropped the taps that closed both trim rows, so each row kept a tap at its left end only.

## Fix

Both trim rows end in a tap again. Every row of the script starts and ends with a tap.
