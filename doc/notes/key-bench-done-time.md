# done read on its own clock edge

## Cause

After the supply ramps were added, the key bench read done at 25.6 us, which is exactly the clock edge (1 us + 246 periods) that raises it, so the level was still 0 and the run stopped with "done is not asserted".

## Fix

The bench reads its end values at 25.9 us, three periods after that edge, and the transient runs to 26 us.

The reset synchroniser later moved that edge by two clocks to 25.8 us (1 us + 248 periods), so the bench now reads at 26.1 us and the transient runs to 26.2 us.
