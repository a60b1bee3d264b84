# Trim step twice as large at the most significant bit

## Cause

With the comparator inputs held during evaluation, the read threshold at tt stepped by 2.33 mV from code 31 to code 32 and by about 1.2 mV between neighbouring codes elsewhere. The step from code 15 to 16 was also large (1.65 mV). Every trim bit was driven by the same minimum inverter pair, whatever the number of units on its line. The latch swing couples into the switch gates of the units, so the 32-unit line of bit 5 bounced far more than the one-unit line of bit 0, and a unit on a heavily loaded line weighed more than a unit on a light one. The old comparator showed the same jump (1.73 mV against 0.9 mV).

## Fix

The inverter and buffer of bit i are 2^i times the minimum size, so every line has the same time constant per unit. The step from code 31 to 32 is now the same as its neighbours (1.14 and 1.13 mV at tt, `signoff sim signoff/secmask.toml comparator --corner tt --out build/switches_runs`).
