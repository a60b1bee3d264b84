# CPU time of the calibration runs not recorded

## Cause

The calibration and key decks ended with `rusage totaltime`, which prints nothing in ngspice 45, so their logs held no CPU time and the run times quoted for them came from wall clocks on a shared machine.

## Fix

The calibration bench ends with `rusage time accept rejected`, which prints the analysis time in CPU seconds ("Total analysis time (seconds)") and the accepted and rejected time points. The key bench still ends with `rusage totaltime`.
