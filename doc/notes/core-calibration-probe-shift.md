# Bisection that stalled at fast

## Cause

In the first sample runs of the core calibration bench at fast (`signoff sim signoff/secmask_core.toml calibration --corner fast --samples 6 -j 2`, extracted core), four of six dies stopped with "bisection at code N did not narrow to 0.1 mV". The deck narrows each interval at the input seen before the hold opens, but placed the next probe at the interval's midpoint in terms of the source difference. At 70 °C the leakage of the switch block puts the seen input about 35 uV above the source difference on these dies, so a probe meant for the midpoint landed at the upper bound, and the interval shrank by little more than the shift on each decision.

## Fix

Each probe is aimed by the difference between the seen input and the source of the decision before it. Sample 2 then narrowed every threshold to 0.063 mV and gave a residual of 0.19 mV at code 25.
