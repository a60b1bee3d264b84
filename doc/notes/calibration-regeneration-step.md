# Step collapse at latch regeneration in the calibration bench

## Cause

With a 5 ns step limit the calibration bench stopped with "Timestep too small" on two of the first three tt dies of `signoff sim signoff/secmask.toml calibration --corner tt -j 2` (commit 634a23a, schematic, at reltol 1e-3). Sample 1 stopped at 5.451 us, in the reference phase, and sample 2 at 9.951 us, in the read bisection. Both times lie about 1.3 ns after a falling clock edge, where the fire delay releases the latch. The step has grown over the quiet reset phase and collapses at the onset of regeneration, as in the comparator bench (`comparator-bench-timestep.md`). The earlier bench with bridges behind 1.5 kOhm stopped in the same way at 2.951 and 12.251 us.

## Fix

A step limit of 0.5 ns (`tran 2n 18u 0 0.5n`) was tried. A rerun of sample 1 by hand from its run folder with only that change passed 5.45 us and finished (code 34, residual 0.17 mV, trim step 1.11 mV). One such run took about 12 minutes on the shared machine, against about 8 minutes for a full run at 5 ns.

The limit does not cure every die. In the tt run of the longer FIA nmos (`doc/attempts/comparator_offset.md`) sample 5 stopped at 9.951 us with the 0.5 ns limit, 1.45 ns after the falling edge of the first read decision, which is also where sample 2 of the original circuit stopped, and fast sample 2 of the same circuit stopped at 2.651 us, in the first trial of the search. A hand rerun of that die with the controller's input bridges at 0.4 and 0.6 of VDDD in place of half the supply passed 9.951 us, but its reference-phase probes read about 0.57 mV and its read bisection did not narrow, so that change was not kept. The cause of the remaining collapse is open at reltol 1e-3. The product went back to reltol 1e-4 with a 2 ns limit instead (`calibration-timestep.md`), and the 0.5 ns limit was not kept.
