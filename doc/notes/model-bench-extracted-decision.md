# Model bench on the extracted core

## Cause

With the layout keys in `signoff/secmask.toml` the model bench stopped on its first evaluation at tt ("no decision in the offset search"). Each evaluation ran 5 ns from the operating point with the clock falling at 0.5 ns and read the latch at 4.9 ns. The extracted comparator fires about 5 ns after the falling edge at tt (a hand rerun of the first evaluation of tt sample 1 put the latch spread through 0.6 V at 5.57 ns), against 1.5 ns on the schematic, so the latch was still within 50 to 170 mV of balance at 4.9 ns. The probe of the drawn threshold shift also named the schematic's device `xfia_left_p`, which the extracted netlist does not have.

Rerunning only the undecided evaluations to 50 ns with the 20 ps step limit worked, but every one of the 80 evaluations of a die needed it, and a run took 12.3 CPU minutes.

## Fix

Every evaluation now runs 50 ns, the time after the falling edge at which the controller takes its decision, with a 100 ps step limit. On the first evaluation of tt sample 1 this moved the firing time by 15 ps and the decision not at all, and cut the evaluation from about 22 to about 5 CPU seconds. The probe is the first pmos of the comparator gated by INP on fia_left, found by its nets in the netlist that signoff passes, so it serves the schematic and the extracted netlist alike.
