# Settling time of pairs at the edge of the load's range

## Cause

With the cell current at 57 nA and about 22 fF on each output, the differential time constant of a balanced pair is about 27 ns at tt, but over the 40 tt samples of the array row it ran from 17 to 160 ns. Five of the 40 address-0 pairs were above 75 ns, and all five had output differences of 70 mV or more. For the cross-coupled load with r = 1/3 the slow eigenvalue of the two output nodes falls towards zero as the twin current ratio approaches 3, because the weaker side's diode units turn off. At a 70 mV difference the time constant is about three times that of a balanced pair, and pairs beyond the ratio of 3 rail (differences of 90 to 140 mV at tt and above 200 mV at slow). At 250 ns these pairs show 88 to 92 % of their final difference at tt and about 68 % at slow. The row-0 cell has no on-cells above it, so its full weak-inversion gm/Id acts, and about 10 % of the address-0 pairs reach the ratio of 3.

## Fix

None within the array sizing. A smaller load capacitance or the top of the 50 to 60 nA current range gains 5 to 10 %, which moves none of the five pairs below 75 ns. The pairs that miss are all more than 60 mV from the threshold, so the read sign is not at stake. Pairs within 50 mV settle with a time constant of at most 59 ns and an error of at most 0.4 mV at 250 ns. Holding every pair to 75 ns needs a load with a wider linear range (a smaller r) or a lower cell gm/Id, which is a change of the architecture.
