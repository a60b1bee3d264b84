# Key bench timestep collapse in the search

## Cause

With reltol at 1e-3, key runs stopped with "timestep too small" (timestep 6.25e-21) 1.8 ns after a falling clock edge of the search: both slow dies at clock 42 while the controller outputs were driven through resistors, and the first tt die at clock 18 once the follower was 280 by 1 um. In each case the comparator's integrating nodes had risen close to VDDA before the latch resolved, and the solver could not go on from the point that it had accepted. The same tt die passed with the 240 by 2 um follower, so the collapse follows the exact waveform and not a fault of the circuit.

## Fix

The transient runs with a 2 ns step limit (`tran 5n 26u 0 2n`), under which each of these dies passed the failing edge. On one slow die, the limit took 89 s to 5.4 us against 145 s for reltol at 1e-4. It lengthens a key run at tt from about 11 to about 17 minutes (wall time, two runs side by side), which weighs on the CI time.
