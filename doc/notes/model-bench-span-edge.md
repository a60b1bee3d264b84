# Model bench span check at fast

## Cause

The first model run at fast (`signoff sim signoff/secmask.toml model --corner fast --samples 2 -j 2`) stopped on sample 1 with "threshold of threshold_code56_mv outside its span". The bisection narrows on the input seen before the hold opens, which at 40 mV sat about 0.2 mV below the bench setting. The span had moved up once, found the threshold at 39.7 to 39.9 mV, and then judged it below the span because the lower bound, a seen value, lay under the span's lower edge. The span moved back down and the third try ended where the first had.

## Fix

A span is moved only when every decision in it came out alike, counted on the decisions and not on the seen inputs. Both fast dies then gave their curve (trim_code_error 0 on both).

Under the planted fault `tests/faults/trim_select_crossed.patch` the curve is not monotonic, and the threshold at code 48 lay about 18 mV below the guess from codes 32 and 40, out of reach of spans moved by their own width. A span whose decisions all came out alike is now followed by one of twice its width beside it, with one more halving, at most four times, which reaches about 45 mV from a guess with a 1.5 mV span. A run on a sound die takes the same decisions as before unless its first span misses.
