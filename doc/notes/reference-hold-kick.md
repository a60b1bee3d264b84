# Reference voltage lost at the hold on the extracted core

## Cause

On the extracted core the masking step k found in reference mode was about 0.6 of V_REF over the read-mode trim step at tt and about 0.4 at fast, so mask_mv missed its lower limit. The hold opens in time. On the extracted netlist `track` falls 0.76 ns (tt) and 0.59 ns (fast) before `evaluate` rises, against 0.31 and 0.27 ns on the schematic. The reference is lost while the hold still conducts. At the falling clock edge `clock_bar` rises and `track` falls, and both were routed beside one half of the reference network only. `clock_bar` coupled 207 aF into reference_low and 3 aF into reference_high, and `track` coupled 55 aF into track_left and 6 aF into track_right. The kick lands on the 36 kOhm reference network, and the hold closes on it. Because the `clock_bar` coupling follows reference_low, it shrinks V_REF in both polarities. In read mode the sense switches are open and the same kick is a fixed offset that the trim absorbs. In equalize mode the inputs are tied.

| hand rerun, reltol 1e-3, sample 1 | inputs 1 ns before the edge | inputs once the hold is open |
|---|---|---|
| schematic, tt | 6.98 mV | 6.40 mV |
| schematic, fast | 6.19 mV | 6.44 mV |
| extracted, tt | 7.29 mV | 4.12 mV |
| extracted, fast | 6.43 mV | 2.17 mV |

## Fix

A mirrored pair of spines for `track` and `clock_bar` in the switch block, as fire_bar has in the comparator, evens the couplings of each net into the two halves to within about 10 aF. The extra wire (about 37 fF on each net) delays the hold past the reservoir connection, so the clock inverter and the track gate were made four times minimum. `track` then crosses 50 % 388 ps after the clock at tt, 0.75 ns before `evaluate`. On two extracted dies a corner the masking threshold is 7.21 to 8.31 mV at tt, 8.57 to 8.77 mV at slow and 7.03 to 7.57 mV at fast (doc/attempts/mask_threshold_extracted.md). The held reference is still about 1 mV above V_REF on the extracted core.
