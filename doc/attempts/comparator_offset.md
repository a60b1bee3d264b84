# Comparator offset

The comparator offset budget is a sigma of at most 5.5 mV, taken as the spread of the calibrated code in the whole macro over the six sign-off dies at tt. The sign-off run recorded in the README (schematic) gave codes of 25 to 52 at tt, about 12 mV sigma at a step of about 1.2 mV, with the FIA input pair at 1/0.2 um for both devices. A rerun of that circuit at commit 634a23a (`--out /tmp/runs/offset/a0b`) stopped with "Timestep too small" on two of its first three dies and was cut short, so the sign-off figures stand as the reference. Every figure below is from the schematic. No extracted layout was simulated.

## Sources of the offset

A short deck of the comparator and the switch block alone, outside the product, finds the read-mode threshold at code 32 by bisection behind 1.2 MOhm sources at a common mode of 0.19 V (one 5 ns transient from the operating point per step, 20 ps step limit, tt). A copy of both circuits sets the kit's instance parameter mm_ok=0 on every device but one group. A device with mm_ok=0 draws no random numbers, so each group's samples are other dies than those of the whole circuit, and the groups compare only as statistics. Six seeds were run per group.

| Mismatch only in | Threshold sigma over 6 seeds |
|---|---|
| FIA nmos pair (1/0.2 um) | 9.5 mV |
| FIA pmos pair (1/0.2 um) | 3.1 mV |
| latch input pair | 2.1 mV |
| latch cross pmos | 0.7 mV |
| latch cross nmos | 0.2 mV |
| trim units and drivers | 0.2 mV |
| switch block | 0.5 mV |
| rest of the comparator | 0.3 mV |
| every device | 3.4 mV |

The figure for every device is low only by the draw of those six seeds, whose nmos pairs happen to be close. A second deck without mismatch puts a 5 mV source in series with the gate of one device and reads the threshold shift. At the original sizes a gate shift on the FIA nmos moves the threshold by 0.62 of itself, on the FIA pmos by 0.37, and on a latch input device by 0.18, so the FIA gain is about 5.5. With the kit's constants (3.9 mV um for lv nmos, 2.2 mV um for lv pmos) the nmos pair alone gives about 7.7 mV sigma, the pmos pair 2.6 mV and the latch input pair 1.1 mV. The nmos pair dominates because its threshold mismatch is 1.8 times the pmos's at the same area and it carries the larger share of the pair's transconductance.

The same sensitivity deck gives, for each candidate size, the extra capacitance on each input while it tracks and the trim step at mid-code:

| FIA sizes (W/L in um) | nmos share | pmos share | latch share | step at code 32 | extra input capacitance |
|---|---|---|---|---|---|
| n 1/0.2, p 1/0.2 | 0.62 | 0.37 | 0.18 | 1.12 mV | 0 |
| n 1/0.6, p 1/0.2 | 0.44 | 0.55 | 0.24 | 1.48 mV | 0.9 fF |
| n 1/1.0, p 1/0.2 | 0.26 | 0.74 | 0.30 | 1.76 mV | 2.2 fF |
| n 1/0.4, p 1/0.4 | 0.72 | 0.26 | 0.34 | 2.27 mV | 0.7 fF |
| n 2/0.4, p 2/0.4, neutralisers 3 um | 0.76 | 0.21 | 0.49 | 3.30 mV | 5.7 fF |

The array bench without mismatch (`signoff sim signoff/secmask.toml array --corner tt --samples 0 -j 2`) gives 23.8 fF on OUTL at the original sizes, so about 1.2 fF is left of the 25 fF that an array output may carry. A wider pair is ruled out by that budget. A longer nmos moves the share of the transconductance to the pmos, whose threshold matches better, for less input capacitance than its gate area suggests. At n 1/0.6 um the two shares weigh the two pairs' mismatch nearly equally, which is the least offset that a shift of share alone gives (about 5 mV from the pair). A longer pmos moves the share back to the nmos and lowers the gain.

## Attempt 1: longer FIA nmos

The FIA nmos devices (Xfia_left_n, Xfia_right_n) go from 1/0.2 um to 1/0.6 um. The lower gain of the pair raised the step at mid-code to 1.48 mV, so the dilution capacitors (Xdilute_left, Xdilute_right) go from 1.3 um to 2.4 um square, which brings it to 1.22 mV in the sensitivity deck. Every other size is unchanged.

The circuit was that of commit 4ac2492, and the calibration bench held its step to 0.5 ns (`calibration-regeneration-step.md`). The commands were

    signoff sim signoff/secmask.toml calibration --corner tt -j 2 --out /tmp/runs/offset/a1
    signoff sim signoff/secmask.toml array --corner tt --samples 0 -j 2 --out /tmp/runs/offset/a1_array0

| tt sample | trim_code | comparator_offset_mv | trim_step_mv | residual_mv | mask_mv (+, −) |
|---|---|---|---|---|---|
| 1 | 29 | +3.05 | 1.220 | −0.94 | 7.61, 7.02 |
| 2 | 36 | −5.45 | 1.212 | −0.37 | 7.19, 7.35 |
| 3 | 28 | +4.10 | 1.172 | −0.03 | 8.07, 8.33 |
| 4 | 36 | −5.58 | 1.239 | +0.26 | 7.22, 7.65 |
| 5 | 29 | not printed | not printed | not printed | not printed |
| 6 | 25 | +7.79 | 1.198 | −0.25 | 8.41, 8.37 |

The code spreads over 25 to 36, with a standard deviation of 4.51 codes, or 5.44 mV at the mean step of 1.21 mV, against 12 mV before. Sample 5 stopped with "Timestep too small" at 9.951 us, in the first read decision after its search had ended at code 29, so its residual, masking thresholds and step are missing and the run is void as a sign-off. Its code is taken from the same log. The step over c ± k stays within 1.17 to 1.24 mV, the residual within ±0.94 mV and the masking thresholds within 7.0 to 8.4 mV on the five complete dies. Without mismatch the array output carries 24.64 fF (23.81 fF before) and tau_ns is 28.2 ns (27.4 ns before).

At tt the spread meets the 5.5 mV budget on these six dies, but only by 0.06 mV, and one die is void. The sensitivity deck puts the population sigma of the pair at about 5 mV and that of the latch input pair at 1.5 mV, so a larger set of dies would likely miss.

The slow and fast corners were run on the first two dies only, since six dies at each would have taken over an hour on the shared machine:

    signoff sim signoff/secmask.toml calibration --corner slow,fast --samples 2 -j 2 --out /tmp/runs/offset/a1_sf

| Die | trim_code | comparator_offset_mv | trim_step_mv | residual_mv | mask_mv (+, −) |
|---|---|---|---|---|---|
| slow 1 | 28 | +3.09 | 0.882 | −0.02 | 7.94, 7.94 |
| slow 2 | 38 | −5.54 | 0.852 | −0.07 | 7.72, 7.61 |
| fast 1 | 32 | −0.96 | 1.926 | +2.91 | 6.21, 9.20 |
| fast 2 | void | | | | |

Fast sample 2 stopped with "Timestep too small" at 2.651 us, in the first trial of the search. At slow the offsets in millivolts match those of the same dies at tt within 0.1 mV. The step at slow is 0.85 to 0.88 mV, below the 0.91 to 1.02 mV that the sign-off run gave there (trim_step_budget in `signoff/pending`), so the ratio of the slow step to the tt step fell from about 0.84 to 0.72. Its cause was not looked into. The masking thresholds still hold at slow.

At fast the step of die 1 is 1.93 mV, against 1.35 to 1.50 mV in the sign-off run, and its residual of +2.91 mV and masking threshold of 9.20 mV break the residual_offset (±2 mV) and mask_threshold (5 to 9 mV) rows. The attempt therefore misses. Why the step grows this much at fast was not looked into, since the sensitivity deck was run at tt only. The circuit is left at its original sizes, and the best figure of the row stays the 5.44 mV of this attempt at tt, which is not usable as it stands.

## Attempts 2 and 3

No second or third attempt was run on the calibration bench. The sensitivity deck was run for one more candidate, the pmos also lengthened to 1/0.3 um with the nmos at 1/0.6 um. It gives shares of 0.54 (nmos), 0.45 (pmos) and 0.29 (latch), a step of 1.55 mV at mid-code before any change of dilution, and 1.04 fF more on each input than the original sizes, which leaves about 0.15 fF of the 25 fF. Its estimated sigma from the three pairs is 4.9 mV against 5.1 mV for attempt 1, too small a gain for a run of six dies. A further cut needs more gate area than the array output allows, or a gain ahead of the latch that does not load the inputs, such as a longer integration before the latch fires, which was not tried.
