# Calibrated code in the key and calibration benches

## Cause

Earlier runs gave a spread of about 11 codes (sigma) over 14 key runs but about 4 codes over 26 calibration runs. The calibration bench then drew its mismatch for other devices in another order than the key bench, so a sample was another die in each, and it fed the comparator from 500 kOhm at a fixed 0.2 V. That bench was not rerun, so which of the two made its spread narrow is not shown.

## Fix

The calibration bench now holds the whole top with the array's own loads, fed by bench currents with the columns open, and every device up to the macro stands in the same order as in the key bench. Both benches print comparator_draw_mv, the threshold shift drawn for one FIA input device. In the full sign-off run made before the present [spice] options (reltol 1e-4, rshunt 1e12, with the circuits of commit fc7403a), the two benches gave the same calibrated codes and masking steps on the same dies (tt samples 1 to 4: codes 33, 34, 27 and 52 in both; slow samples 1 and 2: 32 and 35; fast samples 1 and 2: 34 and 34), and a hand pair of runs at tt printed the same comparator_draw_mv (1.651 and 6.399 mV) in both. The spread itself is real: over the six sign-off dies the code runs from 25 to 52 at tt, about 12 mV sigma, against the 5.5 mV budget (signoff/pending).
