# Timestep collapse in a long calibration transient

## Cause

In the first sign-off run the calibration bench at the fast corner, sample 3, stopped with "Timestep too small" at 2.4 us, during the search, while every other run of the same deck finished. After the bench source was changed to 500 kOhm, the same happened at the slow corner, sample 6, at 4.05 us, and fast sample 3 ran through. The comparator bench met the same stall when its step grew to about 90 ps over the quiet integration phase and then had to collapse at the onset of latch regeneration. The long benches (calibration and key) allow steps of 2 and 5 ns to keep their CPU time near 10 minutes a run, so they are exposed to it on some dies.

## Fix

None yet. Holding the step to 20 ps, as the comparator bench does, would make a 21 us transient take hours. The runs that stall are listed under the residual_offset and mask_threshold rows in `signoff/pending`, and a step limit that is tied to the clock phase (a breakpoint at each falling edge) is the next thing to try.
