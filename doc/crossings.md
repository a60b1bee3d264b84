# Crossings

Written by `make crossings` (scripts/crossings.sh) from schematic runs of the array and calibration benches at the crossings of the specification's ranges: slow and fast over four dies, slow process and cold at the high supply, fast process and hot at the low supply, and typical transistors with the passives at both ends. Each section names the command that made it. Every figure is from the schematic, made before the drawn core was extracted into the rows, with the regulator follower at 240/2 um and the earlier calibration bench (one fitted line for all three decisions), so the crossings must be rerun on the present tree.

## array_slow

`signoff sim signoff/secmask.toml array --corner slow --samples 4 -j 2 --out build/crossings/array_slow`

| Run | tau_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|
| slow_sample_1 | 48.43 | -0.001297 | 235.6 | 1.965 | 48.45 | 149.6 | 459.6 | 27.79 | -4.424 |
| slow_sample_2 | 173.6 | 79.03 | 174.8 | 1.93 | 54.73 | 128.5 | 564.5 | 70.17 | -0.8421 |
| slow_sample_3 | 26.57 | -0.034 | 257.1 | 1.863 | 39.35 | 135.9 | 452.9 | 50.49 | 2.445 |
| slow_sample_4 | 112.7 | 80.41 | 164.4 | 1.68 | 28.79 | 164.4 | 473.3 | 61.33 | -3.916 |
| range | 26.57 to 173.6 | -0.034 to 80.41 | 164.4 to 257.1 | 1.68 to 1.965 | 28.79 to 54.73 | 128.5 to 164.4 | 452.9 to 564.5 | 27.79 to 70.17 | -4.424 to 2.445 |

## array_fast

`signoff sim signoff/secmask.toml array --corner fast --samples 4 -j 2 --out build/crossings/array_fast`

| Run | tau_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|
| fast_sample_1 | 29.79 | -0.08096 | 76.14 | 1.767 | 646.7 | 176.7 | 425.7 | 50.09 | -3.633 |
| fast_sample_2 | 26.68 | 0.7398 | 85.37 | 1.658 | 654.1 | 157.4 | 447.3 | 99.83 | -0.6645 |
| fast_sample_3 | 22.62 | -0.1431 | 92.08 | 1.778 | 639 | 168 | 418.6 | 71.77 | 2.479 |
| fast_sample_4 | 28.21 | 0.5579 | 80.12 | 1.64 | 626.6 | 196.5 | 436.7 | 81.64 | -3.456 |
| range | 22.62 to 29.79 | -0.1431 to 0.7398 | 76.14 to 92.08 | 1.64 to 1.778 | 626.6 to 654.1 | 157.4 to 196.5 | 418.6 to 447.3 | 50.09 to 99.83 | -3.633 to 2.479 |

## array_ss_1v32

`signoff sim signoff/secmask.toml array --corner slow --at vdd=1.32 --at vddd=1.32 --samples 2 -j 2 --out build/crossings/array_ss_1v32`

| Run | tau_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|
| slow_vdd_1.32_vddd_1.32_sample_1 | 47.56 | -0.005939 | 236.2 | 1.965 | 279.8 | 160.5 | 472.5 | 28.35 | -4.426 |
| slow_vdd_1.32_vddd_1.32_sample_2 | 165.5 | 78.37 | 174.9 | 1.919 | 286.2 | 139.2 | 578.7 | 71.87 | -0.8406 |
| range | 47.56 to 165.5 | -0.005939 to 78.37 | 174.9 to 236.2 | 1.919 to 1.965 | 279.8 to 286.2 | 139.2 to 160.5 | 472.5 to 578.7 | 28.35 to 71.87 | -4.426 to -0.8406 |

## array_ff_1v08

`signoff sim signoff/secmask.toml array --corner fast --at vdd=1.08 --at vddd=1.08 --samples 2 -j 2 --out build/crossings/array_ff_1v08`

| Run | tau_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|
| fast_vdd_1.08_vddd_1.08_sample_1 | 30.06 | -0.08983 | 75.69 | 1.766 | 414 | 168.1 | 415.2 | 49.43 | -3.619 |
| fast_vdd_1.08_vddd_1.08_sample_2 | 26.94 | 0.6656 | 84.92 | 1.659 | 421.4 | 148.9 | 436.8 | 98.15 | -0.6616 |
| range | 26.94 to 30.06 | -0.08983 to 0.6656 | 75.69 to 84.92 | 1.659 to 1.766 | 414 to 421.4 | 148.9 to 168.1 | 415.2 to 436.8 | 49.43 to 98.15 | -3.619 to -0.6616 |

## array_passives_wcs

`signoff sim signoff/secmask.toml array --corner tt_passives_wcs --samples 2 -j 2 --out build/crossings/array_passives_wcs`

| Run | tau_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt_passives_wcs_sample_1 | 40.54 | -0.03272 | 161.2 | 1.944 | 332.6 | 162.2 | 447.3 | 37.24 | -4.412 |
| tt_passives_wcs_sample_2 | 110.2 | 13.48 | 139.8 | 1.903 | 339.4 | 142 | 503.6 | 84.06 | -0.7834 |
| range | 40.54 to 110.2 | -0.03272 to 13.48 | 139.8 to 161.2 | 1.903 to 1.944 | 332.6 to 339.4 | 142 to 162.2 | 447.3 to 503.6 | 37.24 to 84.06 | -4.412 to -0.7834 |

## array_passives_bcs

`signoff sim signoff/secmask.toml array --corner tt_passives_bcs --samples 2 -j 2 --out build/crossings/array_passives_bcs`

| Run | tau_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt_passives_bcs_sample_1 | 40.54 | -0.03077 | 161.2 | 1.944 | 332.6 | 162.2 | 447.3 | 37.24 | -4.412 |
| tt_passives_bcs_sample_2 | 110.2 | 13.48 | 139.8 | 1.903 | 339.4 | 142 | 503.6 | 84.06 | -0.7834 |
| range | 40.54 to 110.2 | -0.03077 to 13.48 | 139.8 to 161.2 | 1.903 to 1.944 | 332.6 to 339.4 | 142 to 162.2 | 447.3 to 503.6 | 37.24 to 84.06 | -4.412 to -0.7834 |

## calibration_ss_1v32

`signoff sim signoff/secmask.toml calibration --corner slow --at vdd=1.32 --at vddd=1.32 --samples 2 -j 2 --out build/crossings/calibration_ss_1v32`

| Run | trim_code | mask_step_plus | mask_step_minus | residual_mv | mask_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|
| slow_vdd_1.32_vddd_1.32_sample_1 | 33 | 7 | 6 | -0.3497 | 7.17, 7.453 | 1.703, 1.704 |
| slow_vdd_1.32_vddd_1.32_sample_2 | 35 | 7 | 7 | 0.4822 | 8.21, 8.228 | 1.245, 1.241 |
| range | 33 to 35 | 7 to 7 | 6 to 7 | -0.3497 to 0.4822 | 7.17 to 8.228 | 1.241 to 1.704 |

## calibration_ff_1v08

`signoff sim signoff/secmask.toml calibration --corner fast --at vdd=1.08 --at vddd=1.08 --samples 2 -j 2 --out build/crossings/calibration_ff_1v08`

| Run | trim_code | mask_step_plus | mask_step_minus | residual_mv | mask_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|
| fast_vdd_1.08_vddd_1.08_sample_1 | 34 | 4 | 5 | 0.267 | 6.049, 6.162 | 6.029, 6.026 |
| fast_vdd_1.08_vddd_1.08_sample_2 | 34 | 5 | 4 | -0.4019 | 5.755, 5.886 | 5.879, 5.877 |
| range | 34 to 34 | 4 to 5 | 4 to 5 | -0.4019 to 0.267 | 5.755 to 6.162 | 5.877 to 6.029 |

## calibration_passives_wcs

`signoff sim signoff/secmask.toml calibration --corner tt_passives_wcs --samples 2 -j 2 --out build/crossings/calibration_passives_wcs`

| Run | trim_code | mask_step_plus | mask_step_minus | residual_mv | mask_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|
| tt_passives_wcs_sample_1 | 34 | 6 | 7 | 0.2552 | 7.421, 7.687 | 2.131, 2.129 |
| tt_passives_wcs_sample_2 | 34 | 8 | 7 | -0.5235 | 8.408, 8.314 | 1.667, 1.677 |
| range | 34 to 34 | 6 to 8 | 7 to 7 | -0.5235 to 0.2552 | 7.421 to 8.408 | 1.667 to 2.131 |

## calibration_passives_bcs

`signoff sim signoff/secmask.toml calibration --corner tt_passives_bcs --samples 2 -j 2 --out build/crossings/calibration_passives_bcs`

| Run | trim_code | mask_step_plus | mask_step_minus | residual_mv | mask_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|
| tt_passives_bcs_sample_1 | 33 | 5 | 5 | -0.5304 | 7.199, 7.263 | 2.112, 2.127 |
| tt_passives_bcs_sample_2 | 34 | 5 | 5 | -0.1017 | 7.007, 7.064 | 1.631, 1.633 |
| range | 33 to 34 | 5 to 5 | 5 to 5 | -0.5304 to -0.1017 | 7.007 to 7.263 | 1.631 to 2.127 |
