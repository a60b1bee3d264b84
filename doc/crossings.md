# Crossings

Written by `make crossings` (scripts/crossings.sh) from schematic runs of the array and calibration benches at the crossings of the specification's ranges: slow and fast over four dies, slow process and cold at the high supply, fast process and hot at the low supply, and typical transistors with the passives at both ends. Each section names the command that made it. Every figure is from the schematic.

## array_slow

`signoff sim signoff/secmask.toml array --corner slow --samples 4 -j 2 --out build/crossings/array_slow`

| Run | tau_ns | tau_balanced_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_sample_1 | 44.4 | 43.4 | -0.01819 | 235.6 | 1.966 | 48.48 | 149.4 | 459.5 | 27.78 | -4.424 |
| slow_sample_2 | 160.1 | 14.93 | 73.89 | 174.8 | 1.931 | 54.74 | 128.4 | 564.3 | 70.14 | -0.8421 |
| slow_sample_3 | 24.38 | 23.2 | -0.03132 | 257.1 | 1.864 | 39.39 | 135.7 | 452.7 | 50.47 | 2.445 |
| slow_sample_4 | 103.9 | 15.69 | 73.98 | 164.4 | 1.679 | 28.85 | 164.1 | 472.9 | 61.29 | -3.916 |
| range | 24.38 to 160.1 | 14.93 to 43.4 | -0.03132 to 73.98 | 164.4 to 257.1 | 1.679 to 1.966 | 28.85 to 54.74 | 128.4 to 164.1 | 452.7 to 564.3 | 27.78 to 70.14 | -4.424 to 2.445 |

## array_fast

`signoff sim signoff/secmask.toml array --corner fast --samples 4 -j 2 --out build/crossings/array_fast`

| Run | tau_ns | tau_balanced_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| fast_sample_1 | 27.03 | 26.7 | -0.06214 | 76.83 | 1.771 | 644 | 190.8 | 442.5 | 51.12 | -3.651 |
| fast_sample_2 | 24.15 | 13.3 | 0.812 | 86.04 | 1.657 | 651.4 | 171.3 | 464.3 | 102.4 | -0.6661 |
| fast_sample_3 | 20.51 | 19.75 | -0.1366 | 92.84 | 1.781 | 636.7 | 182 | 435.2 | 73.3 | 2.487 |
| fast_sample_4 | 25.68 | 15.23 | 0.5928 | 80.71 | 1.641 | 623.9 | 210.5 | 453.1 | 83.36 | -3.467 |
| range | 20.51 to 27.03 | 13.3 to 26.7 | -0.1366 to 0.812 | 76.83 to 92.84 | 1.641 to 1.781 | 623.9 to 651.4 | 171.3 to 210.5 | 435.2 to 464.3 | 51.12 to 102.4 | -3.651 to 2.487 |

## array_ss_1v32

`signoff sim signoff/secmask.toml array --corner slow --at vdd=1.32 --at vddd=1.32 --samples 2 -j 2 --out build/crossings/array_ss_1v32`

| Run | tau_ns | tau_balanced_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_vdd_1.32_vddd_1.32_sample_1 | 43.54 | 42.57 | -0.0226 | 236.2 | 1.964 | 279.6 | 161.2 | 473.4 | 28.39 | -4.426 |
| slow_vdd_1.32_vddd_1.32_sample_2 | 151.9 | 14.57 | 73.06 | 174.9 | 1.917 | 286.1 | 140 | 579.7 | 71.99 | -0.8405 |
| range | 43.54 to 151.9 | 14.57 to 42.57 | -0.0226 to 73.06 | 174.9 to 236.2 | 1.917 to 1.964 | 279.6 to 286.1 | 140 to 161.2 | 473.4 to 579.7 | 28.39 to 71.99 | -4.426 to -0.8405 |

## array_ff_1v08

`signoff sim signoff/secmask.toml array --corner fast --at vdd=1.08 --at vddd=1.08 --samples 2 -j 2 --out build/crossings/array_ff_1v08`

| Run | tau_ns | tau_balanced_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| fast_vdd_1.08_vddd_1.08_sample_1 | 27.29 | 26.96 | -0.07628 | 76.35 | 1.769 | 411.5 | 181.2 | 431 | 50.42 | -3.636 |
| fast_vdd_1.08_vddd_1.08_sample_2 | 24.4 | 13.47 | 0.7457 | 85.58 | 1.657 | 418.8 | 161.9 | 452.8 | 100.7 | -0.6633 |
| range | 24.4 to 27.29 | 13.47 to 26.96 | -0.07628 to 0.7457 | 76.35 to 85.58 | 1.657 to 1.769 | 411.5 to 418.8 | 161.9 to 181.2 | 431 to 452.8 | 50.42 to 100.7 | -3.636 to -0.6633 |

## array_passives_wcs

`signoff sim signoff/secmask.toml array --corner tt_passives_wcs --samples 2 -j 2 --out build/crossings/array_passives_wcs`

| Run | tau_ns | tau_balanced_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_passives_wcs_sample_1 | 36.84 | 36.78 | -0.03965 | 161.5 | 1.946 | 331.5 | 169 | 455.3 | 37.66 | -4.413 |
| tt_passives_wcs_sample_2 | 99.47 | 13.98 | 11.02 | 140 | 1.898 | 338.2 | 148.7 | 511.8 | 85.24 | -0.7827 |
| range | 36.84 to 99.47 | 13.98 to 36.78 | -0.03965 to 11.02 | 140 to 161.5 | 1.898 to 1.946 | 331.5 to 338.2 | 148.7 to 169 | 455.3 to 511.8 | 37.66 to 85.24 | -4.413 to -0.7827 |

## array_passives_bcs

`signoff sim signoff/secmask.toml array --corner tt_passives_bcs --samples 2 -j 2 --out build/crossings/array_passives_bcs`

| Run | tau_ns | tau_balanced_ns | settle_error_250_mv | outcm_mv | gain | vg_margin_mv | vsd_row0_mv | vsd_row3_mv | cell_current_na | die_offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_passives_bcs_sample_1 | 36.84 | 36.78 | -0.03773 | 161.5 | 1.946 | 331.5 | 169 | 455.3 | 37.66 | -4.413 |
| tt_passives_bcs_sample_2 | 99.47 | 13.98 | 11.03 | 140 | 1.898 | 338.2 | 148.7 | 511.8 | 85.24 | -0.7827 |
| range | 36.84 to 99.47 | 13.98 to 36.78 | -0.03773 to 11.03 | 140 to 161.5 | 1.898 to 1.946 | 331.5 to 338.2 | 148.7 to 169 | 455.3 to 511.8 | 37.66 to 85.24 | -4.413 to -0.7827 |

## calibration_ss_1v32

`signoff sim signoff/secmask.toml calibration --corner slow --at vdd=1.32 --at vddd=1.32 --samples 2 -j 2 --out build/crossings/calibration_ss_1v32`

| Run | trim_code | mask_step_plus | mask_step_minus | trim_step_mv | vref_mv | residual_mv | mask_mv | equalize_cm_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| slow_vdd_1.32_vddd_1.32_sample_1 | 33 | 7 | 6 | 1.056 | 7.121, 7.121 | -0.711 | 7.308, 7.472 | 256.5 | 1.696, 1.697 |
| slow_vdd_1.32_vddd_1.32_sample_2 | 34 | 7 | 6 | 1.025 | 7.29, 7.29 | -0.3103 | 7.176, 7.176 | 254.2 | 1.232, 1.224 |
| range | 33 to 34 | 7 to 7 | 6 to 6 | 1.025 to 1.056 | 7.121 to 7.29 | -0.711 to -0.3103 | 7.176 to 7.472 | 254.2 to 256.5 | 1.224 to 1.697 |

## calibration_ff_1v08

`signoff sim signoff/secmask.toml calibration --corner fast --at vdd=1.08 --at vddd=1.08 --samples 2 -j 2 --out build/crossings/calibration_ff_1v08`

| Run | trim_code | mask_step_plus | mask_step_minus | trim_step_mv | vref_mv | residual_mv | mask_mv | equalize_cm_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| fast_vdd_1.08_vddd_1.08_sample_1 | 34 | 4 | 4 | 1.232 | 5.879, 5.878 | -0.0126 | 6.114, 6.21 | 80.33 | 6.034, 6.037 |
| fast_vdd_1.08_vddd_1.08_sample_2 | 34 | 5 | 4 | 1.18 | 5.935, 5.935 | -0.2364 | 5.823, 5.973 | 78.32 | 5.895, 5.898 |
| range | 34 to 34 | 4 to 5 | 4 to 4 | 1.18 to 1.232 | 5.878 to 5.935 | -0.2364 to -0.0126 | 5.823 to 6.21 | 78.32 to 80.33 | 5.895 to 6.037 |

## calibration_passives_wcs

`signoff sim signoff/secmask.toml calibration --corner tt_passives_wcs --samples 2 -j 2 --out build/crossings/calibration_passives_wcs`

| Run | trim_code | mask_step_plus | mask_step_minus | trim_step_mv | vref_mv | residual_mv | mask_mv | equalize_cm_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt_passives_wcs_sample_1 | 34 | 6 | 6 | 1.087 | 7.355, 7.355 | -0.0523 | 7.46, 7.754 | 174.7 | 2.129, 2.14 |
| tt_passives_wcs_sample_2 | 34 | 7 | 6 | 1.053 | 7.512, 7.513 | -0.2959 | 7.382, 7.362 | 172.5 | 1.658, 1.657 |
| range | 34 to 34 | 6 to 7 | 6 to 6 | 1.053 to 1.087 | 7.355 to 7.513 | -0.2959 to -0.0523 | 7.362 to 7.754 | 172.5 to 174.7 | 1.657 to 2.14 |

## calibration_passives_bcs

`signoff sim signoff/secmask.toml calibration --corner tt_passives_bcs --samples 2 -j 2 --out build/crossings/calibration_passives_bcs`

| Run | trim_code | mask_step_plus | mask_step_minus | trim_step_mv | vref_mv | residual_mv | mask_mv | equalize_cm_mv | reference_cm_shift_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt_passives_bcs_sample_1 | 33 | 5 | 4 | 1.234 | 6.023, 6.023 | -0.8938 | 6.095, 6.243 | 174.7 | 2.105, 2.119 |
| tt_passives_bcs_sample_2 | 34 | 5 | 5 | 1.191 | 6.152, 6.152 | 0.1724 | 7.112, 7.184 | 172.5 | 1.637, 1.653 |
| range | 33 to 34 | 5 to 5 | 4 to 5 | 1.191 to 1.234 | 6.023 to 6.152 | -0.8938 to 0.1724 | 6.095 to 7.184 | 172.5 to 174.7 | 1.637 to 2.119 |
