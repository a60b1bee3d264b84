# Lost control vectors in the comparator bench

## Cause

The first run of the comparator bench printed empty figures and hundreds of "no assignment found" errors. A `let` makes its vector in the current plot, and every `op`, `ac` or `tran` opens a new plot, so the supply level taken after the first `op` and the bisection bounds set before each `tran` were gone when the next line read them. The `alter` lines that set the trim and input sources then failed, and the bisection ran with its sources unchanged.

## Fix

Every vector that must outlive an analysis (levels, bounds, thresholds, counters and the shorted-input results) is made with `let` before the first analysis, in the constant plot. A later `let` of the same name updates that vector from any plot. Measure results are preset after each `tran`, in that transient's own plot, so a failed `meas` leaves the preset and not an older value.
