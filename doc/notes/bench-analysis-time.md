# No analysis time in the calibration and key logs

## Cause

The calibration and key decks ended with `rusage totaltime`. ngspice has no resource of that name and prints nothing for it, so no run log held its analysis time or time point counts, and run times were read from the wall clock of loaded machines.

## Fix

Both decks end with `rusage time accept rejected`, which prints the total analysis time in CPU seconds and the accepted and rejected time points. signoff does not read these lines as figures, because their names hold spaces.
