Design review
=============

The architecture was reviewed against the specification and the locked limits before design work began. Each fault below was shown with a concrete failing case and fixed in the architecture. The last column names the bench, test or run that covers it, and says where that coverage is still open (every open item is also a row of ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - critical
     - A pair whose current ratio exceeds 1/r = 3 rails the weaker output of the cross-coupled load near VSS. The next bit recovers at about 20 nA into 17 to 26 fF, so a following +12 mV bit is read at about -40 mV and comes out wrong and unstable on about 11 % of dies.
     - Equalize mode ties OUTL, OUTR, INP and INN for clock 0 of every bit, and the key bit is the last of the three decisions.
     - ``benches/railed_bit.sp`` (``make railed-bit``) on the whole top, with bench currents that rail OUTL to 24 mV and then give an 11 mV opposite bit. At tt the three decisions are 1, 1, 1. The slow and fast corners are not run yet. The key rows over samples also cover it.
   * - 2
     - critical
     - Calibrating with the inputs tied to OUTL of address 0 runs the search near 0.05 V on a die whose address-0 pair is railed, where the FIA NMOS half is cut off, so the nulled offset is not the read offset.
     - Equalize mode also ties OUTL to OUTR, so the search runs at the balanced common mode.
     - The key bench over samples. Calibration runs at the lowest and highest common mode of the array DC sweep are open.
   * - 3
     - critical
     - A capacitor trim on the FIA outputs does not move the threshold, because the floating reservoir carries no common-mode current. The search would end at code 0 or 63.
     - The trim sits in the latch stage, where a common-mode current flows.
     - ``benches/comparator.sp`` (``make comparator``, tt only so far) prints the decisions at codes 0 and 63 with shorted inputs (1 and 0) and the thresholds at codes 0, 32 and 63 (-36.0, 1.0 and 36.1 mV at tt). ``benches/calibration.sp`` measures the thresholds at c + 6 and c - 6 at every corner, and the mask_threshold row fails if their order is swapped.
   * - 4
     - major
     - With a one-sided search error the stable window is six code steps, and at a 1.8 mV step it reaches 10.8 mV of the 11 mV rule. A capacitor-ratio trim also grows to 2.2 mV per step at the ends of the range.
     - A centring unit worth half a step is moved in after the search. The step is 1.15 mV at tt and held to 1.0 to 1.45 mV over the codes in use, and the masking step is 6 codes.
     - residual_offset and mask_threshold over 6 samples at every corner. In the sign-off run the masking step is within 5 to 9 mV at tt and fast and falls to 3.5 mV at slow, which is open in ``signoff/pending``. The trim-curve table in the datasheet is open.
   * - 5
     - major
     - No output marked the end of the search, so calibration_clocks would be timed on done at 206 clocks.
     - cal_done is set at the end of the search and held until reset.
     - The calibration_clocks row, timed on cal_done in ``benches/key.sp``.
   * - 6
     - major
     - Mismatch is drawn per instance in netlist order, so a block deck and a calibration deck with the same seed give different offsets, and the model code would differ by about 5 codes.
     - The model parameters of a sample come from analyses in the same ngspice run as that sample's transistor search.
     - The model_trim_code row. Open: the model is not built.
   * - 7
     - major
     - Long lv NMOS loads sit at 0.06 to 0.22 V, and even minimum loads span 0.17 to 0.41 V over corners, below the planned comparator range. The cells below the selected one lower the array sigma to about 30 mV.
     - The comparator input range is taken from the array DC sweep (0.05 to 0.45 V), and the sigma target is 30 mV at tt.
     - The array_sigma row, and ``benches/array.sp`` printing the common mode and gain. Runs at the ends of the common-mode range are open.
   * - 8
     - minor
     - With VX at 0.60 V at ss, the selected cell has 38 mV across it and works in triode, because the unselected cells below it hold its drain near their threshold.
     - VX is at least the selected-cell drain plus 0.1 V at every corner, with a wide follower.
     - ``benches/array.sp`` prints the selected-cell source-drain voltage for rows 0 and 3. It has been run by hand at slow and fast with no mismatch (row 0 at 131 and 166 mV, row 3 at 396 and 384 mV), and is not yet a row.
   * - 9
     - minor
     - Array noise at the comparator input is about 2 mV rms, and transient runs are noiseless, so no row shows it.
     - The noise budget is 2 mV rms, estimated from ``.noise``, and it enters the error record of the model.
     - ``benches/array_noise.sp`` (an estimate from ``.noise``). The model's error record is open.
   * - 10
     - minor
     - cal_error had two definitions, so the controller and a bench could disagree at two codes.
     - cal_error is asserted when the calibrated code is below 6 or above 57.
     - ``tb/secmask_controller_tb.sv`` at codes 5, 6, 57 and 58.
   * - 11
     - minor
     - The planted-fault runs were left out of the CI time, and a fault on key_corners alone takes about 18 minutes.
     - Circuit faults aim at mask_threshold or array_sigma.
     - The CI log's total time. Open: no fault is planted yet.
   * - 12
     - minor
     - The sign conventions were not written down, and one flipped sign sends the search to code 0 or 63.
     - The conventions are stated once (decision 1 means INP - INN above the threshold, the threshold rises with the code).
     - The shorted-input decisions in ``benches/comparator.sp`` and the order of the thresholds at c + 6 and c - 6 in ``benches/calibration.sp``.
