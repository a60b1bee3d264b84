# Bisection bounds of the calibration bench

## Cause

The first calibration run at tt ended with "a threshold lies outside +-50 mV". The three bisection intervals had been made with `let lower = vector(3)` and then shifted by 50 mV, on the belief that `vector(3)` is three zeros. In ngspice it counts up (0, 1, 2), so the intervals for c - 6 and c started at 0.95 V and 1.95 V and never contained the threshold.

## Fix

The bounds are made as `0 * vector(3) - 0.05` and `0 * vector(3) + 0.05`, and the decision steps as `3 * vector(3) + 2`. The same run then gave a residual of -0.38 mV and masking steps of 6.9 and 6.2 mV at tt with no mismatch.
