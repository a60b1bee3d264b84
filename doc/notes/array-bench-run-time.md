# Run time of the array bench

## Cause

Once the switch block gained its reference mode, one tt sample of the array bench took 31.5 s of CPU, against about 10 s planned for each of the 40 samples of the array row. Of that, 18.6 s was the 2.26 us transient and the rest five operating points and one single-frequency AC analysis, each of which needs dynamic gmin stepping.

## Fix

The second address now starts at 200 ns and address 0 returns at 700 ns, which still leaves 400 ns of read at address 15 and gives the 250 ns and 550 ns settling points at 1050 and 1350 ns. The transient stops at 1.36 us with a 2 ns maximum step, which moved tau_ns by 0.15 % at tt. A sample now takes 16 s alone. Node sets on the bias and output nodes did not remove the gmin stepping and were left out.
