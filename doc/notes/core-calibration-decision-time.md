# Evaluation window of the core calibration bench

## Cause

The first core calibration deck evaluated each decision in a transient of 5 ns, as the model bench does on the schematic. On the extracted switch block and comparator its first trial, code 32 with the inputs shorted and no mismatch, ended with the latch 45 mV apart and DEC low at tt, and with the latch 0.5 mV apart at slow (`signoff sim signoff/secmask_core.toml calibration --corner tt --samples 0` and `--corner slow`). The waveform of that trial shows the latch crossing half the supply 5.6 ns after the clock at tt and 8.9 ns at slow, with DEC following 0.8 ns and 1.5 ns later. The comparator bench gives 1.46 ns at tt on the schematic, so the extracted wiring slows the integration and the start of the regeneration several times.

## Fix

Each evaluation runs for 20 ns, with a step limit of 100 ps to keep the run time of the longer window. On the die without mismatch at tt the deck gave the same residual (0.156 mV), trim code and lower threshold with a step limit of 20 ps, and an upper threshold 0.06 mV apart, which is the width of one bisection interval, at 183 against 68 CPU seconds. The bench prints slowest_decision_ns, the latest crossing of half the supply by the latch in the run, so that the margin to the 20 ns window is seen on every die.
