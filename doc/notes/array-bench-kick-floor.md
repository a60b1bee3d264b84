# Array bench stopped on a kick that had already decayed

## Cause

With the planted array fault (cells ten times too wide) one die of four stopped with "the kick does not decay": the kick was 0.005 mV at 62 ns and had fallen below the solver's resolution by 142 ns, so the second sample equalled the settled value and the bench took it for a kick that never decays. A crash is no catch for a planted fault, and a fast die of the real array could meet the same case.

## Fix

The bench takes the kick's magnitude at both samples. A kick below 1 uV at 142 ns gives tau_ns as an upper bound from 1 uV and prints a note. A kick that changes sign while still above 1 uV, or does not shrink, still stops the run.

The balanced-pair kick that the bench measures afterwards kept the old test, so under the same fault every die stopped there ("the kick of the balanced pair does not decay"). It now takes the same floor. `signoff sim signoff/secmask.toml array --corner tt --samples 4` gives the same tau_balanced_ns as the sign-off run of eba0282 on the clean tree (36.78, 13.98, 21.99 and 15.74 ns) and 13.6 mV array_sigma on the patched tree.
