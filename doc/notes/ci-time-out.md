# CI past its 7200 s

## Cause

The CI run of commit d3030d0 did not finish within 7200 s. Its spec stage alone took 6241 s, against 3601 s in the run of commit ae5f07d. Two things added up:

- The machine ran about 1.6 times slower. With eight runs on 8 cores, the same calibration and key decks took 1163 to 1439 and 2111 to 2202 s a run (first to last file of each run folder), against 693 to 823 and 1278 to 1420 s.
- The model bench now runs the comparator on every clock, as the controller does, so a model run costs about 2.7 times as much.

The faults stage came next. signoff gives each planted fault an equal share of its `-j`, and `signoff/secmask.toml` plants three, so at `-j 8` each fault had two cores. The crossed trim-select fault reruns the six model runs of model_trim_code. At two a time, that is three rounds of about 1300 CPU s each, longer than the whole faults stage of the earlier run. The core configuration then ran after it. In total the CPU time came to about 61,000 s, more than the 57,600 core-seconds that 8 cores give in 7200 s.

## Fix

- The decks that hold d_cosim and the bridges run with `set xtrtol=7` ([spice] init in `signoff/secmask.toml`). This is ngspice's own trtol, and it replaces the trtol of 1 that any XSPICE device imposes on the whole circuit.
  - Hand reruns of the CI run folders, eight at a time on 8 cores, covered four calibration dies and all eight key dies.
  - These runs had about 42 % fewer time points and 29 to 36 % less analysis time. ngspice reports wall time, which with eight runs on 8 cores is close to CPU time.
  - No run stopped, including the sample numbers that had stopped at trtol 7 with a 5 ns step limit on the schematic.
  - In the next CI run, one calibration die of the 18 stopped at trtol 7 with the 2 ns step limit. The calibration bench then had a 1 ns limit, and now has 5 ns, with which all 18 dies ran through (`doc/notes/calibration-step-limit.md`).
  - The key figures were the same (`doc/attempts/ci_time.md`, attempt 7).
- `make signoff` runs signoff with `-j 18`, which gives each fault six cores, one for each run of model_trim_code. The spec stage then shares the 8 cores among up to 18 runs.
- `make signoff` runs `signoff/secmask_core.toml` beside `signoff/secmask.toml`, so that its 18 core calibration runs share the cores with the spec stage. Before, they ran after the faults. It now runs them two at a time, so that they also fill the cores that the faults stage leaves idle.
- `patience = 2` in both configurations doubles every time-out, because a run now takes two to four times its CPU time.

## Result

`.ci/run` on a clean clone of commit 9977527 ended SIGNOFF PASS for both configurations in 7305 s: 5648 s for the spec stage and 1645 s for the faults. That is still 105 s over 7200 s, and signoff/pending (ci_time) lists the levers not yet tried.

`.ci/run` on a clean clone of commit 8157615 ended SIGNOFF PASS for both configurations in 6679 s: 4882 s for the spec stage and 1786 s for the faults. The calibration bench has a 5 ns step limit in place of 1 ns, and the core configuration runs two at a time (`doc/attempts/ci_time.md`, attempt 8). That is 521 s within 7200 s.
