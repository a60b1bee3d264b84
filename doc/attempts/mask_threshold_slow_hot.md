# Masking threshold with slow transistors at 70 °C

The row mask_threshold_slow_hot (`signoff/secmask.toml`, ss, 1.08 V, 70 °C, wcs passives) must hold mask_mv within 5 to 9 mV. On the six dies of `signoff sim signoff/secmask.toml calibration --corner slow_hot --samples 6 -j 6` (circuits of commit 05e4790, extracted core) it reads 6.65 to 9.26 mV; die 2 misses at 9.003 mV and die 4, which sets cal_error, at 9.26 mV (doc/notes/masking-threshold-slow-hot.md).

Attempts 1, 2 and 4 reran the six run folders of that run by hand (`ngspice -b run.sp` with the run's .spiceinit, six at a time), each with one change. Attempt 3 used a deck of the extracted comparator and switch block alone. mask_mv is given for +k, then −k.

| Die | Before | 1: 40 fF across the reference ends | 2: 30 fF from each end to VSS | 4: reads on every clock |
|---|---|---|---|---|
| 1 | 8.25, 8.36 | 7.45, 7.74 | 7.41, 7.74 | 8.20, 8.42 |
| 2 | 8.44, 9.003 | 8.43, 9.00 | 8.44, 9.01 | 8.24, 8.26 |
| 3 | 8.36, 7.86 | 7.50, 7.33 | 7.50, 7.33 | 7.92, 7.42 |
| 4 (cal_error) | 9.26, 6.65 | 9.26, 6.65 | 9.27, 6.66 | 9.29, 6.71 |
| 5 | 8.70, 7.92 | 8.70, 7.92 | 8.43, 7.94 | 7.83, 8.51 |
| 6 | 8.40, 7.86 | 8.40, 7.86 | 8.38, 7.87 | 8.18, 7.73 |

## Attempt 1: a capacitor across the reference ends

An ideal 40 fF capacitor between reference_high and reference_low, added to the extracted switch block of each run folder, damps the 3.5 mV kick that the hold edge puts across the ends. k− fell by one on dies 1 and 3, and die 2 still read 9.00 mV. Not kept.

## Attempt 2: a capacitor on each reference end

30 fF from each end to VSS, in the same way, gave the same k as attempt 1 and left die 2 at 9.01 mV. Not kept.

## Attempt 3: a keeper on the FIA's common node

A pmos diode of 0.15/1 um from VDDA to fia_top, in the extracted comparator of the core deck (slow_hot, seed 3), held fia_top at 0.583 V at the start of every evaluation whether the comparator had rested or not, and the thresholds at codes 32 and 44 agreed within 0.05 mV between the two. But the step fell to 0.568 mV, against 0.736 mV in the reads now, which would worsen the trim step budget's figure by about a quarter, so no macro run was made and the change was not kept. With the pmos wells of the pair on VDDA instead, the rested step was still 9 % larger than the clocked one.

## Attempt 4: reads on every clock

The controller held comp_en high from clock 1 to clock 9 of each bit, with the trim codes c + k, c − k and c set on clocks 1, 4 and 7, so that every read decision follows an evaluation on the clock before it, as in the search and the reference searches (the controller RTL changed in a copy, compiled into the run folders' d_cosim model). Every die without cal_error met the row, at 7.42 to 8.51 mV, and the residuals moved to −0.37 to +0.05 mV from −0.87 to −0.19 mV. The trim step of the reads fell by 0 to 6 %. Each run took 668 to 728 s of ngspice analysis time against 552 to 586 s for the runs before, 19 to 29 % more, both sets six at a time beside up to four other simulations. With the same controller in a copy of the tree (`signoff sim signoff/secmask.toml key --corner tt --samples 4 -j 4` beside the same command on the unchanged tree and four calibration runs, twelve runs at once at first, and `signoff sim signoff/secmask.toml calibration --corner fast --samples 2` and `--corner fast --at vdd=1.08 --at vddd=1.08 --samples 2`, extracted core):

| Run | Unchanged controller | Reads on every clock |
|---|---|---|
| key, tt dies 1 to 4: correct_fraction | 1 on every die | 1 on every die |
| key, tt dies 1 to 4: analog_power_uw | 6.65 to 7.15 | 9.32 to 9.81 |
| key, tt dies 1 to 4: analysis time | 969 to 1008 s | 1123 to 1160 s |
| key, slow and fast dies 1 and 2 (`--corner slow,fast --samples 2`): correct_fraction, analog_power_uw | 1; 5.54, 5.55 at slow and 8.19, 8.19 at fast (sign-off run of commit 096f64e) | 1; 7.70, 7.70 at slow and 11.43, 11.44 at fast |
| calibration, fast dies 1 and 2: mask_mv | 7.20, 7.49; 7.27, 7.32 (sign-off run of commit 096f64e) | 7.14, 7.59; 6.86, 7.74 |
| calibration, fast dies 1 and 2: residual_mv | −0.29, −0.33 | −0.37, −0.07 |
| calibration, ff at 1.08 V, dies 1 and 2: mask_mv | not run | 6.38, 6.40; 6.88, 7.44 |

Every key run took 88 calibration clocks, and each die kept its calibrated code. A key run took 13 to 17 % longer, a calibration run 19 to 29 % longer. Scaled from these runs, the change adds about 3,700 CPU seconds to a sign-off run, some 460 s on 8 cores: within the 7200 s landing limit on the day of the 5616 s run of commit 096f64e, at about it on the day of the 6679 s run of commit 8157615. Attempt 4 is in the product from commit 352b3bb, with the core calibration bench reading the same way (doc/notes/masking-threshold-slow-hot.md, Fix).
