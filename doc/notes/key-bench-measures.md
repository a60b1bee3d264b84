# Measures on expressions in the key bench

## Cause

The first whole-macro run at tt ran for 17 minutes and then voided itself with "no such vector as v(xtop.outl)-v(xtop.outr)". A `meas ... find` takes a vector name, not an expression, and the power measure `avg -v(vdda)*i(vanalog)` failed the same way on the next run.

## Fix

The difference and the supply power are made as vectors with `let` after the transient (`difference`, `supply_power`), and the measures read those vectors. The run step was also raised from 0.5 ns to 5 ns of maximum step, which cut the run to about 13 minutes with the same figures.
