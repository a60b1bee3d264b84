# Trim step doubled at a high input common mode

## Cause

The comparator bench at tt with the array source at 0.35 V (`signoff sim signoff/secmask.toml comparator --corner tt --at common_mode=0.35 --out build/switches_runs_cm_high`) gives an input-referred step of 2.26 mV at mid-code and 3.17 mV at code 56, against 1.13 to 1.29 mV at 0.2 V and 1.07 to 1.21 mV at 0.12 V. The kick lifts the held inputs by about 85 mV more, and the gain of the floating pair falls with the input level. A die whose array sits near 0.35 V would calibrate to within half a step, or about 1.1 mV, and not the 0.75 mV of the residual budget.

## Fix

None yet. The array's common mode at tt is 0.17 to 0.20 V, where the step is within its budget. The step must be characterised against the common mode of each corner, and the model must take it from there.
