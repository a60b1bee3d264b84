# Bisection bounds of the calibration bench

## Cause

The first calibration run at tt ended with "a threshold lies outside +-50 mV". The three bisection intervals had been made with `let lower = vector(3)` and then shifted by 50 mV, on the belief that `vector(3)` is three zeros. In ngspice it counts up (0, 1, 2), so the intervals for c - 6 and c started at 0.95 V and 1.95 V and never contained the threshold.

## Fix

The bounds are made as `0 * vector(3) - 0.05` and `0 * vector(3) + 0.05`, and the decision steps as `3 * vector(3) + 2`. The same run then gave a residual of -0.38 mV and masking steps of 6.9 and 6.2 mV at tt with no mismatch.

## Settling of the bench input

With 40 fF added on each comparator input, the first sign-off run of the bench gave residuals of exactly -0.024 mV on four of six dies and masking steps of 5.2 and 9.2 mV on others. The Thevenin input now settles with a time constant of about 125 ns, so in the 255 ns between an `alter` and the next decision it covers only about 87 % of the step, and the bisection judged each decision at a probe value that the comparator never saw. Judging each decision at the input read from the waveform 1 ns before it was not enough by itself, because the intervals then closed only to about 3 mV in sixteen bits. The bench source now has 500 kOhm behind each side (time constant about 33 ns), which still holds the input kick through the 1.3 ns decision, so the input reaches the probe before the comparator fires. Each interval is still narrowed at the input seen 1 ns before the decision, the bisection runs over twelve bits, and the bench fails when an interval ends wider than 0.5 mV.
