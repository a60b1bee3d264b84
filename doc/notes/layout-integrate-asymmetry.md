# Systematic offset from the integrate buses

## Cause

The first extracted comparator had its thresholds at -23.4 mV (code 0) and +51.3 mV (code 63), a systematic offset of about +14 mV. The thresholds come from a bisection deck run by hand on the extracted netlist (tt, no mismatch, inputs at 0.2 V through 10 kOhm). integrate_left carried 3.8 fF more than integrate_right, about ten trim units. Magic on the trim array alone showed that the VDDA bus next to the integrate_left bus above the array added 3.4 fF to that side only, and that the two integrate lines at the centre of the array, 0.28 um apart over its full height, coupled the two nodes by 13.5 fF.

## Fix

Each integrate bus lies between VSS tracks, and a VSS line runs down the centre of the array between the two centre integrate lines. The two nodes then differ by 0.4 fF and couple by 4.8 fF. The remaining offset came from clocked nets whose single spine ran beside one side only. fire_bar has a mirrored pair of spines, the slots beside the spines of every left and right pair stay empty, and a pair whose spans overlap gets adjacent tracks with the span kept clear on both sides. On the final layout the extracted thresholds are -35.2 mV and +30.9 mV, an offset of -2.2 mV, against -49.3 mV and +49.3 mV for the schematic without its wire estimates. The step is then about 1.05 mV a code in place of 1.56 mV, because the integrating nodes carry about 46 fF of wiring each.
