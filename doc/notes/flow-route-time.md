# Controller flow run time

## Cause

The first run of the stock OpenROAD flow on the controller took 9 min 48 s on one core, of which global routing took 140 s and detailed routing 417 s for 825 cells. The platform's Metal1 to Metal5 tracks do not fall on the cells' pin grid, so both routers worked against off-grid pins.

## Fix

`scripts/flow_bench.py` passes the flow its own `MAKE_TRACKS` with pitches of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a `FASTROUTE_TCL` with a layer adjustment of 0.3. The same run then took 3 min 43 s (23 s global, 165 s detailed routing) and ended with no violation.
