# VX settling after the supply ramp

## Cause

VX was 7.5 and 17.8 mV below its final value at clock 16 on the two slow dies of the key bench, against 5 mV. The regulator gate VG is charged after power-on by the 0.29 uA leg of the bias mirror alone, and the 240 by 2 um follower put about 0.5 pF of gate on it (mostly gate to bulk, since the source follows). At slow VG needs about 0.9 V, so it was still slewing when the search began. In a hand rerun of a slow die of the key bench (with its controller outputs driven through resistors, so another draw), VG was 0.74 V at 2.0 us and VX 12.5 mV short at clock 16.

## Fix

The follower is 280 by 1 um (28 fingers of 10 um). Its gate-source voltage stays within a few millivolts of the 240 by 2 um device, because the threshold of the 1 um device is about 25 mV higher, while the gate area falls from 480 to 280 um2. VG and the row-0 headroom keep their values, and in hand reruns of two such slow dies VX was within 0.01 mV of its value at 3.6 us from 2.0 us on. Only the size changed, so every device keeps its place in the netlist and each sample is the same die as before.

The key bench (`signoff sim signoff/secmask.toml key --corner C --samples 2 -j 2`, schematic) now gives these vx_error_mv figures. They were made with a 2 ns step limit in the key transient, the slow ones at reltol 1e-3 and the others at reltol 1e-4 (doc/notes/calibration-timestep.md). The tt sample 2 figure came out the same without the limit at reltol 1e-3.

| Corner | Sample 1 | Sample 2 |
|---|---|---|
| tt | +3.44 mV | -1.46 mV |
| slow | +3.20 mV | -0.84 mV |
| fast | +3.63 mV | -2.35 mV |

In the hand reruns VX had settled from 2.0 us on, so what remains is not start-up. The final value is taken in the done state at address 15, whose selected pair draws a different current through the follower than the address-0 pair of the settle phase.
