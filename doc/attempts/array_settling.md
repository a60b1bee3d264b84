# Array settling

The budget holds the differential time constant of the array outputs (tau_ns of the array bench) to at most 75 ns at every corner and over samples, so that the first decision, 250 ns after equalize, sees at least 96 % of the difference. The array bench measures tau_ns on the address-0 pair of each die from a differential kick of 2 nA for 30 ns, sampled 62 and 142 ns after it. Every figure below is from the schematic.

The budget is not met. At tt, 5 of the 40 dies are above 75 ns, and each of them is an address-0 pair of 70 mV or more, while every pair within 50 mV has a tau_ns of at most 62.8 ns. At slow, 3 of 8 dies are above it, two of them railed pairs and one a pair of 41.9 mV at a cell current of 27.9 nA (79.3 ns). tau_balanced_ns (attempt 3) is at most 50.1 ns at tt, 47.4 ns at slow and 29.0 ns at fast on every die.

## Attempt 1: analysis of the load pole

Change: none. The time constant of the cross-coupled load was worked out against the current ratio of the pair.

Command: arithmetic on the figures of `signoff sim signoff/secmask.toml array --corner tt -j 2 --out /tmp/runs/settle/array_tt` (40 samples).

Figures: each output sinks three diode units at its own voltage and one cross unit at the other output's voltage. With the currents IL and IR of a pair (IL > IR, ratio ρ = IL/IR), the diode units of the weaker side carry (3 IR − IL)/8 and those of the stronger side (3 IL − IR)/8, so the conductance matrix is [[3 gL, gR], [gL, 3 gR]] with gR proportional to 3 − ρ. The slow eigenvalue, against the differential eigenvalue of a balanced pair, is (3 − √(9 − 8 (3ρ − 1)(3 − ρ)/(ρ + 1)²))/2, so tau_ns grows by the factors below. The output difference is n·Ut·ln((3ρ − 1)/(3 − ρ)), given here for a slope of 82 mV per decade.

| Ratio ρ | Difference | tau against a balanced pair |
|---|---|---|
| 1.0 | 0 mV | 1.00 |
| 1.2 | 13 mV | 1.07 |
| 1.5 | 30 mV | 1.34 |
| 2.0 | 57 mV | 2.31 |
| 2.25 | 73 mV | 3.30 |
| 2.5 | 91 mV | 5.30 |
| 2.75 | 120 mV | 11.3 |
| 2.9 | 155 mV | 29.3 |

The balanced pairs of the 40 tt dies have time constants of 13.5 to 50.1 ns (attempt 3), so by this curve 75 ns is passed at a difference of about 37 mV on the slowest die and 69 mV on a die of 25 ns. It assumes weak inversion in the load units, and attempt 2 shows a milder rise on a real die. As ρ approaches 3 the weaker side's diode current goes to zero, and only the cell output conductance and the cross unit in triode bound the time constant. No capacitance or current within the budgets moves a pair near the ratio of 3 below 75 ns. Measured on one die (attempt 2), the factor peaks at 5.3 near that ratio, so every die would need a balanced time constant below 14 ns. On that die (31.7 ns) this takes either about 10 fF per output, against the 23 to 25 fF of output_cap_ff of which wires, switch block and comparator take about half, or 2.3 times the cell current, outside the 50 to 60 nA range.

Why it missed: the limit that the budget sets on every sample is one that the load meets only for pairs inside its linear range. The architecture accepts that pairs beyond a ratio of 3 rail, and about one address-0 pair in eight reaches the steep part of the curve at tt. A wider linear range needs a smaller r, which changes the gain of 2 that the calibration and comparator expect.

## Attempt 2: one die driven through the ratio by bench currents

Change: none to the circuit. In a copy of the tt sample 11 run of the array bench (a pair of −11.2 mV at 50.5 nA), bench currents into both outputs set the load current ratio from 1 to 4, and the kick of the bench was applied at each ratio.

Command: `ngspice -b run.sp` (with SPICE_USERINIT_DIR set to the run's spice folder) in a copy of the tt sample 11 run folder of `signoff sim signoff/secmask.toml array --corner tt -j 2 --out /tmp/runs/settle/array_tt`, with its control section replaced by the ratio sweep.

Figures:

| Load current ratio | Difference | tau | Against ratio 1 |
|---|---|---|---|
| 1.0 | 0.6 mV | 31.7 ns | 1.00 |
| 1.25 | 15.1 mV | 33.5 ns | 1.06 |
| 1.5 | 27.4 mV | 38.6 ns | 1.22 |
| 1.75 | 38.8 mV | 46.7 ns | 1.47 |
| 2.0 | 49.8 mV | 58.2 ns | 1.83 |
| 2.25 | 61.0 mV | 74.7 ns | 2.35 |
| 2.5 | 73.1 mV | 98.6 ns | 3.10 |
| 2.75 | 86.7 mV | 132 ns | 4.16 |
| 3.0 | 102 mV | 168 ns | 5.30 |
| 3.5 | 132 mV | 161 ns | 5.06 |
| 4.0 | 150 mV | 112 ns | 3.54 |

The sum of the two load currents was held at that of the die's own pair (100.9 nA). The rise is milder than in attempt 1, because the 0.4 by 1.5 um load units run near moderate inversion at these currents, and beyond a ratio of 3 the time constant falls again once the weaker output has railed. The pair still passes 75 ns at a ratio of 2.25, a difference of 61 mV.

Why it missed: the time constant follows the load's own curve on a single die, whose capacitance and cell current stay fixed, so it is the ratio of the pair and not the die that puts tau_ns above 75 ns.

## Attempt 3: a figure for the pairs that the masking decisions resolve

Change: the array bench also prints tau_balanced_ns. A bench current into the weaker output balances the load currents of the same die and address at the stronger cell's current, and the same kick is applied. For a pair near the threshold this is its own time constant. For a railed pair it is taken above the pair's mean current, by a factor of 1.5 at a cell current ratio of 3. A pair at the stable-window edge of 11 mV has a ratio of about 1.17, which lengthens the time constant by under 5 % against the balanced pair. balanced_difference_mv, the output difference with balanced currents, is printed beside it and agrees with die_offset_mv within 0.1 mV. tau_ns is kept unchanged.

Commands:
- `signoff sim signoff/secmask.toml array --corner tt -j 2 --out /tmp/runs/settle/array_tt` (40 samples)
- `signoff sim signoff/secmask.toml array --corner slow --samples 8 -j 2 --out /tmp/runs/settle/array_slow`
- `signoff sim signoff/secmask.toml array --corner fast --samples 2 -j 1 --out /tmp/runs/settle/array_fast`

Figures:

| Corner | Dies | tau_ns | Dies above 75 ns (difference, tau_ns) | tau_balanced_ns | Worst settle_error_250_mv within 50 mV |
|---|---|---|---|---|---|
| tt | 40 | 18.3 to 171 ns | 5: −90.6 mV 162 ns, +70.0 mV 92.2 ns, −140.3 mV 108 ns, +115.6 mV 171 ns, −133.7 mV 128 ns | 13.5 to 50.1 ns | 0.54 mV |
| slow | 8 | 26.6 to 174 ns | 3: −216 mV 174 ns, −232 mV 113 ns, −41.9 mV 79.3 ns | 16.2 to 47.4 ns | 1.32 mV |
| fast | 2 | 26.3 to 29.4 ns | none | 14.4 to 29.0 ns | 0.08 mV |

The tt and slow runs were made at reltol 1e-3, which the configuration held at the time, and the fast run at reltol 1e-4.

At slow, the −41.9 mV pair of sample 8 sits at a cell current of 27.9 nA, and it still reaches 96.9 % of its difference at 250 ns.

Why it missed: the figure states what the budget protects, and that holds on every die run. tau_ns itself is unchanged, so the budget stays open at 171 ns at tt and 174 ns at slow.
