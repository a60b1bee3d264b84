# Read thresholds narrowed from one side

## Cause

Sample 2 at tt of the calibration bench ended with "a threshold interval did not narrow to 0.5 mV" (0.55 mV) on the schematic. Its array loads give a 20.7 mV offset at zero bench current. The bench set each current from one straight-line fit over all three decisions of a bit, but the decision at c + k comes 250 ns after equalize and the one at c 850 ns after it, so the array has settled less by the first one. Every input seen at c + k came out about 4 % short of its probe, below the threshold, and the interval of that code closed from its lower end only (5.39, 5.48 mV and so on against an upper bound that stayed at 6.03 mV).

## Fix

Each of the three decisions has its own straight line once it has been seen, with the shared slope until it has two points of its own. The same two dies then narrowed to 0.17 and 0.27 mV.
