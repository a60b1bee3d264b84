# Masking threshold on the extracted core

The controller measures the masking step k in reference mode, with V_REF of about 7 mV across the inputs, and reads each bit at codes c + k and c - k. mask_mv must lie between 5 and 9 mV. On the schematic it does (6.3 to 8.1 mV), but on the extracted comparator and switch block it was 4.79 to 5.02 mV at tt and 3.24 to 3.61 mV at fast. The read-mode trim step there is about 0.7 mV, and k was 6 at tt and 2 to 4 at fast, so the comparator acted as if V_REF were about 4.2 mV (tt) and 2.6 mV (fast).

## Diagnosis

A race between the hold and the reservoir was suspected, because `track` carries about 16 fF of extracted wiring behind a minimum NAND. The calibration run folders (tt and fast sample 1) were rerun by hand to 7.0 us with reltol 1e-3, once with the schematic comparator and switch block and once with the extracted ones, and the edges were measured from the 50 % fall of the bench clock.

| netlist, corner | `track` 50 % | `evaluate` 50 % | `idle` 50 % |
|---|---|---|---|
| schematic, tt | 43 ps | 354 ps | 438 ps |
| schematic, fast | 5 ps | 279 ps | 350 ps |
| extracted, tt | 381 ps | 1138 ps | 1530 ps |
| extracted, fast | 270 ps | 859 ps | 1154 ps |

The hold opens 0.76 ns (tt) and 0.59 ns (fast) before the reservoir connects, so the race is not the cause. The inputs show what is. In reference mode the difference between INP and INN drops from 7.29 to 4.12 mV at tt, and from 6.43 to 2.17 mV at fast, while `track` falls and the hold still conducts. On the schematic it stays at 6.4 mV. The extracted switch block couples the nets that switch at that edge into one half of the reference network: `clock_bar` 207 aF into reference_low against 3 aF into reference_high, and `track` 55 aF into track_left against 6 aF into track_right. doc/notes/reference-hold-kick.md gives the mechanism.

## Attempt 1: mirrored spines for `track` and `clock_bar`

`track` and `clock_bar` were added to the nets that get a mirrored pair of spines in the switch block (layout/secmask_core.py). The couplings into the two halves became 142 and 153 aF for `track` and 77 and 60 aF for `clock_bar`. Each net then carried about 37 fF, and the minimum gates could no longer drive it. In a hand rerun (reltol 1e-3, to 7.3 us) `track` crossed 50 % 1294 ps after the clock at tt, after `evaluate` at 1131 ps, and 912 ps at fast, after 853 ps. The hold then opened after the reservoir connected, so this change was not run further and was not kept on its own.

## Attempt 2: spines and a four-times track driver

The clock inverter and the track NAND of the switch block were made four times minimum in the schematic and the layout, with the spines of attempt 1 (a change kept apart from the product). LVS matched (`signoff run signoff/secmask_core.toml --only drc,lvs,pex -j 2 --out /tmp/runs/mask/check_a2`). `track` crossed 50 % 388 ps (tt) and 274 ps (fast) after the clock. In the hand reruns the held difference was 8.27 mV from 7.25 mV at tt and 7.92 mV from 6.42 mV at fast. The track NAND's middle node, which rises by 120 to 170 mV while the gate discharges, had moved beside reference_low (152 aF against 3 aF).

`signoff sim signoff/secmask.toml calibration --corner tt --samples 2 -j 2 --out /tmp/runs/mask/a2_tt` (extracted comparator and switch block, reltol 1e-4) gave these figures.

| tt | trim_step_mv | k+ | k- | vref_mv | mask_mv | residual_mv |
|---|---|---|---|---|---|---|
| sample 1 | 0.747 | 11 | 10 | 7.25 | 8.06, 8.38 | -0.88 |
| sample 2 | 0.726 | 10 | 10 | 7.44 | 7.97, 7.99 | -0.09 |

mask_mv met its limit at tt, but it sits 0.5 to 1.1 mV above V_REF because of the middle node. The run at fast was not made in the time available, so attempt 2 is not known to meet at fast. The hand rerun at fast suggests a held reference of about 7.9 mV there.

## Attempt 3: track gate on shared diffusion

The two series nmos of the track NAND were drawn as one PCell on shared diffusion, so that the middle node carries no metal (layout only, in a copy of the worktree). Its coupling into either half fell to 2 aF. LVS matched, but DRC failed on secmask_switches (`signoff run signoff/secmask_core.toml --only drc,lvs,pex -j 2 --out /tmp/runs/mask/check_a3`, run in the copy). In the hand reruns the held difference was 8.60 mV from 7.37 mV at tt and 8.02 mV from 6.52 mV at fast, no closer to V_REF than attempt 2. The middle node is therefore not what lifts the held reference, and the change was not kept. No calibration run was made.

## In the product

Attempt 2 was taken into the product (commit 6a0ea9a) together with reference halves of 69 um in place of 72 um (commit 7815038, doc/notes/masking-threshold-slow.md), which lowers V_REF by 4 % at every corner. Two dies a corner on the extracted comparator and switch block, at reltol 1e-4, with the layout keys of both cells added to a copy of signoff/secmask.toml (`signoff sim COPY calibration --corner C --samples 2 -j 1`):

| Die | trim_step_mv | k+ | k- | vref_mv | mask_mv | residual_mv |
|---|---|---|---|---|---|---|
| tt 1 | 0.745 | 10 | 10 | 6.95 | 8.08, 8.31 | -0.70 |
| tt 2 | 0.724 | 9 | 10 | 7.07 | 7.28, 7.21 | +0.14 |
| slow 1 | 0.667 | 12 | 12 | 7.32 | 8.57, 8.77 | -0.83 |
| slow 2 | 0.723 | 11 | 11 | 7.46 | 8.60, 8.76 | -0.70 |
| fast 1 | 0.899 | 8 | 7 | 6.15 | 7.03, 7.35 | +0.18 |
| fast 2 | 0.926 | 7 | 7 | 6.22 | 7.57, 7.24 | -0.28 |

The masking threshold meets its limit on these six dies, with the least margin at slow (8.77 mV against 9 mV). No run stopped with an error, and each took about 15 minutes on the shared machine. The held reference still sits about 1 mV above V_REF on the extracted core, from a cause not found, and the rounding of k adds up to a step, so slow is the corner to watch. The sign-off rows of signoff/secmask.toml are still judged on the schematic (signoff/pending, layout_extraction).
