# Timestep collapse with a 5 ns and a 2 ns step limit, and the 5 ns limit back

## Cause

With the step limit of the calibration transient raised from 2 ns to 5 ns, sample 1 at tt (`signoff sim signoff/secmask.toml calibration --corner tt --samples 2 -j 2`, schematic) stopped with "Timestep too small" at 12.2512 us, 1.2 ns after the falling clock edge of the c − k decision of bit 2. Every later `resume` stopped at the same point, so the interpolation of the input found no sample after the decision and the run ended with a divide error.

## Fix

The transient keeps its 2 ns step limit. The same run.sp with only that change, rerun by hand, passed to the end in 4.3 CPU minutes against about 3.7 at 5 ns.

## Again at trtol 7

With `set xtrtol=7` in place of XSPICE's trtol of 1 and the 2 ns limit kept, the CI run of commit 0bfdb42 stopped the calibration run of slow sample 3 at 7.36 us, in the reference phase, with "Timestep too small" and the cause unrecorded. Its other 17 calibration dies and, in hand reruns, all eight key dies ran through. A hand rerun of the run folder stopped at the same time and step. Reruns of that folder with a 1.5 ns or 1 ns limit at trtol 7, or with 2 ns at trtol 5 or 3, all ran through the search and reference phase. The calibration bench now has a 1 ns limit. The key bench keeps 2 ns.

## The 5 ns limit back, on the extracted core at trtol 7

The 1 ns limit put about 36 % of the time points of the search and reference phase into the stretches between the clock edges where nothing moves (tt sample 1 of the CI run of commit 9977527, rerun by hand to the end of that phase). The run folder of slow sample 3 of that CI run was rerun by hand to the end of the reference phase at several limits, eight runs at a time on 8 cores. It stopped again at 7.36 us with 2 ns and ran through with 1 ns (728 CPU s), 3 ns (669 s) and 5 ns (649 s). With breakpoints 3 and 2 ns before each clock edge, from a source on a node of its own, 2 ns ran through as well, but the breakpoints cost more time than they saved (709 CPU s at 2 ns, 674 s at 5 ns).

`signoff sim signoff/secmask.toml calibration` at tt, slow and fast (`-j 6` each, commit 8157615) then ran all 18 dies through with a 5 ns limit. The trim codes are those of the CI run of commit 9977527, and so are the masking steps except k+ of slow sample 3 (10 against 11). The residuals moved by at most 0.022 mV. Where the steps are the same, the masking thresholds moved by at most 0.28 mV, within the 0.5 mV to which the reads resolve. The calibration bench now has the 5 ns limit of the model and core calibration benches. The key bench keeps 2 ns. ngspice stops in the same place on every rerun of the same folder, so a run that passes here passes in CI, but any change to the circuit or the draw can move a stop to another die.

