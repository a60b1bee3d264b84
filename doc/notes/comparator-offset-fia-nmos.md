# Comparator offset set by the FIA nmos pair

## Cause

With both FIA devices at 1/0.2 um the calibrated code spread over 25 to 52 on the six sign-off dies at tt, about 12 mV sigma against the 5.5 mV budget. A short deck of the comparator and switch block alone, with the kit's mm_ok=0 on every device outside one group, gave a threshold sigma of 9.5 mV over six seeds from the FIA nmos pair, 3.1 mV from the FIA pmos pair, 2.1 mV from the latch input pair and under 1 mV from every other group. A gate shift on one nmos moved the threshold by 0.62 of itself, because the nmos carries the larger share of the pair's transconductance, and its threshold mismatch is 1.8 times the pmos's at the same area. A wider pair was not an option, since an array output already carried 23.8 fF of its 25 fF.

## Fix

None kept. An FIA nmos of 1/0.6 um moves the share to the pmos (0.55 against 0.44) for about 0.9 fF more on each input, and dilution capacitors of 2.4 um square hold the trim step near 1.2 mV at tt. The calibration bench (`signoff sim signoff/secmask.toml calibration --corner tt -j 2`, schematic) then gave codes of 25 to 36 on the six tt dies, 5.44 mV sigma, but at fast die 1 had a step of 1.93 mV, a residual of +2.91 mV and a masking threshold of 9.20 mV, so the sizes were set back. The records are in `doc/attempts/comparator_offset.md`.
