# Run time of the extracted core

## Cause

With the layout keys of the comparator and switch block in `signoff/secmask.toml`, a calibration run at tt without mismatch took 984 CPU seconds and a key run 1390 s (`signoff sim signoff/secmask.toml BENCH --corner tt --samples 0 -j 1`, extracted layout, commit af086b0), against 480 s and 720 s for the CI time. Device evaluation takes about 85 % of the analysis time (197 of 234 s in a hand rerun to 5.3 us).

The extracted comparator held 451 devices against 278 in its schematic. 112 of them were dummies with every terminal on one net, which cost an evaluation at every Newton iteration and do nothing in the circuit:

| Dummies | Devices |
|---|---|
| Ring of 36 dummy trim units, two switches and a load each | 108 |
| FIA nmos dummies on VSS, pmos dummies on fia_top | 4 |

The other 61 come from fingers, which Magic extracts one by one: 44 from the folded trim drivers, 12 from the input pair (four fingers a device, for the common centroid), 4 from the neutralisation devices and 1 from the split latch tail. The switch block extracts its 75 MOS devices as drawn and its two rppd halves as six segments each (87 devices), with no dummy.

About a quarter of the time points are rejected (55,914 accepted and 18,309 rejected in the calibration run below). Counts in 0.25 ns windows of a hand rerun put every rejection within about 6 ns after a clock edge and none in the quiet part of the period. A reconstruction of the charge truncation test from every node voltage of one search clock (2.95 to 3.15 us, the run folder of `signoff sim` rerun by hand with `save all`) names the nets that switch in that time as the ones that set the step: clock_bar and track in the switch block (about 37 fF each on their mirrored spines), and evaluate, idle, fire_bar, latch_left, latch_right, reset_bar, latch_tail, fia_top and the integrating nodes in the comparator. Each of the roughly ten staggered edges of the phase logic and latch starts after the step has grown again, so the first try at it is often rejected. The floating nodes do not set the step at tt. A hand rerun with 100 MOhm from INP, INN, fia_top, fia_bottom, both reservoir plates, the three nodes of the reference network and feed_top to a supply gave 621 rejected points over five search clocks (2.8 to 3.3 us) against 630 without, and the same 1,943 accepted points. These hand reruns used the core with refolded trim drivers described below, whose time points match the final core's within 5 %.

## Fix

Every dummy is drawn as its poly over field oxide, without diffusion, so it extracts to no device. The gates of the end units and of the input pair keep the same poly neighbour at the same pitch, and the poly is tied to its supply as before, so no floating node appears in the netlist. The rows of taps below and above the trim array hold no dummy units, because those units lay about 2 um and two tap strips away from the nearest real gate. The extracted comparator now holds 339 devices with no dummy, the wiring of every signal net is unchanged within 0.3 fF (integrate_left and integrate_right lose 0.28 fF each) and the cell keeps its size. DRC, LVS and extraction pass in `signoff run signoff/secmask_core.toml --only drc,lvs,pex -j 2`, and `tests/faults/trim_unit_open_drain.patch` still applies and fails LVS of the comparator.

| Run at tt, no mismatch, extracted | Before (af086b0) | After |
|---|---|---|
| Comparator devices (dummies) | 451 (112) | 339 (0) |
| Switch block devices (dummies) | 87 (0) | 87 (0) |
| Calibration run, CPU | 984 s | 861 s |
| Calibration run, accepted and rejected time points | not printed | 55,914 and 18,309 |
| Hand rerun of the calibration run to 3.3 us, CPU | 110.9 s | 87.7 s |
| Hand rerun to 3.3 us, accepted and rejected time points | 6,787 and 1,895 | 6,788 and 1,901 |
| Key run, CPU | 1390 s | 1178 s |
| Key run, accepted and rejected time points | not printed | 80,057 and 25,604 |

The calibration figures are unchanged by the fix (trim_code 32, residual_mv +0.028 against +0.027, trim_step_mv 0.702 against 0.693), and so are the key bench's (trim_code 32, 88 calibration clocks, 7.258 against 7.260 uW). All runs shared the machine with five to seven other simulations. The hand reruns to 3.3 us (the run folder of the calibration run before the fix, once with its own comparator and once with the new one) show that the fix leaves the time points as they were and cuts the time a point takes by about a fifth.

Two dies at slow and two at fast (`signoff sim signoff/secmask.toml calibration --corner C --samples 2 --seed 1 -j 1`, extracted) all ran to the end:

| Corner | Sample | trim_code | residual_mv | mask_mv | CPU | Accepted, rejected |
|---|---|---|---|---|---|---|
| slow | 1 | 38 | +0.12 | 8.27, 7.70 | 817 s | 55,323, 18,517 |
| slow | 2 | 22 | −0.71 | 8.38, 7.79 | 820 s | 56,029, 19,261 |
| fast | 1 | 32 | +0.01 | 7.41, 7.26 | 816 s | 55,784, 16,919 |
| fast | 2 | 22 | −0.42 | 7.27, 7.19 | 768 s | 55,757, 16,639 |

The trim drivers were also refolded into fingers of up to 4.8 um (pmos) and 2.4 um (nmos), which took the comparator to 299 devices. The narrower driver rows moved the trim lines and the phase nets (trim_left1 +19 fF, evaluate +6 fF, integrate_left and integrate_right by 0.16 and 0.32 fF), and the run without mismatch calibrated to code 28 with residual_mv −0.82 mV and comparator_offset_mv +2.4 mV, against code 32, +0.03 mV and −0.35 mV. It took 878 CPU seconds, no less than the 339-device core, so the drivers keep their fingers of 1.2 and 0.6 um.

Both targets remain out of reach. The rejected points come from the switching of the phase logic, latch and hold at every clock edge, which the design needs, and the remaining devices are the 192 of the trim units, the input pair's fingers and the macro's other blocks and buffers. A trim array of one binary-weighted group a bit would remove about 170 devices, at the cost of the unit matching of the present array.

## Cost of the trim units

The run folder of key tt sample 1 of the sign-off run of commit e19495f was rerun by hand to 3.3 us, once as drawn and once with the 192 trim-unit devices deleted from the extracted comparator (a timing experiment only, since the comparator has no trim without them). The two runs took 72.3 and 50.4 s of analysis time for 6,713 and 6,712 accepted and 1,844 and 1,812 rejected time points. The trim units therefore cost about 30 % of a macro run through device evaluation alone, without adding time points. Without its load device a unit would still hold two of its three devices, and a group of wide devices a bit would save about 170 devices but give up the unit matching that the trim needs at its major carries.

## Linear solver

With the option klu, ngspice factors the circuit matrix with KLU instead of Sparse 1.3. The time points and every figure stay as they were, and the runs take less time. The hand rerun to 3.3 us above took 77.0 s with KLU against 87.2 s with Sparse, side by side, for the same 6,713 accepted and 1,844 rejected points. `signoff sim` runs with KLU beside four to six other simulations, on the dies of the sign-off run of commit e19495f:

| Run | Figures | Sparse (e19495f) | KLU |
|---|---|---|---|
| key, slow, sample 1 | trim_code 21, 88 clocks, 5.548 uW, vx_error_mv 3.20 | 1053 s | 1005 s |
| calibration, fast, sample 1 | trim_code 25, residual_mv −0.4267, mask_mv 7.094 and 7.278 | 715 s | 667 s |
| calibration, fast, sample 2 | trim_code 30 | 727 s | 688 s |
| core calibration, slow, samples 1 and 2 | residual_mv 0.3438 and 0.4063, codes 24 and 57 | 48.4, 50.7 s | 46.6, 47.0 s |

The residuals agree to within 0.03 uV. The sign-off run had eight simulations on eight cores, so the saving per run lies between the 5 % of these runs and the 12 % of the side-by-side rerun.
