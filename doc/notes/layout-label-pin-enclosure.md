# Port pins past the end of their spine

## Cause

The same run found 14 Pin.f_M4 errors (Metal4 enclosure of Metal4 pin). Each port label and its 0.4 um pin box were placed at the topmost track of the net, where the spine ends only 0.145 um above the via, so the pin box stuck out of the Metal4.

## Fix

Labels and pin boxes sit at the middle of the spine of their net.
