# CI time

The sign-off run must finish within 30 minutes on 8 cores with both configurations and the planted faults, which needs a calibration run within about 3 CPU minutes and a key run within about 6. At reltol 1e-4 and a 2 ns step limit a calibration run took about 10 CPU minutes (713 s of analysis, 643 s of it in device evaluation over 70,600 time points) and a key run about 14, so the spec stage of the previous full sign-off run took 64 minutes. Each attempt below was judged with `signoff sim signoff/secmask.toml calibration --corner C -j N` at tt, slow and fast (6 samples each), on the schematic.

## Attempt 1: resistor drivers and looser tolerances

The twenty kit buffers at the controller outputs and the calibration bench's clock and column buffers were replaced by the bridges' edges behind 1.5 kOhm, with reltol 1e-3 and a 5 ns step limit. A 3 us stretch took 36 s of analysis time against 85 s. Of 18 calibration runs, six stopped with "Timestep too small" and one ended with an interval that did not narrow (doc/notes/bench-resistor-drivers.md).

## Attempt 2: kit buffers with reltol 1e-3

With the buffers back, reltol 1e-3 and a 5 ns step limit, three of the first twelve runs stopped (tt sample 1 at 5.45 us, tt sample 2 at 9.95 us, slow sample 1 at 5.65 us). Three reruns of sign-off dies at reltol 1e-3 that did finish gave the same calibrated codes as reltol 1e-4 on two dies and one code more on the third, and residuals 0.23 to 0.96 mV away (hand reruns of the run folders with only the options changed).

## Attempt 3: trtol 7 at reltol 1e-4

`set xtrtol=7` undoes XSPICE's trtol of 1 and halves the time points (9,667 against 18,594 to 6.2 us on one fast die). Three of the first seven runs stopped (tt sample 3 at 7.75 us, fast sample 3 at 6.05 us, fast sample 4 at 4.70 us).

## Attempt 4: reltol 1e-3 with a 100 pS shunt

`rshunt=1e10` let three stopped dies run on, but in a full set slow sample 2 stopped at 10.55 us.

## Attempt 5: extracted core without dummies

With the extracted comparator and switch block in every row, a calibration run at tt took 984 CPU seconds and a key run 1390 s. The comparator's dummies are now poly over field oxide and extract to no device (451 to 339 devices), which gave 861 s and 1178 s with unchanged figures. Leakage of 100 MOhm on every floating node of the comparator and switch block left the rejected time points unchanged, since the rejections come from the switching edges at each clock edge (doc/notes/extracted-run-time.md).

## Attempt 6: fewer decisions, fewer read bits and KLU

Four changes leave the circuit and the tolerances as they were.

- The model bench ends each decision once DEC has followed the latch, starts every operating point with gmin stepping, and finds a missed span after three decisions. A tt run fell from 204 to 146 CPU seconds, and a run under the crossed trim-select fault from about 480 to 275 s (`doc/notes/model-bench-run-time.md`).
- The calibration bench starts its read brackets 5 mV wide around the thresholds it expects and needs 4 or 5 read bits instead of 6 to 8 (`doc/notes/calibration-read-time.md`).
- The held address lines of the calibration bench are tied through 1 kOhm, which removes 32 kit devices that never switch.
- The decks factor with KLU, for the same time points and figures and 3 to 12 % less time side by side (`doc/notes/extracted-run-time.md`).

The search and reference phase, about 9.8 us of every calibration and key run, is untouched by any of them. It took 418 to 537 CPU seconds with four to six simulations on the machine and about 670 s with six calibration runs at once (`signoff sim signoff/secmask.toml calibration --corner slow --samples 6 -j 6`, commit ae5f07d), and whole slow runs took 918 to 963 s there against 724 to 957 s in the sign-off run of commit e19495f. A run's time grows by about half when eight simulations share the machine, so the saving per run stays near a tenth in CI. A hand rerun of a key run without the 192 trim-unit devices took 30 % less time for the same time points, and the device count of the drawn core remains the lever.

## Attempt 7: trtol 7 with the 2 ns step limit, and the cores shared

The clocked model and core calibration benches cost about 2.7 and 3 times as much as before, and the CI run of commit d3030d0 did not finish within 7200 s on a machine about 1.6 times slower than in the run of commit ae5f07d (`doc/notes/ci-time-out.md`). Attempt 3 had set trtol 7 with a 5 ns step limit. The calibration bench now keeps its 2 ns limit, the decks factor with KLU, and the comparator is extracted. With these, `set xtrtol=7` was rerun by hand on the run folders of that CI run (`ngspice -b run.sp` with the same models and draw), eight runs at a time on 8 cores. The trtol 1 figures are those of the CI run, which also ran eight at a time.

| Run | CPU s, trtol 1 | CPU s, trtol 7 | Time points, trtol 1 | Time points, trtol 7 | Figures at trtol 7 |
|---|---|---|---|---|---|
| calibration tt 3 | 1250 | 889 | 61,460 | 35,532 | same code, steps and residual (−0.292 mV); masks within 0.01 mV |
| calibration slow 4 | 1367 | 879 | 60,517 | 34,209 | same code, steps and residual (−1.051 mV); masks within 0.003 mV |
| calibration fast 3 | 1276 | 893 | 57,729 | 35,803 | code 42 against 41, steps 7 and 7 against 8 and 6, residual +0.36 against −0.36 mV |
| calibration fast 4 | 1360 | 900 | 61,448 | 36,325 | same code and steps, residual +0.110 against +0.133 mV, one mask 7.05 against 7.37 mV |
| key, 8 dies | 2111 to 2202 (first to last file of each run folder; 2154 s of analysis on tt 1) | 1415 to 1444 | 104,533 on tt 1 | 59,963 to 61,895 | same trim codes, masking steps, cal_clocks, keys and stable flags on every die; analog power within 0.3 % |

trtol 3 on tt 1, slow 4, fast 3 and fast 4 took 1032 to 1062 s, gave tt 1 its code and residual of trtol 1 (23, −0.069 mV), and gave the same code 42 on fast 3 and the same 7.05 mV mask on fast 4 as trtol 7. The shifts on those two dies therefore come from any trtol above 1. They do not grow between 3 and 7. Their reads resolve to 0.5 mV (`doc/notes/calibration-read-time.md`). No run stopped. tt 3, fast 3 and fast 4 are the sample numbers that stopped in attempt 3, though that was on the schematic, so their draws were not the same dies.

The faults stage is also scheduled differently. signoff gives each of the three planted faults of `signoff/secmask.toml` an equal share of its `-j`. At `-j 8` that was two cores, so the six clocked model runs of the crossed trim-select fault went in three rounds. `make signoff` now runs signoff with `-j 18`, and runs `signoff/secmask_core.toml` beside `signoff/secmask.toml`. `patience = 2` doubles the time-outs of both.

The first CI run with these settings, on commit 0bfdb42, stopped the calibration run of slow sample 3 at 7.36 us with a timestep collapse. The other 17 calibration dies and the core configuration (SIGNOFF PASS, 34 minutes) ran through, and that run was ended there. A 1 ns step limit took that die through in a hand rerun. The calibration bench now has it, at about 6 % more time to the read phase than 1.5 ns on that die (doc/notes/calibration-step-limit.md).

## Attempt 8: the calibration bench at a 5 ns step limit, and the core configuration two at a time

The run folders of the CI run of commit 9977527 give each run's start (its command file) and end (its log):

| Runs | Start, s | End, s |
|---|---|---|
| 18 core calibration runs (`signoff/secmask_core.toml`) | 0 | 1785 to 1897 |
| 18 calibration runs | 1 to 2 | 3090 to 3299 |
| 40 array runs | 3090 to 3385 | 3202 to 3494 |
| 8 key runs | 3385 to 3431 | 5593 to 5645 |
| 6 model runs | 3437 to 3464 | 5012 to 5118 |
| flow | 3484 | 4488 |
| 40 array runs of the fault array_cells_wide | 5649 to 6030 | 5694 to 6105 |
| 6 model runs of the fault trim_select_crossed | 5653 | 7100 to 7289 |

Up to 5593 s, 52 s before the end of the spec stage, eight or more runs shared the 8 cores, so that stage was bound by its CPU time and not by the order of its runs: starting the key runs earlier would not have shortened it. After 6105 s the six model runs of the crossed trim-select fault were the only runs left, and two cores stood idle for about 1200 s.

- The calibration bench has a 5 ns step limit in place of 1 ns. With eight reruns at a time of the run folder of slow sample 3, the search and reference phase took 649 CPU s against 728 s, with 26 % fewer time points: the points between the edges, where nothing moves, cost about 13 ms each against about 30 ms at the edges. All 18 dies ran through in `signoff sim` at the three corners, with the same trim codes (doc/notes/calibration-step-limit.md).
- `make signoff` runs `signoff/secmask_core.toml` with `-j 2` (OTHER_JOBS in the Makefile). Its runs then take about a tenth of the cores during the spec stage of `signoff/secmask.toml` and finish in the cores that the faults stage leaves idle.

## Result

The runs keep reltol 1e-4 and `rshunt=1e12`. The decks with XSPICE devices run at trtol 7 (attempt 7), with a step limit of 5 ns in the calibration bench (attempt 8) and 2 ns in the key bench (doc/notes/calibration-step-limit.md). The CI time stays over its aim and is listed in signoff/pending with the time of the last sign-off run.

## Sign-off run of commit 75a0fdd

`.ci/run` on a clean clone of commit 75a0fdd, with an empty HOME and one other two-core simulation on the machine, took 69 minutes (374 CPU minutes). The spec stage of `signoff/secmask.toml` took 2535 s and met all 13 rows with no voided run. Its three planted faults took 1595 s, most of it the crossed trim-select fault, which reruns the six model bench runs with a widened bisection of about 6 CPU minutes each. The core configuration took under a minute, since it holds no simulation.

## Sign-off run of commit e19495f

`.ci/run` on a clean clone of commit e19495f, with an empty HOME, took 5255 s (88 minutes) on 8 cores, with a calibration run and a reliability run of other work beside it for its first 30 minutes. Every row of both configurations now simulates the extracted comparator and switch block. The spec stage of `signoff/secmask.toml` took 3407 s and met all 13 rows with no voided run: 18 calibration runs of 692 to 957 CPU seconds (13,026 s in all) and 8 key runs of 1041 to 1083 s. Its three planted faults took 1678 s, most of it the crossed trim-select fault, whose six model bench runs of 462 to 706 s ran two at a time. `signoff/secmask_core.toml`, with its 18 core calibration runs of 49 to 69 s, took about 3 minutes.

## Sign-off run of commit ae5f07d

`.ci/run` on a clean clone of commit ae5f07d, with an empty HOME and nothing else on the machine, took 5054 s (84 minutes) on 8 cores and ended SIGNOFF PASS for both configurations. The spec stage of `signoff/secmask.toml` took 3601 s and met all 13 rows with no voided run: 18 calibration runs of 693 to 823 CPU seconds (13,737 s in all, read_bits 4 to 6) and 8 key runs of 1278 to 1420 s. Its three planted faults took 1216 s, of which the crossed trim-select fault's six model runs took 337 to 506 s each, two at a time. `signoff/secmask_core.toml` took about 4 minutes, with core calibration runs of 62 to 87 s against 49 to 69 s before and the same residuals. The key deck differs from that of commit e19495f only by the solver, and its runs took about a quarter longer, so the machine was slower than on that day and the two totals cannot be compared directly. Against the key runs of the same day, the calibration runs are about a fifth cheaper and the model runs about half. The time stays over its budget, and signoff/pending keeps it.

## Sign-off run of commit 9977527

`.ci/run` on a clean clone of commit 9977527, with an empty HOME, took 7305 s on 8 cores and ended SIGNOFF PASS for both configurations. One hand rerun shared the machine for its first ten minutes. The spec stage of `signoff/secmask.toml` took 5648 s and met all 13 rows with no voided run. The 18 calibration runs at trtol 7 with a 1 ns step limit took 51 to 55 minutes of wall time each, and the 8 key runs 36 to 37 minutes, sharing the cores with up to 35 other runs. Its three planted faults took 1645 s. The six model runs of the crossed trim-select fault ran at once, 24 to 27 minutes each. `signoff/secmask_core.toml` ran beside it and ended after about 32 minutes, with 1899 s for its spec stage. The key runs started only once the 18 calibration runs had freed their places, about 56 minutes in. Eight or more runs still shared the cores until 52 s before the end of the spec stage (attempt 8). The total stays 105 s over the 7200 s of a landing, and signoff/pending keeps it.

## Sign-off run of commit 8157615

`.ci/run` on a clean clone of commit 8157615, with an empty HOME and nothing else on the machine, took 6679 s on 8 cores and ended SIGNOFF PASS for both configurations. The spec stage of `signoff/secmask.toml` took 4882 s and met all 13 rows with no voided run. Its 18 calibration runs at a 5 ns step limit took 1902 to 2051 s of wall time each and gave the same figures as the `signoff sim` runs of attempt 8. The array runs followed, and the 8 key runs ran from about 2150 s to 4819 to 4880 s. The three planted faults took 1786 s, 141 s more than in the run of commit 9977527. The six model runs of the crossed trim-select fault took 1609 to 1775 s, with the last six core calibration runs beside them, two at a time, up to 6296 s. The spec stage of `signoff/secmask_core.toml` ended after 6298 s, with the same residuals as before. Against the run of commit 9977527 the whole run took 626 s less and is 521 s within the 7200 s of a landing. It stays over the 60 minute budget, and signoff/pending keeps it.
