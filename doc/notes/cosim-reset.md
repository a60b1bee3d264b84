# Controller lost after a reset of the analysis

## Cause

The calibration bench first measured the read thresholds in separate transients after the search, with `alterparam` and `reset` between them so that the mismatch draw was kept. After the reset the d_cosim instance reported "mismatched XSPICE/co-simulator input counts: 3/0" and every controller output stayed low, because the Icarus simulation is not loaded again when ngspice resets the circuit.

## Fix

The bench runs one transient from reset to done. It sets breakpoints with `stop when time > T`, reads the comparator decision from the last point of the vector, moves the bench input with `alter` and continues with `resume`. Each breakpoint is deleted before the next is set, because a condition that stays true stops the run again at once.
