# Clocked decisions in the core calibration bench

## Cause

The core calibration bench (`benches/core_calibration.sp`) took every decision of its search and its reads as one evaluation from the DC operating point, with comp_en high and no evaluation before it. The controller decides that way only once. It raises comp_en at clock 18 with the first trial of its search and then takes five decisions a trial on consecutive clocks, so only the first decision of the first trial follows rest. Each read is one evaluation after clocks with comp_en low, and the reads follow each other three or four clocks apart.

The extracted comparator keeps state from one evaluation to the next, so the two ways of deciding see different thresholds. On tt sample 1 the old deck gave code 25 and a residual of −0.41 mV, while the reads of the clocked bench below put the threshold at code 25 at +0.17 mV. The same clocked reads, each run as a transient of its own from the operating point, gave −1.28 mV at code 24 against −0.60 mV in one continuous transient, and −0.38 and −2.21 mV at codes 25 and 23 against +0.17 and −1.41 mV.

## Fix

The bench runs one transient and pauses it 0.5 ns after every rising clock edge, where the controller's flops move. At each pause DEC is read, since the output latch holds it through the reset phase, and the lines for the next clock are set with `alter`. Every decision must have tripped the latch before the rising edge, with DEC near a rail and on the side of the latch, or the deck ends with an error.

The search runs in equalize mode with the centring unit out. The first two clocks stand for the controller's clocks 16 and 17 at code 32 with comp_en low, and comp_en rises for the first trial. Each of the six trials takes five decisions on consecutive clocks and keeps its bit on a majority of 1. The code changes at the pause after the fifth. Each trial is printed with its code and its five decisions, and search_first_disagree counts the trials whose first decision differs from their majority.

Each read probe runs as a read of the controller, whose decisions each follow an evaluation at the same code on the clock before (commit 352b3bb; before it, the controller read after idle clocks, and so did this bench). comp_en is low through one clock in equalize mode, where the probe's difference is set; then read mode starts with the code set and comp_en high for two evaluations, and the second decides. The bisections at c, c + 1 and c − 1 are those of the old deck, judged at the input seen as the clock falls. The hold opens 0.51 ns after the edge at tt, and by then the clock has already moved the input by 0.2 mV. When the code changes, the trim lines switch half a clock before the evaluation and move the seen input by up to 0.7 mV, so the shift of the first decision at a new code does not aim the next probe. Without that rule the bisection at c − 1 of tt sample 1 stopped 0.12 mV wide.

The controller first evaluates on the second clock in read mode, the bench on the first, which keeps a probe at three clocks. With the controller's timing, four clocks a probe, tt samples 1 and 2 ended at −0.43 and +0.11 mV against −0.42 and +0.13 mV, in 17.9 against 13.0 CPU minutes for the two runs (`signoff sim signoff/secmask_core.toml calibration --corner tt --samples 2`, commit 352b3bb and a copy with the extra clock). The reads as transients of their own, from the operating point, cost as much as the continuous run (190 against 185 s) and give the rested thresholds above, so the bench stays one continuous transient.

The step limit is 5 ns. On tt sample 1 it gave code 24 and −0.6020 mV in 329 CPU seconds, and 2.5 ns gave code 24 and −0.6013 mV in 349 s, with the thresholds at c ± 1 within 1.2 uV. Most time points fall on the clock edges and on the lines set at each pause, so the limit matters little to the run time.

## Runs

`signoff sim signoff/secmask_core.toml calibration --corner C --samples 6 -j 2` on the extracted core, one corner at a time. CPU is ngspice's total analysis time. Other simulations shared the machine, so the same deck took 278 to 409 s at tt, with 18,835 to 19,283 time points in every run. The old deck took 112 and 120 s on tt samples 1 and 2 with 6,448 and 6,497 points.

| Die | trim_code | residual_mv | residual_steps | trim_step_mv | search_first_disagree | slowest_decision_ns | decisions | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt 1 | 24 | −0.602 | −0.760 | 0.792 | 0 | 5.76 | 47 | 371 |
| tt 2 | 49 | −0.154 | −0.206 | 0.746 | 0 | 5.99 | 47 | 374 |
| tt 3 | 20 | −0.496 | −0.652 | 0.760 | 0 | 6.17 | 47 | 409 |
| tt 4 | 36 | +0.097 | +0.128 | 0.759 | 0 | 5.98 | 47 | 390 |
| tt 5 | 37 | −0.236 | −0.316 | 0.746 | 0 | 6.46 | 47 | 284 |
| tt 6 | 37 | −0.622 | −0.801 | 0.776 | 0 | 5.82 | 47 | 278 |
| slow 1 | 26 | +0.163 | +0.236 | 0.690 | 0 | 11.57 | 47 | 400 |
| slow 2 | 51 | −0.035 | −0.053 | 0.666 | 0 | 12.67 | 47 | 403 |
| slow 3 | 25 | +0.522 | +0.719 | 0.726 | 0 | 11.87 | 47 | 345 |
| slow 4 | 39 | +1.192 | +1.783 | 0.669 | 1 | 13.41 | 47 | 337 |
| slow 5 | 39 | −0.212 | −0.313 | 0.677 | 0 | 12.35 | 47 | 370 |
| slow 6 | 37 | −0.470 | −0.660 | 0.712 | 0 | 12.25 | 47 | 357 |
| fast 1 | 24 | −0.313 | −0.315 | 0.995 | 0 | 4.26 | 47 | 338 |
| fast 2 | 45 | −0.169 | −0.180 | 0.944 | 0 | 4.41 | 47 | 376 |
| fast 3 | 20 | −0.477 | −0.499 | 0.956 | 0 | 4.08 | 47 | 324 |
| fast 4 | 35 | +0.046 | +0.048 | 0.951 | 0 | 4.06 | 47 | 325 |
| fast 5 | 34 | −0.085 | −0.089 | 0.946 | 0 | 4.09 | 47 | 341 |
| fast 6 | 36 | −0.201 | −0.203 | 0.991 | 0 | 4.01 | 47 | 339 |

The old deck, rerun by hand from the same slow run folders (`ngspice -b run.sp` with the deck of commit 4bcf834), ended on other codes on every slow die, from 2 to 9 codes away. Its trim step at slow was that of a rested comparator, 1.5 to 1.7 times the step of the clocked bench and of the macro's calibration bench (0.64 to 0.73 mV). At tt the old deck gave codes 25 and 50 on samples 1 and 2, with steps of 0.89 and 0.92 mV against 0.75 to 0.79 mV.

| Die | trim_code, old | trim_code, clocked | residual_mv, old | residual_mv, clocked | trim_step_mv, old | trim_step_mv, clocked | CPU s, old |
|---|---|---|---|---|---|---|---|
| slow 1 | 24 | 26 | +0.344 | +0.163 | 1.078 | 0.690 | 99 |
| slow 2 | 57 | 51 | +0.406 | −0.035 | 1.109 | 0.666 | 97 |
| slow 3 | 19 | 25 | +0.469 | +0.522 | 1.109 | 0.726 | 93 |
| slow 4 | 30 | 39 | +0.219 | +1.192 | 1.016 | 0.669 | 95 |
| slow 5 | 44 | 39 | +0.219 | −0.212 | 1.047 | 0.677 | 82 |
| slow 6 | 41 | 37 | +0.219 | −0.470 | 1.078 | 0.712 | 83 |

core_residual_offset (±2 mV) is met on all 18 dies of the clocked bench. On samples 1 and 2 of each corner the codes are those of the clocked transistor search of the model bench on the same dies (`doc/notes/model-bench-clocked-evaluation.md`). The only first decision against its majority is that of slow 4 at code 32, the one decision after rest. On that die the search in equalize mode keeps code 39, while the reads, each then one evaluation after idle clocks, put the thresholds at codes 38 and 39 at +0.52 and +1.19 mV, so the search and the reads saw thresholds nearly two steps apart. With each read decision following an evaluation at its code (commit 352b3bb), the same die ends at code 39 with +0.11 mV (sign-off run of commit 5202491).
