# Cell currents of the calibration bench

## Cause

The calibration bench fed the array's loads from two ideal 57 nA sources with every column open, the selected-cell current of the array bench at tt. The cells themselves carry 28 to 70 nA at slow and 51 to 102 nA at fast, so at those corners the loads, the output common mode and the output resistance that the comparator sees in the search, the reference phase and the reads were those of the tt die. The held pair's own mismatch never reached the inputs either.

## Fix

The bench holds address 0. Its row and column lines are driven by kit buffers from bench sources, placed after the macro so that every device up to and including the macro keeps the order of the key bench, and the controller's row and column outputs end on 5 fF. The two cells of that address carry their own current at every corner and sample, and the bench sources set only the current difference that the read bisection needs. The bisection's first line starts from the measured difference of the two cell currents, and the difference is limited so that each output keeps a fifth of its cell's current.
