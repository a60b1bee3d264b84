# Masking threshold above 9 mV with slow transistors at 70 °C

## Fault

At ss, 1.08 V and 70 °C with the passives at wcs (corner slow_hot of `signoff/secmask.toml`), `signoff sim signoff/secmask.toml calibration --corner slow_hot --samples 6 -j 6` on the circuits of commit 05e4790 (extracted core, seeds 1 to 6) gave these figures. mask_mv is given for +k, then −k.

| Die | trim_code | k+, k− | vref_mv | residual_mv | mask_mv | trim_step_mv | cal_error |
|---|---|---|---|---|---|---|---|
| 1 | 20 | 12, 12 | 7.59 | −0.20 | 8.25, 8.36 | 0.64 | 0 |
| 2 | 29 | 12, 12 | 7.72 | −0.65 | 8.44, 9.003 | 0.67 | 0 |
| 3 | 46 | 12, 12 | 7.31 | −0.19 | 8.36, 7.86 | 0.62 | 0 |
| 4 | 11 | 13, 15 | 7.65 | −0.32 | 9.26, 6.65 | 0.53 | 1 |
| 5 | 23 | 14, 12 | 7.86 | −0.80 | 8.70, 7.92 | 0.59 | 0 |
| 6 | 43 | 12, 13 | 7.79 | −0.87 | 8.40, 7.86 | 0.63 | 0 |

Die 2 misses the 9 mV limit at c − k. Die 4 misses at c + k, but its calibrated code of 11 leaves c − k below code 0, so k− runs to 15 and the die sets cal_error. The row mask_threshold_slow_hot holds the first three dies, the smallest set that shows the miss; each die costs about 600 CPU seconds of the sign-off run.

## Cause

Read from the thresholds of the same dies, the reference searches counted k as if V_REF were larger than the input that the reads need at the same code. Die 2 judged code c − 12 not yet past −V_REF (−7.72 mV) in its k− search, while its read threshold at c − 13 lies at −9.66 mV, so at c − 12 it lies near −9.0 mV with a step of about 0.7 mV, some 1.3 mV beyond −V_REF.

The comparator's threshold and step depend on how long it rested before an evaluation. The controller evaluates on every clock in the search and in both reference searches, but in the reads it raises comp_en only on clocks 3, 6 and 9 of each bit, so each read decision comes two or more idle clocks after the last evaluation. During every reset phase the FIA's common node fia_top, with the wells of the pmos pair, is cut from the reservoir and leaks down through the pair into the outputs held at VSS. The longer the rest, the lower fia_top starts the next evaluation, and the larger the trim step.

A hand-written deck of the extracted comparator and switch block alone (the core calibration bench's sources and drivers, slow_hot models with mismatch seed 3, read mode at a fixed code, each threshold bisected on the input before the hold opens, one transient of four clocks a probe) gave:

| comp_en | fia_top as the evaluation starts | Threshold, code 32 | Threshold, code 44 | Step, codes 32 to 44 |
|---|---|---|---|---|
| on every clock | 0.496 V | 5.45 to 5.50 mV | 13.28 to 13.38 mV | 0.655 mV |
| low for the two clocks before the decision | 0.429 V | 5.88 to 5.90 mV | 14.71 to 14.74 mV | 0.736 mV |

The same deck gave the reference-mode flip at code 44 within 0.1 mV of the read threshold when both ran on every clock. So the reads take k steps that are about 12 % larger than the steps the searches counted, and the masking threshold lands about 12 % beyond V_REF plus the truncation. V_REF is highest with slow transistors hot (7.31 to 7.86 mV on the six dies, against 6.97 to 7.63 mV at slow), so this corner passes 9 mV first.

Hand reruns of the run folders of dies 2 and 6 with the inputs and the reference network saved also show a kick on the reference network as the hold opens: the difference of its two ends rises by about 3.5 mV within 1 ns. Between the hold and the start of the evaluation, the held difference moves up to 0.5 mV further from zero in reference mode than in read mode (0.01 and 0.48 mV for +k and −k on die 6, 0.13 and 0.18 mV on die 2). held_reference_mv, read as the evaluation starts, holds this part and also a shift of 2.2 to 2.9 mV towards positive that read mode shows as well (2.6 to 2.8 mV on the same dies). The reference-mode part is smaller than the step change above.

## Fix

Commit 352b3bb: the controller raises comp_en at clock 2 of each bit and keeps it high to clock 9, with the codes c + k, c − k and c set for clocks 2, 5 and 8 (doc/attempts/mask_threshold_slow_hot.md, attempt 4). Each read decision, still at clocks 3, 6 and 9, now follows an evaluation at its own code on the clock before, as each decision of the searches does. The core calibration bench reads the same way.

`signoff sim signoff/secmask.toml calibration --corner slow_hot --samples 3` on commit 352b3bb (extracted core) gave:

| Die | trim_code | k+, k− | vref_mv | residual_mv | mask_mv | trim_step_mv |
|---|---|---|---|---|---|---|
| 1 | 20 | 12, 12 | 7.59 | −0.18 | 8.20, 8.42 | 0.64 |
| 2 | 29 | 12, 12 | 7.72 | +0.05 | 8.24, 8.26 | 0.63 |
| 3 | 46 | 12, 12 | 7.31 | −0.37 | 7.92, 7.42 | 0.59 |

The comparator now evaluates on eight clocks of each bit instead of three, which raises the analog power and the run time of every calibration and key run (README, Results and Run time).

## Runs after the fix

- `.ci/run` on a clean clone of commit 5202491 (empty HOME): both configurations SIGNOFF PASS in 6398 s. mask_threshold_slow_hot reads 7.42 to 8.42 mV on its three dies, mask_threshold 6.75 to 8.27 mV and residual_offset −0.66 to +0.31 mV over tt, slow and fast (six dies each), and core_residual_offset −0.42 to +0.15 mV over 18 dies, all extracted core. Every die of both benches now ends inside the ±0.75 mV residual budget.
- `make crossings` on commit 352b3bb (extracted core, two dies a case): the masking threshold reads 6.34 to 8.37 mV at ss 1.32 V 0 °C and 70 °C, ff 1.08 V 70 °C and 0 °C, and tt with the passives at wcs and bcs (`doc/crossings.md`). ff at 1.32 V and 0 °C and tt away from 1.20 V and 27 °C were not run.
- Analog power at tt rose from 6.65 to 7.15 uW to 9.32 to 9.81 uW (limit 20 uW), at slow from 5.54 to 7.70 uW and at fast from 8.19 to 11.44 uW.
- The mean trim step over c ± k that the calibration bench reads is now the clocked step the searches use: 0.59 to 0.67 mV at slow against 0.65 to 0.73 mV before (sign-off run of commit 8157615), 9 % lower at the low end, against the listed 1.0 mV budget (signoff/pending, trim_step_budget). The circuit's step did not change; the reads no longer see the rested one.
- CPU time: 19 to 29 % more a calibration run and 13 to 17 % a key run in runs side by side (doc/attempts/mask_threshold_slow_hot.md, attempt 4), about 3,700 CPU s of a sign-off run; the core calibration bench kept its cost (13.0 against 14.0 CPU minutes for two tt dies).
