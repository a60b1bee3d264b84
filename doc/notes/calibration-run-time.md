# Calibration and key run time

## Cause

A calibration run with the whole top took about 12 CPU minutes at tt, against a 3 minute aim. ngspice's own count (`rusage all`) put 643 of 713 s in device loading, 35 s in factoring and 9 s in solving, over 70,600 time points of which 16,900 were rejected. The PSP devices of the comparator (192 in the trim array alone) and the kit buffers set the load time, so a faster matrix solver can do little. KLU showed no clear gain on the key bench (about 9.4 CPU minutes a run on a loaded machine, against about 7.5 without it on a lighter load). Options set in the deck (itl4, trtol) left the counts unchanged.

## Fix

The bisection runs over eight bits instead of twelve, from intervals of 18 and 12 mV around the expected thresholds, which cuts the transient from 21.2 to 17.2 us. A run still takes about 10 CPU minutes and a key run about 14, so the sign-off run takes longer than its 30 minute aim. Fewer devices in the trim array (one binary-weighted group a bit) would cut the load time further.

Four faster solver settings were tried later and each voided runs (doc/attempts/ci_time.md), so the run time stands. In the sign-off run of a clean clone of commit eba0282, eight calibration runs side by side took about 16 minutes each.

The bench that holds address 0 ends its reads as soon as all three intervals are within 0.5 mV, which took six or seven bits on the first dies, so the transient stops at 15.6 or 16.6 us instead of 17.8 us. On the extracted comparator and switch block at tt without mismatch (`signoff sim signoff/secmask.toml calibration --corner tt --samples 0 -j 1`, nine to eleven other simulations on the 8 cores), the earlier bench took about 960 CPU seconds and the held bench about 870, both read from the process time, and each gave code 32 with k+ and k− of 10. The tt dies of the held bench take 1030 to 1080 CPU seconds on the same loaded machine, about 50,000 accepted and 17,000 rejected time points, so the 8 CPU-minute target is not reached by the bench. The rest of the time is device evaluation in the extracted core.
