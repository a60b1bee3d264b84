# Masking threshold above 9 mV at slow

## Cause

At slow the rppd sheet is at wcs, about 10 % above typical, and the reference current comes from IBIAS, so V_REF rose with the resistor to 7.31 to 7.99 mV over the six sign-off dies. Each reference search finds the last code below V_REF and k = (k+ + k− + 2) >> 1 rounds up, so the read at c + k lands up to one step above V_REF, and more where the step grows along the trim curve. Slow sample 5 read at k = 8 with a V_REF of 7.99 mV and gave 9.17 mV, above the specification's 9 mV (sign-off run of a clean clone of commit eba0282, schematic).

## Fix

The two reference halves were shortened from 72 to 69 um, which puts V_REF 4 % lower at every corner (6.7 to 6.8 mV at tt on the first dies). The rounding up now lands the masking threshold near 7 mV at tt instead of above it, and the fast corner, where V_REF is lowest, still reads 6.09 to 6.95 mV because its step is larger. With the mirrored `track` and `clock_bar` spines and the four-times track driver in the same tree, `signoff sim signoff/secmask.toml calibration --corner slow -j 3` gave 7.37 to 8.17 mV on the six slow dies, with V_REF 7.01 to 7.66 mV (schematic).
