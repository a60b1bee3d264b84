# Array bench power figure taken by the comparator

## Cause

Over the 40 tt samples the analog supply power at the bench's operating point was 2.6 to 2.9 uW on most dies and about 18 uW on three, and up to 68 uW at fast. The extra current flows in the idle comparator, whose output latch settles half way in an operating point and stays there through the noiseless transient.

## Fix

`power_uw` is the power of the bias, regulator and array alone, taken from their own branch currents (the three PMOS mirror outputs of the bias, the follower drain and the bench reference). The whole analog supply power is still printed as `supply_power_uw`. The macro power is judged by the key bench, which runs the comparator through its clock.
