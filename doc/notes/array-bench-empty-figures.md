# Empty figures from a failed operating point

## Cause

At slow the operating point of the array bench failed (gmin and source stepping, then the transient operating point). The deck went on, printed every figure empty or as NAN, and ngspice exited with status 0, so the run looked finished.

## Fix

A vector `solved` is made before the first analysis and set from `v(xtop.vx) gt 0.1` after every `op`. When it stays 0 the deck prints an error and quits with status 1. The capacitance figure is checked for a positive value the same way.

The failure itself came with an intermediate revision of the switch block that adds the reference mode. That deck converged with the earlier switch block, or with the same one at 27 C or with the resistors at their typical corner, which pointed at the rppd reference at wcs and 0 C. The later revision converges at slow.
