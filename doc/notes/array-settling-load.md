# Settling time of the array outputs

## Cause

The differential output of the array settled with a time constant of 100 to 150 ns for pairs within 30 mV, against 50 ns for the read sequence. For the cross-coupled load with r = 1/3 the differential conductance of each output is half its load transconductance, which the cell current fixes in weak inversion (about 0.39 uS at 25 nA), so the time constant is set by the capacitance on each output alone. That was about 48 fF. The 2 um wide load units added about 9 fF of junction and gate, and the stand-in read path about 18 fF of input gate and 1 um transmission gates. The wire estimates (6 fF) and the array itself (about 8 fF) make the rest.

## Fix

The load units are 0.5 um wide and 0.3 um long, and the column switches 0.15 um wide. The bench reads through the real switch block and comparator (about 5.5 fF per side). An output now carries about 21 fF, and the time constant at tt is 45.5 ns. Units of 0.5 by 0.5 um would match better for the same capacitance, but their lower threshold puts the output common mode at 61 mV at fast, against 78 mV for the chosen units.

The time constant still grows for unbalanced pairs, because the weaker output loses transconductance (about a third more at a 30 mV difference), and for dies with weak cells, since it scales inversely with the pair current.
