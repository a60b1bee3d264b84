# Cell currents of the calibration bench

## Cause

The calibration bench fed the array's loads from two ideal 57 nA sources with every column open, the selected-cell current of the array bench at tt. The cells themselves carry 28 to 70 nA at slow and 51 to 102 nA at fast, so at those corners the loads, the output common mode and the output resistance that the comparator sees in the search, the reference phase and the reads were those of the tt die. The held pair's own mismatch never reached the inputs either.

## Fix

The bench holds address 0. Its row and column lines are tied through 1 kOhm to the logic supply or to ground, after the macro, so that every device up to and including the macro keeps the order of the key bench, and the controller's row and column outputs end on 5 fF. Kit buffers drove these lines at first; they never switch, so the ties replaced them to save 32 devices of run time, with the same search figures on the dies of the sign-off runs of commits e19495f and ae5f07d. The two cells of that address carry their own current at every corner and sample, and the bench sources set only the current difference that the read bisection needs. The bisection's first line starts from the measured difference of the two cell currents, and the difference is limited so that each output keeps a fifth of its cell's current.

On the extracted comparator and switch block, `signoff sim signoff/secmask.toml calibration --corner tt --samples 6 -j 2` (commit d5afba4, seeds 1 to 6) met both rows on the held address.

| Die | trim_code | k+, k− | cal_error | residual_mv | mask_mv | vref_mv | held_reference_mv | cell_current_na | trim_step_mv | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1 | 30 | 10, 10 | 0 | −0.44 | 8.15, 8.26 | 6.94, 6.94 | 10.44, 6.51 | 38.1, 38.0 | 0.746 | 1082 |
| tt 2 | 40 | 10, 10 | 0 | −0.28 | 8.28, 7.86 | 7.08, 7.09 | 11.03, 6.12 | 43.9, 128.0 | 0.733 | 1032 |
| tt 3 | 34 | 9, 10 | 0 | +0.12 | 6.85, 6.68 | 6.65, 6.65 | 9.94, 6.04 | 63.7, 58.8 | 0.677 | 948 |
| tt 4 | 31 | 10, 9 | 0 | −0.16 | 7.49, 7.20 | 7.00, 7.00 | 10.86, 6.11 | 35.2, 108.1 | 0.734 | 1012 |
| tt 5 | 19 | 9, 10 | 0 | −0.03 | 7.42, 7.26 | 7.22, 7.22 | 8.45, 8.83 | 41.4, 39.1 | 0.734 | 967 |
| tt 6 | 11 | 9, 10 | 0 | +0.15 | 7.15, 7.40 | 7.15, 7.15 | 7.52, 9.72 | 47.8, 56.2 | 0.727 | 911 |

In these runs the held reference was read as the latch fired, in one trial of each reference search. It differed from V_REF by up to 4 mV in one polarity and less than 1 mV in the other, and the larger side followed the calibrated code, while k+ and k− stayed within one code of each other. The FIA's own swing during integration, which depends on the trial's overdrive, was in that figure. The bench now reads it as `evaluate` crosses mid-supply, before the pair has swung. On the tt die without mismatch (`signoff sim signoff/secmask.toml calibration --corner tt --samples 0 -j 1`, commit 1b39d91) that gave 9.95 and 4.58 mV against a V_REF of 6.88 mV, with k+ and k− both 10 and masking thresholds of 7.74 and 7.68 mV. So even at the start of the evaluation the held inputs differ from V_REF by about 3 mV in a sign-dependent way that the decisions do not show, and the figure is printed for comparison only, not as the hold error.

Two dies each at slow and fast (`signoff sim signoff/secmask.toml calibration --corner C --samples 2 -j 1`, same commit, seeds 1 and 2, extracted) also met both rows. Slow die 1 needed all eight read bits to narrow its intervals to 0.42 mV.

| Die | trim_code | k+, k− | cal_error | residual_mv | mask_mv | vref_mv | held_reference_mv | cell_current_na | trim_step_mv | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| slow 1 | 29 | 12, 11 | 0 | −0.71 | 7.80, 8.33 | 7.31, 7.31 | 8.95, 7.64 | 27.4, 28.4 | 0.672 | 932 |
| slow 2 | 42 | 12, 10 | 0 | −0.98 | 8.80, 8.70 | 7.47, 7.46 | 9.79, 7.04 | 34.1, 106.4 | 0.729 | 879 |
| fast 1 | 30 | 8, 7 | 0 | +0.28 | 6.96, 7.22 | 6.11, 6.12 | 12.18, 4.01 | 53.0, 51.1 | 0.886 | 822 |
| fast 2 | 38 | 7, 7 | 0 | +0.07 | 7.50, 7.13 | 6.42, 6.42 | 12.52, 4.18 | 57.1, 150.7 | 0.915 | 797 |
