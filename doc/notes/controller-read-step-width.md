# Read step overflow at k+ = k- = 15

## Cause

The first reference-phase controller held k = (k+ + k- + 2) >> 1 in four bits. With both searches at 15 the sum is 32 and k is 16, which the four bits wrapped to 0, so every read used the calibrated code three times and flagged every bit stable. The controller testbench case with a 0.44 mV step showed it as read codes of 31 where 47 was expected.

## Fix

The sum is six bits and k five bits wide, and the saturating code functions take a five-bit step. Such a die also sets cal_error, because k+ or k- at 15 is out of range.
