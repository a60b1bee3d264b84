# Operating point lost at slow with the reference copies idle

## Cause

With the enable switches of the reference copies at the foot of each series stack, the operating point at slow (ss, 1.08 V, 0 C) failed with "Timestep too small; trouble with node ibias" in equalize and read mode. It converged at tt and fast. The internal nodes of an idle stack were joined only through off devices, so they had no defined level in the cold.

## Fix

Every enable switch sits at the drain of its copy. An idle stack then conducts its own nodes down to VSS, and the operating point converges at slow, tt and fast.
