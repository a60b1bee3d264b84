# Controller outputs behind resistors

## Cause

To cut the run time, the twenty kit buffers at the controller outputs of `benches/secmask_logic.inc` (and the clock and column buffers of the calibration bench) were replaced by the dac bridges' 100 ps edges behind 1.5 kOhm, about the output resistance of a minimum kit buffer (1.8 kOhm pull-up, 1.1 kOhm pull-down at tt from an operating point). Together with reltol 1e-3 and a 5 ns step limit, a 3 us run took 36 s of analysis time against 85 s before, but `signoff sim signoff/secmask.toml calibration` at tt, slow and fast (18 runs) then lost six runs to "Timestep too small" and one to an interval that did not narrow.

## Fix

The kit buffers stay. A later run with the buffers and reltol 1e-3 also stopped on three of twelve dies, so the looser tolerance, not the drivers alone, was the main cause, and it was dropped too (doc/notes/calibration-timestep.md). The drivers were not tried again at reltol 1e-4.
