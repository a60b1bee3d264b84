# Timestep collapse with a 5 ns step limit

## Cause

With the step limit of the calibration transient raised from 2 ns to 5 ns, sample 1 at tt (`signoff sim signoff/secmask.toml calibration --corner tt --samples 2 -j 2`, schematic) stopped with "Timestep too small" at 12.2512 us, 1.2 ns after the falling clock edge of the c − k decision of bit 2. Every later `resume` stopped at the same point, so the interpolation of the input found no sample after the decision and the run ended with a divide error.

## Fix

The transient keeps its 2 ns step limit. The same run.sp with only that change, rerun by hand, passed to the end in 4.3 CPU minutes against about 3.7 at 5 ns.
