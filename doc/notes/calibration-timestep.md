# Timestep collapse in a long calibration transient

## Cause

In the sign-off runs the calibration bench stopped with "Timestep too small" on a few dies, each time on another die after any change to the circuit. On the present circuits the fast corner, sample 4, stopped at exactly 4.0 us (the rising clock edge 38, in the search) with a step of 2.5e-21 s. The likely cause, not shown node by node, is the nodes that have no conductance to ground while their switches are off: the comparator's held inputs, its floating reservoir and the pmos wells that ride on it. When an edge switches them again, Newton sees a nearly singular matrix, no step converges, and the step collapses. A rerun of that die by hand (its run.sp and cells.spice from the sign-off folder) stopped at the same time and step.

## Fix

Every deck runs with `rshunt=1e12` in the [spice] options of `signoff/secmask.toml`, which puts 1 TOhm from every node to ground. The same rerun then passed 4.0 us, in the same CPU time (228 s against 227 s to 4.1 us). The leakage is 0.2 pA at the inputs' common mode, under 2 uV on the held input over one 50 ns evaluation. A maximum step of 0.5 ns also passed, at 21 % more CPU time.

Two slow dies of the same sign-off run also failed their operating point at the start (ss, 0 C, wcs resistors). The calibration bench now ramps both supplies from 0 in 1 us, as the key bench does, so the run starts from a trivial operating point.
