# Unknown-output check in Icarus 13

## Cause

The controller testbench reported an unknown output on every clock of the read phase although every output bit was 0 or 1. Icarus 13 returns 1 from `$isunknown` on some inline concatenations wider than 32 bits (for example a 6-bit, a 1-bit and a 32-bit vector of known values), while the same bits held in one variable test clean.

## Fix

The outputs are assigned to one 62-bit vector (`every_output`) and `$isunknown` is applied to that vector. A copy of the controller with the key register left out of the reset still fails the check at the first clock.

The same happened with three single-bit automatic variables in one concatenation (`$isunknown({high, low, middle})`), which flagged every read bit, so the testbench tests such bits one at a time.
