# Device probes on the extracted core

## Cause

The calibration and key benches printed comparator_draw_mv from `@n.xtop.xcomparator.xfia_left_p.nsg13_lv_pmos[delvto]`. The extracted comparator has no such device, because Magic numbers its devices (X0 to X450), and each input device is drawn as four fingers that extract as four devices. ngspice reports "no such device or model name" and an invalid right-hand side for that line, which voids the run.

## Fix

The calibration bench no longer prints comparator_draw_mv. A sample is still the same die in the key and calibration benches, because every device up to the macro stands in the same order in both decks and both take the same cells from the configuration. The macro configuration takes the bias, regulator and array from its cells.spice and the core configuration from the deck's includes, and the calibration bench gives the same figures for samples 1 and 2 at tt under both. The key bench has dropped the probe as well.
