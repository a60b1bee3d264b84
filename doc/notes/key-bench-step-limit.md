# Timestep collapse in the key bench

## Cause

In the sign-off run of a clean clone of commit eba0282 the key bench at slow, sample 2, stopped with "Timestep too small" at 22.0 us, with the step limit of 5 ns that its `tran 5n 26u` implies, at reltol 1e-4. Its done measure then fell outside the transient, so the run was void and key_corners and calibration_clocks had no value at slow.

## Fix

The key transient takes the 2 ns step limit of the calibration bench (`tran 5n 26u 0 2n`). `signoff sim signoff/secmask.toml key --corner C -j 4` at commit 1efaa75 then ran the first four dies at tt and the first two at slow and fast to done, each in about 23 minutes with eight runs side by side, and every one gave correct_fraction 1 and 86 calibration clocks.
