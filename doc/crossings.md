# Crossings

Written by `make crossings` (scripts/crossings.sh) from runs of the array and calibration benches at the crossings of the specification's ranges: slow and fast over four dies, slow process at the high supply both cold and hot, fast process at the low supply both hot and cold, and typical transistors with the passives at both ends. Each section names the command that made it. The comparator and switch block are the netlists that signoff extracts from their layout; the bias, regulator, array and kit buffers are schematic.

## array_slow

`signoff sim signoff/secmask.toml array --corner slow --samples 4 -j 2 --out build/crossings/array_slow`

| Run | tau_ns | tau_balanced_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_sample_1 | 76.63 | 74.92 | 0.4314 | 235.6 | 1.965 | 48.48 | 149.4 | 459.5 | 27.78 | -4.424 |
| slow_sample_2 | 247.8 | 25.33 | 100.7 | 174.8 | 1.93 | 54.74 | 128.4 | 564.3 | 70.14 | -0.8421 |
| slow_sample_3 | 41.92 | 39.97 | -0.08364 | 257.1 | 1.865 | 39.39 | 135.7 | 452.7 | 50.47 | 2.445 |
| slow_sample_4 | 161.2 | 26.68 | 106.7 | 164.4 | 1.68 | 28.85 | 164.1 | 472.9 | 61.29 | -3.916 |
| range | 41.92 to 247.8 | 25.33 to 74.92 | -0.08364 to 106.7 | 164.4 to 257.1 | 1.68 to 1.965 | 28.85 to 54.74 | 128.4 to 164.1 | 452.7 to 564.3 | 27.78 to 70.14 | -4.424 to 2.445 |

## array_fast

`signoff sim signoff/secmask.toml array --corner fast --samples 4 -j 2 --out build/crossings/array_fast`

| Run | tau_ns | tau_balanced_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| fast_sample_1 | 45.41 | 44.86 | -0.00089 | 76.78 | 1.768 | 643.6 | 190.8 | 442.5 | 51.12 | -3.69 |
| fast_sample_2 | 39.02 | 21.97 | 1.468 | 86.07 | 1.657 | 650.9 | 171.3 | 464.2 | 102.4 | -0.6628 |
| fast_sample_3 | 34.38 | 33.12 | -0.2205 | 92.81 | 1.779 | 636.7 | 182 | 435.2 | 73.3 | 2.564 |
| fast_sample_4 | 41.52 | 25.26 | 1.227 | 80.69 | 1.642 | 623.9 | 210.5 | 453.1 | 83.36 | -3.477 |
| range | 34.38 to 45.41 | 21.97 to 44.86 | -0.2205 to 1.468 | 76.78 to 92.81 | 1.642 to 1.779 | 623.9 to 650.9 | 171.3 to 210.5 | 435.2 to 464.2 | 51.12 to 102.4 | -3.69 to 2.564 |

## array_ss_1v32

`signoff sim signoff/secmask.toml array --corner slow --at vdd=1.32 --at vddd=1.32 --samples 2 -j 2 --out build/crossings/array_ss_1v32`

| Run | tau_ns | tau_balanced_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_vdd_1.32_vddd_1.32_sample_1 | 75.01 | 73.35 | 0.4592 | 236.2 | 1.964 | 279.6 | 161.2 | 473.4 | 28.39 | -4.426 |
| slow_vdd_1.32_vddd_1.32_sample_2 | 235.7 | 24.64 | 100.4 | 174.9 | 1.917 | 286.1 | 140 | 579.7 | 71.99 | -0.8404 |
| range | 75.01 to 235.7 | 24.64 to 73.35 | 0.4592 to 100.4 | 174.9 to 236.2 | 1.917 to 1.964 | 279.6 to 286.1 | 140 to 161.2 | 473.4 to 579.7 | 28.39 to 71.99 | -4.426 to -0.8404 |

## array_ff_1v08

`signoff sim signoff/secmask.toml array --corner fast --at vdd=1.08 --at vddd=1.08 --samples 2 -j 2 --out build/crossings/array_ff_1v08`

| Run | tau_ns | tau_balanced_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| fast_vdd_1.08_vddd_1.08_sample_1 | 45.87 | 45.32 | -0.0174 | 76.31 | 1.766 | 411.5 | 181.2 | 431 | 50.42 | -3.677 |
| fast_vdd_1.08_vddd_1.08_sample_2 | 39.37 | 22.28 | 1.24 | 85.61 | 1.657 | 418.8 | 161.9 | 452.7 | 100.7 | -0.6615 |
| range | 39.37 to 45.87 | 22.28 to 45.32 | -0.0174 to 1.24 | 76.31 to 85.61 | 1.657 to 1.766 | 411.5 to 418.8 | 161.9 to 181.2 | 431 to 452.7 | 50.42 to 100.7 | -3.677 to -0.6615 |

## array_passives_wcs

`signoff sim signoff/secmask.toml array --corner tt_passives_wcs --samples 2 -j 2 --out build/crossings/array_passives_wcs`

| Run | tau_ns | tau_balanced_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_passives_wcs_sample_1 | 62.86 | 62.75 | 0.1364 | 161.5 | 1.947 | 331.5 | 169 | 455.3 | 37.66 | -4.414 |
| tt_passives_wcs_sample_2 | 156.8 | 23.41 | 26.43 | 140 | 1.898 | 338.2 | 148.7 | 511.8 | 85.24 | -0.7827 |
| range | 62.86 to 156.8 | 23.41 to 62.75 | 0.1364 to 26.43 | 140 to 161.5 | 1.898 to 1.947 | 331.5 to 338.2 | 148.7 to 169 | 455.3 to 511.8 | 37.66 to 85.24 | -4.414 to -0.7827 |

## array_passives_bcs

`signoff sim signoff/secmask.toml array --corner tt_passives_bcs --samples 2 -j 2 --out build/crossings/array_passives_bcs`

| Run | tau_ns | tau_balanced_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_passives_bcs_sample_1 | 62.86 | 62.75 | 0.1386 | 161.5 | 1.947 | 331.5 | 169 | 455.3 | 37.66 | -4.414 |
| tt_passives_bcs_sample_2 | 156.8 | 23.41 | 26.43 | 140 | 1.898 | 338.2 | 148.7 | 511.8 | 85.24 | -0.7827 |
| range | 62.86 to 156.8 | 23.41 to 62.75 | 0.1386 to 26.43 | 140 to 161.5 | 1.898 to 1.947 | 331.5 to 338.2 | 148.7 to 169 | 455.3 to 511.8 | 37.66 to 85.24 | -4.414 to -0.7827 |

## calibration_ss_1v32

`signoff sim signoff/secmask.toml calibration --corner slow --at vdd=1.32 --at vddd=1.32 --samples 2 -j 2 --out build/crossings/calibration_ss_1v32`

| Run | trim_code | mask_step_plus | mask_step_minus | trim_step_mv | vref_mv | residual_mv | mask_mv | equalize_cm_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| slow_vdd_1.32_vddd_1.32_sample_1 | 22 | 11 | 10 | 0.6686 | 7.393, 7.386 | -0.1093 | 7.059, 7.65 | 237.6 | 3.278, 3.273 |
| slow_vdd_1.32_vddd_1.32_sample_2 | 29 | 12 | 10 | 0.6788 | 7.551, 7.55 | -0.3287 | 7.922, 8.369 | 261.4 | 1.414, 1.327 |
| range | 22 to 29 | 11 to 12 | 10 to 10 | 0.6686 to 0.6788 | 7.386 to 7.551 | -0.3287 to -0.1093 | 7.059 to 8.369 | 237.6 to 261.4 | 1.327 to 3.278 |

## calibration_ss_hot_1v32

`signoff sim signoff/secmask.toml calibration --corner slow_hot --at vdd=1.32 --at vddd=1.32 --samples 2 -j 2 --out build/crossings/calibration_ss_hot_1v32`

| Run | trim_code | mask_step_plus | mask_step_minus | trim_step_mv | vref_mv | residual_mv | mask_mv | equalize_cm_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot_vdd_1.32_vddd_1.32_sample_1 | 22 | 11 | 10 | 0.7042 | 7.67, 7.664 | -0.2792 | 7.767, 7.725 | 177.2 | 3.721, 3.805 |
| slow_hot_vdd_1.32_vddd_1.32_sample_2 | 29 | 11 | 10 | 0.7186 | 7.804, 7.802 | -0.4009 | 7.861, 7.948 | 199.4 | 1.698, 1.706 |
| range | 22 to 29 | 11 to 11 | 10 to 10 | 0.7042 to 0.7186 | 7.664 to 7.804 | -0.4009 to -0.2792 | 7.725 to 7.948 | 177.2 to 199.4 | 1.698 to 3.805 |

## calibration_ff_1v08

`signoff sim signoff/secmask.toml calibration --corner fast --at vdd=1.08 --at vddd=1.08 --samples 2 -j 2 --out build/crossings/calibration_ff_1v08`

| Run | trim_code | mask_step_plus | mask_step_minus | trim_step_mv | vref_mv | residual_mv | mask_mv | equalize_cm_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| fast_vdd_1.08_vddd_1.08_sample_1 | 24 | 8 | 7 | 0.7986 | 6.047, 6.053 | -0.07338 | 6.383, 6.395 | 76.46 | 7.173, 7.109 |
| fast_vdd_1.08_vddd_1.08_sample_2 | 30 | 9 | 7 | 0.7957 | 6.348, 6.354 | -0.3131 | 6.881, 7.443 | 98.51 | 3.074, 3.06 |
| range | 24 to 30 | 8 to 9 | 7 to 7 | 0.7957 to 0.7986 | 6.047 to 6.354 | -0.3131 to -0.07338 | 6.383 to 7.443 | 76.46 to 98.51 | 3.06 to 7.173 |

## calibration_ff_cold_1v08

`signoff sim signoff/secmask.toml calibration --corner fast --at temp=0 --at vdd=1.08 --at vddd=1.08 --samples 2 -j 2 --out build/crossings/calibration_ff_cold_1v08`

| Run | trim_code | mask_step_plus | mask_step_minus | trim_step_mv | vref_mv | residual_mv | mask_mv | equalize_cm_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| fast_temp_0.0_vdd_1.08_vddd_1.08_sample_1 | 23 | 9 | 8 | 0.7133 | 6.262, 6.264 | -0.152 | 6.34, 6.5 | 134.8 | 3.194, 3.142 |
| fast_temp_0.0_vdd_1.08_vddd_1.08_sample_2 | 31 | 9 | 9 | 0.7266 | 6.423, 6.428 | 0.2275 | 7.105, 7.427 | 159.9 | 1.13, 1.13 |
| range | 23 to 31 | 9 to 9 | 8 to 9 | 0.7133 to 0.7266 | 6.262 to 6.428 | -0.152 to 0.2275 | 6.34 to 7.427 | 134.8 to 159.9 | 1.13 to 3.194 |

## calibration_passives_wcs

`signoff sim signoff/secmask.toml calibration --corner tt_passives_wcs --samples 2 -j 2 --out build/crossings/calibration_passives_wcs`

| Run | trim_code | mask_step_plus | mask_step_minus | trim_step_mv | vref_mv | residual_mv | mask_mv | equalize_cm_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt_passives_wcs_sample_1 | 22 | 12 | 11 | 0.6689 | 7.617, 7.614 | -0.1069 | 7.944, 8.11 | 162.3 | 3.403, 3.396 |
| tt_passives_wcs_sample_2 | 30 | 12 | 11 | 0.676 | 7.776, 7.776 | 0.06448 | 8.045, 8.18 | 185.9 | 1.401, 1.457 |
| range | 22 to 30 | 12 to 12 | 11 to 11 | 0.6689 to 0.676 | 7.614 to 7.776 | -0.1069 to 0.06448 | 7.944 to 8.18 | 162.3 to 185.9 | 1.401 to 3.403 |

## calibration_passives_bcs

`signoff sim signoff/secmask.toml calibration --corner tt_passives_bcs --samples 2 -j 2 --out build/crossings/calibration_passives_bcs`

| Run | trim_code | mask_step_plus | mask_step_minus | trim_step_mv | vref_mv | residual_mv | mask_mv | equalize_cm_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt_passives_bcs_sample_1 | 24 | 8 | 8 | 0.7714 | 6.263, 6.261 | 0.4707 | 6.581, 7.304 | 162.3 | 3.284, 3.256 |
| tt_passives_bcs_sample_2 | 30 | 9 | 8 | 0.7695 | 6.394, 6.396 | 0.04727 | 6.602, 7.249 | 185.9 | 1.351, 1.349 |
| range | 24 to 30 | 8 to 9 | 8 to 8 | 0.7695 to 0.7714 | 6.261 to 6.396 | 0.04727 to 0.4707 | 6.581 to 7.304 | 162.3 to 185.9 | 1.349 to 3.284 |
