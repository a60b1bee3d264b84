# Timestep collapse with a 5 ns and a 2 ns step limit

## Cause

With the step limit of the calibration transient raised from 2 ns to 5 ns, sample 1 at tt (`signoff sim signoff/secmask.toml calibration --corner tt --samples 2 -j 2`, schematic) stopped with "Timestep too small" at 12.2512 us, 1.2 ns after the falling clock edge of the c − k decision of bit 2. Every later `resume` stopped at the same point, so the interpolation of the input found no sample after the decision and the run ended with a divide error.

## Fix

The transient keeps its 2 ns step limit. The same run.sp with only that change, rerun by hand, passed to the end in 4.3 CPU minutes against about 3.7 at 5 ns.

## Again at trtol 7

With `set xtrtol=7` in place of XSPICE's trtol of 1 and the 2 ns limit kept, the CI run of commit 0bfdb42 stopped the calibration run of slow sample 3 at 7.36 us, in the reference phase, with "Timestep too small" and the cause unrecorded. Its other 17 calibration dies and, in hand reruns, all eight key dies ran through. A hand rerun of the run folder stopped at the same time and step. Reruns of that folder with a 1.5 ns or 1 ns limit at trtol 7, or with 2 ns at trtol 5 or 3, all ran through the search and reference phase. The calibration bench now has a 1 ns limit. The key bench keeps 2 ns.
