# Read time of the calibration bench

## Cause

The calibration bench runs the search and reference phase to clock 88 and then bisects the read thresholds at c + k, c − k and c, one decision each per read bit, until every interval is within 0.5 mV. ngspice's counters, printed at the first stop and at the end, split the run of tt sample 1 (`signoff sim signoff/secmask.toml calibration --corner tt --samples 2 --seed 1 -j 1`, extracted core, commit 3215a3b) as follows.

| Phase | Simulated time | CPU | Accepted points | Rejected points |
|---|---|---|---|---|
| Search and reference phase, to clock 88 | 9.81 us | 417.6 s | 32,662 | 11,111 |
| Read phase, six bits | up to 6 us | 201.8 s | 16,285 | 4,774 |

A hand rerun of the same die from its run folder, with the bench below and `rusage` after every `resume`, counted about 890 accepted and 265 rejected points and 11 to 13 CPU seconds in each 300 ns between two decisions, against about 1,000 and 340 points and 12.8 s for 300 ns of the search. The stop, `alter` and `resume` at each decision therefore cost no extra points, and the read time follows the number of bits. The first intervals were 18 mV wide at c ± k and 12 mV at c, which takes six halvings to 0.5 mV even with every probe on its aim. The first probe of each code lands up to several millivolts off, because the line of input against bench current is not yet known, and a probe off its aim narrows its interval by less than half. The six dies below took five to eight bits.

## Fix

The search limits stay those of the earlier bench (0 to 18 mV at c + k, −18 to 0 mV at c − k, ±6 mV at c), and a threshold outside them is still an error. Each bisection now starts from a bracket of 5 mV inside them, centred on 0 for c and on ±(vref_mv + 0.5 mV) for c ± k. The read step rounds k up, and the thresholds at c ± k of the dies in `doc/notes/calibration-held-address.md` lay −0.2 to +2.2 mV beyond V_REF. A bound that no decision has moved is stepped outward by 2.5 mV once its interval is narrower than 1 mV, and the step doubles at each further use on that code, up to the limit. A decision beyond an unmoved bound moves that bound outward by the same step. The reads end when every interval is narrower than 0.49 mV with both of its bounds moved by a decision, or when an unmoved bound has reached its limit. The error lines are kept: an unmoved bound ends the run as a threshold outside its search interval, and an interval wider than 0.5 mV as one that did not narrow.

The fit of input against bench current is kept and changed in two places. The first line uses 1.2 mV/nA, the output resistance of the array bench at tt, in place of 1 mV/nA. The line of each code then passes through its own latest decision, with its own fitted slope once it has two points and the shared slope before that, so the next probe, a fraction of a millivolt away, depends on the slope alone. With a line through the mean of its points, the c + k probes of tt sample 1 landed 0.1 to 0.16 mV short of their aim in bits 1 to 4, and that interval closed from its lower end only. The fitted shared slope is printed as read_gain_mv_per_na, and every decision prints its probe, the input seen and the level on a `read bit` line.

A threshold far outside its bracket needs more bits than before. On a behavioural stand-in of the array and comparator (a 1.1 MOhm and 30 fF output on each side and an ideal comparator), thresholds 4.5 to 7.5 mV beyond the centre of their bracket took seven to ten bits, so the reads may run to ten bits and the transient to 20 us. The longer transient leaves the search phase as it was, with the same accepted and rejected points at clock 88 on every die before and after.

## Runs

`signoff sim signoff/secmask.toml calibration --corner C --samples 2 --seed 1 -j 1` on the extracted core, before (commit 3215a3b) and after the change, on the same six dies. CPU is ngspice's analysis time, split at the first stop (clock 88). The machine ran four to six other simulations at the time, so the CPU of the same search phase varied from 418 to 537 s, and the time points are the steadier measure. Samples 1 and 2 are the run folders CORNER_sample_10001 and CORNER_sample_10002, and mask_mv is given for +k, then −k.

| Corner | Sample | Bench | trim_code | residual_mv | mask_mv | vref_mv | threshold_plus_mv | threshold_minus_mv | read_bits | interval_mv | CPU, total | CPU, search | CPU, read | Accepted, rejected | Read phase accepted, rejected |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | before | 34 | −0.331 | 7.35, 7.17 | 6.85 | +7.016 | −7.502 | 6 | 0.41 | 619 | 418 | 202 | 48,947, 15,885 | 16,285, 4,774 |
| tt | 1 | after | 34 | −0.223 | 7.13, 7.06 | 6.85 | +6.912 | −7.282 | 4 | 0.46 | 605 | 450 | 155 | 44,074, 14,451 | 11,412, 3,340 |
| tt | 2 | before | 21 | +0.003 | 7.76, 7.82 | 6.94 | +7.765 | −7.814 | 7 | 0.33 | 675 | 438 | 236 | 52,238, 16,893 | 19,348, 5,796 |
| tt | 2 | after | 21 | −0.059 | 7.80, 7.70 | 6.94 | +7.737 | −7.758 | 5 | 0.30 | 680 | 490 | 190 | 47,284, 15,428 | 14,394, 4,331 |
| slow | 1 | before | 38 | +0.015 | 8.48, 7.58 | 7.21 | +8.498 | −7.568 | 6 | 0.42 | 639 | 432 | 207 | 48,699, 16,418 | 16,191, 5,028 |
| slow | 1 | after | 38 | +0.159 | 8.11, 7.87 | 7.21 | +8.271 | −7.710 | 5 | 0.41 | 740 | 517 | 223 | 44,926, 15,249 | 12,418, 3,859 |
| slow | 2 | before | 21 | −1.008 | 8.52, 7.72 | 7.31 | +7.510 | −8.723 | 8 | 0.46 | 707 | 427 | 281 | 54,938, 18,790 | 22,098, 7,051 |
| slow | 2 | after | 21 | −1.150 | 8.54, 7.56 | 7.31 | +7.394 | −8.710 | 5 | 0.37 | 716 | 519 | 197 | 47,149, 16,326 | 14,309, 4,587 |
| fast | 1 | before | 32 | −0.275 | 7.34, 7.32 | 6.18 | +7.066 | −7.599 | 5 | 0.48 | 654 | 449 | 204 | 46,957, 14,373 | 14,364, 4,019 |
| fast | 1 | after | 32 | −0.179 | 7.36, 7.34 | 6.18 | +7.178 | −7.520 | 5 | 0.37 | 659 | 474 | 185 | 46,071, 14,141 | 13,478, 3,787 |
| fast | 2 | before | 22 | −0.467 | 7.42, 7.10 | 6.10 | +6.958 | −7.563 | 6 | 0.48 | 749 | 501 | 248 | 49,059, 14,660 | 16,265, 4,589 |
| fast | 2 | after | 22 | −0.163 | 7.35, 7.33 | 6.10 | +7.188 | −7.493 | 5 | 0.30 | 736 | 537 | 199 | 47,039, 14,099 | 14,245, 4,028 |

After the change every die ended its reads within five bits (four on tt sample 1), against five to eight before, and its read phase used 6 to 35 % fewer time points (the whole run 2 to 14 %). Scaled by the CPU of the unchanged search phase on the same die, to take out the machine load, the read phase took 144 to 187 CPU seconds against 202 to 281 s before, and the whole run 561 to 686 s against 619 to 749 s. Every threshold lies within 0.31 mV of the earlier figure on the same die (largest residual_mv of fast sample 2, +0.30 mV, and threshold_plus_mv of fast sample 2 and slow sample 1, +0.23 and −0.23 mV), and every interval is within 0.46 mV. No run stopped with an error.

The target of 8 CPU minutes a run is not reached. The search and reference phase alone takes 418 to 537 CPU seconds on this machine (32,508 to 32,890 accepted and 10,071 to 11,739 rejected points), and that phase is set by the controller's 88 clocks and the extracted core, not by the bench.
