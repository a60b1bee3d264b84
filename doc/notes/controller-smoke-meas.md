# Comparisons in the smoke deck control script

## Cause

The first smoke run printed key bits of 1.2 and a trim code of 0, and left files named `0.6` in the run folder. In an ngspice `let` line the `>` character is taken as output redirection, so `let key_bit = key_level > 0.6` wrote the level to a file and compared nothing.

## Fix

The control script uses the word operators `gt` and `lt`. Every `meas` result is preset to -1 and tested afterwards, because a failed `meas` leaves its vector unchanged, and the count is printed as `meas_failures`.
