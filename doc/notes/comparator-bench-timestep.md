# Transient stall during latch regeneration

## Cause

With `tran 100p 4.6n` the comparator bench stopped with "Timestep too small" at about 1.54 ns, 1 ns after the falling clock edge, in 2 of about 120 bisection transients. The step had grown to about 90 ps over the quiet integration phase, and both latch outputs were rising together at the onset of regeneration when the step collapsed. Which transient failed depended on the exact input difference, so a rerun of one code alone did not fail. signoff voids a run on any ngspice error, so a retry inside the deck is no cure.

## Fix

Every comparator transient holds its step to 20 ps (`tran 20p ...`), as the railed-bit bench does. About 150 transients then run without a stall, at about 1.9 s each.
