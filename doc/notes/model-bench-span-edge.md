# Model bench span check at fast

## Cause

The first model run at fast (`signoff sim signoff/secmask.toml model --corner fast --samples 2 -j 2`) stopped on sample 1 with "threshold of threshold_code56_mv outside its span". The bisection narrows on the input seen before the hold opens, which at 40 mV sat about 0.2 mV below the bench setting. The span had moved up once, found the threshold at 39.7 to 39.9 mV, and then judged it below the span because the lower bound, a seen value, lay under the span's lower edge. The span moved back down and the third try ended where the first had.

## Fix

A span is moved only when every decision in it came out alike, counted on the decisions and not on the seen inputs. Both fast dies then gave their curve (trim_code_error 0 on both).

Under the planted fault `tests/faults/trim_select_crossed.patch` the curve is not monotonic, and the threshold at code 48 lies about 14 to 18 mV below the guess from codes 32 and 40. With spans moved and doubled in turn, both tt dies of the patched copy on the extracted core ran past the bench's 15 minute limit and gave no figure, which is no catch. A span whose decisions all came out alike is now followed by single probes stepping outward from its edge, each twice as far as the last and at most eight, until a decision turns, and the bracket is then halved to the width that the first span would have reached. The two tt dies of the patched copy then ended after 162 and 165 decisions, in about 12 minutes with two runs side by side, with trim_code_error of 2 and 4 (model codes 29 and 27 against 31), so model_trim_code fails as it must (`signoff sim signoff/secmask.toml model --corner tt --samples 2 -j 2` on the patched copy). A run on a sound die takes the same decisions as before unless its first span misses.
