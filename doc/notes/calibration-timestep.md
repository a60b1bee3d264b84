# Timestep collapse in a long calibration transient

## Cause

In the sign-off runs the calibration bench stopped with "Timestep too small" on a few dies, each time on another die after any change to the circuit. Nearly every stop comes about 1 ns after a falling clock edge, while the latch regenerates after a quiet stretch in which every step ran at the step limit, and ngspice reports the cause as unrecorded. A rerun of one such die with up to 50 Newton iterations a step (`itl4=50`) stopped at the same time and step, so the step is not cut for want of Newton convergence but by the truncation-error test, which keeps asking for a smaller step. That points at nodes with almost no conductance to ground while their switches are off: the comparator's held inputs, its floating reservoir and the pmos wells that ride on it. After a long step their voltages carry a solver error that the next steps read as a large truncation error. ngspice also lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present, which tightens that test sevenfold.

With `rshunt=1e12` (1 TOhm from every node to ground), reltol 1e-4 and a 2 ns step limit, no run of the previous full sign-off run stopped, but a calibration run took about 10 CPU minutes. Looser settings brought the stops back: reltol 1e-3 with a 5 ns step limit stopped 3 of 12 calibration runs, and reltol 1e-4 with trtol 7 (`set xtrtol=7`) and a 5 ns limit stopped 3 of 7 (`signoff sim signoff/secmask.toml calibration` at tt, slow and fast). The key bench stopped in the same way at reltol 1e-3 with its default step: both slow dies at 5.2518 us (clock 42) with resistor drivers, and the first tt die at 2.8513 us (clock 18) with kit buffers and the 280/1 um follower. A 2 ns step limit took each of them past that point, at about 1.6 times the run time of a key run.

## Fix

Every deck keeps reltol 1e-4 and `rshunt=1e12`. A stronger shunt of 1e10 (100 pS) let three stopped dies run past their stop, but a fourth run at reltol 1e-3 stopped with it at 10.55 us (slow, sample 2), so the looser tolerances were dropped rather than patched. Under reltol 1e-4, trtol 1 and a 2 ns step limit no stop was seen in a full sign-off run. The calibration bench keeps that 2 ns limit (doc/notes/calibration-step-limit.md) and interpolates the input at each decision. Since then the decks factor with KLU and simulate the extracted comparator. They now run at trtol 7 (`set xtrtol=7`, doc/attempts/ci_time.md, attempt 7). With the 2 ns limit, that stopped one calibration die of a CI run. On the extracted core at trtol 7 that die ran through at 1, 3 and 5 ns, and so did all 18 calibration dies at 5 ns, so the calibration bench has a 5 ns limit and the key bench keeps 2 ns (doc/notes/calibration-step-limit.md).

Two slow dies of an earlier sign-off run also failed their operating point at the start (ss, 0 C, wcs resistors). The calibration bench now ramps both supplies from 0 in 1 us, as the key bench does, so the run starts from a trivial operating point.
