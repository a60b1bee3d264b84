# Array bench stopped on a kick that had already decayed

## Cause

With the planted array fault (cells ten times too wide) one die of four stopped with "the kick does not decay": the kick was 0.005 mV at 62 ns and had fallen below the solver's resolution by 142 ns, so the second sample equalled the settled value and the bench took it for a kick that never decays. A crash is no catch for a planted fault, and a fast die of the real array could meet the same case.

## Fix

The bench takes the kick's magnitude at both samples. A kick below 1 uV at 142 ns gives tau_ns as an upper bound from 1 uV and prints a note. A kick that changes sign while still above 1 uV, or does not shrink, still stops the run.
