# Route violation count read with its full stop

## Cause

The first flow bench read the detailed router's line `Number of violations = 237.` with the full stop inside the number and stopped with "violation count is not a count: 237.".

## Fix

The pattern takes the shortest run of characters before an optional final full stop. `tests/test_flow_bench.py` reads a router log of several iterations and checks that the last count is taken and that a garbled count fails.
