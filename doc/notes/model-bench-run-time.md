# Model bench run time

## Cause

Every decision of the model bench ran a transient of 30 ns from a fresh operating point and read the latch at 29.9 ns. On the extracted core the latch trips about 5 to 7 ns after the falling clock edge at tt and up to 15 ns at slow, so most of each transient came after the decision. Every operating point also spent its 100 Newton iterations (itl1) without converging before dynamic gmin stepping found it, 0.37 s of about 2.5 s a decision. A run took 204 to 209 s at tt and 199 to 200 s at slow with 80 decisions a die. Under the crossed trim-select fault six spans of the trim curve are missed by about 30 mV and that of the centring step by 1 mV, each missed span took 18 to 20 decisions (the centring step 11 or 12), and a run took 478 to 488 s with 164 decisions.

## Fix

- The transient stops when either latch node passes three quarters of the supply and resumes until DEC is within a tenth of the supply of the rail that the latch drives it to, for 2 ns at most. DEC must then agree with the latch, or the run stops with an error. The decisions at code 32 in read mode still run to 29.9 ns, because the kick is read there and the held input difference creeps by a few mV after the decision (about 14.9 mV at 7 ns and 19.0 mV at 29.9 ns in one equalize decision at tt).
- `option noopiter` sends each operating point straight to dynamic gmin stepping. It takes 0.20 s. With the window above in place, the search, V_REF, kick_mv and every threshold came out the same to the last printed digit on tt sample 10001 and on both slow dies.
- Once the first two decisions of a span agree, the span's edge on that side is probed (three at code 32, to keep its kick average). A missed span is then left after three decisions instead of its full count.
- Codes 40 and 24 are guessed eight steps of 1.0 mV from code 32 (was 1.2 mV) with a span of ±2 mV and six halvings, and the centring step has ±0.25 mV and four halvings. The resolution of each threshold is unchanged, and a good die takes 77 or 78 decisions.

The bench prints slowest_decision_ns, the latest trip of the latch after the clock edge, which must stay inside the 29.5 ns left in the window.

The table gives the CPU seconds of each run of `signoff sim signoff/secmask.toml model --corner C --samples 2 -j 1` on the extracted core (commits 69748c7 and 1ca50ab), from the model deck's creation to the end of its ngspice log, with two runs at a time beside three to four simulations of other work. The same slow deck of sample 10002, before and after, rerun by hand side by side, took 224 and 152 s.

| Run | Before | After |
|---|---|---|
| tt, seed 1, samples 10001 and 10002 | 204, 209 | 146, 145 |
| slow, seed 1, samples 10001 and 10002 | 200, 199 | 181, 167 |
| crossed trim-select fault, tt, samples 1 and 2 | 478, 488 | 273, 277 |

The fault runs took 144 and 143 decisions against 164.

Every printed figure of the four good dies stayed within the resolution of its bisection, and the search, V_REF and kick_mv are unchanged. Under the fault, trim_code_error stays 4 on sample 1 (transistor code 31, model 27) and 0 on sample 2.
