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
     - ``benches/railed_bit.sp`` (``make railed-bit``, at tt, slow and fast) on the whole top, with bench currents of 45 nA that rail OUTL to about 16 mV (a previous bit of -188 mV at tt) and then give an 11 mV opposite bit. From previous bits of -188, -277 and -89 mV at tt, slow and fast, the first decision on the +11 mV bit is correct (1) at all three corners, as are the second and third. The key rows over samples also cover it.
   * - 2
     - critical
     - Calibrating with the inputs tied to OUTL of address 0 runs the search near 0.05 V on a die whose address-0 pair is railed, where the FIA NMOS half is cut off, so the nulled offset is not the read offset.
     - Equalize mode also ties OUTL to OUTR, so the search runs at the balanced common mode.
     - The key bench over samples. The comparator bench (``signoff sim signoff/secmask.toml comparator --corner tt --at common_mode=0.12`` and ``=0.35``, no mismatch) gives a residual of -0.005 and -0.013 mV at the two ends, but at 0.35 V its trim step is 2.26 to 3.17 mV, outside the 1.0 to 1.45 mV budget. The array's own common mode spans 76.3 to 257.1 mV over the crossings (``doc/crossings.md``, ``make crossings`` on commit 352b3bb). The calibration bench runs the whole macro at the array's own common mode, and its runs cover both ends of that range: 252 to 261 mV at slow and 76.5 to 84 mV at fast (``signoff sim signoff/secmask.toml calibration --corner C -j 3`` on commit 7815038, six dies each), and, on the extracted core, 238 to 261 mV at ss 1.32 V 0 °C and 76 to 99 mV at ff 1.08 V 70 °C (``make crossings`` on commit 352b3bb). The residual is -1.26 to +0.62 mV in all of them, within the ±2 mV limit. The comparator bench's larger step at 0.35 V lies outside the range the array reaches.
   * - 3
     - critical
     - A capacitor trim on the FIA outputs does not move the threshold, because the floating reservoir carries no common-mode current. The search would end at code 0 or 63.
     - The trim sits in the latch stage, where a common-mode current flows.
     - ``benches/comparator.sp`` (``signoff sim signoff/secmask.toml comparator --corner C`` at tt, slow and fast, no mismatch) gives decisions of 1 at code 0 and 0 at code 63 with shorted inputs at every corner, after the input change, and thresholds at codes 0, 32 and 63 of -40.0, 0.58 and 40.0 mV at tt, -33.0, 0.49 and 33.0 mV at slow and -61.8, 0.80 and 61.7 mV at fast (circuits of commit 7815038). ``benches/calibration.sp`` measures the thresholds at c + k and c - k at every corner, and the mask_threshold row fails if their order is swapped.
   * - 4
     - major
     - With a one-sided search error the stable window is six code steps, and at a 1.8 mV step it reaches 10.8 mV of the 11 mV rule. A capacitor-ratio trim also grows to 2.2 mV per step at the ends of the range.
     - A centring unit worth half a step is moved in after the search. The step is about 1.2 mV at tt, and the masking step k is measured on each die against V_REF.
     - residual_offset and mask_threshold over 6 samples at every corner, with the step now measured on each die against V_REF (faults 13 and 14). The comparator bench, at its own common mode, gives a step of 1.15 to 1.38 mV over codes 6 to 56 at tt, 0.99 to 1.09 mV at slow and 1.61 to 2.28 mV at fast (no mismatch, circuits of commit 7815038), and the calibration runs give a mean step over c ± k of 0.93 to 1.54 mV over the three corners, so the 1.0 to 1.45 mV budget is missed at the slow and fast ends (``signoff/pending``). The trim curve at tt, slow and fast, from the model bench, is in ``doc/datasheet.rst``.
   * - 5
     - major
     - No output marked the end of the search, so calibration_clocks would be timed on done at 206 clocks.
     - cal_done is set at the end of the search and held until reset.
     - The calibration_clocks row, timed on cal_done in ``benches/key.sp``.
   * - 6
     - major
     - Mismatch is drawn per instance in netlist order, so a block deck and a calibration deck with the same seed give different offsets, and the model code would differ by about 5 codes.
     - The model parameters of a sample come from analyses in the same ngspice run as that sample's transistor search.
     - The model_trim_code row. ``scripts/model_bench.py`` measures the trim curve and V_REF and runs the transistor search of a die in one ngspice run, prints the drawn threshold shift of one FIA input device after the search and after the curve, and fails if they differ. The model's code was within one code of the transistors' on two dies at each of tt, slow and fast (see the README).
   * - 7
     - major
     - Long lv NMOS loads sit at 0.06 to 0.22 V, and even minimum loads span 0.17 to 0.41 V over corners, below the planned comparator range. The cells below the selected one lower the array sigma to about 30 mV.
     - The comparator input range is taken from the array DC sweep (0.05 to 0.45 V), and the sigma target is 30 mV at tt.
     - The array_sigma row, and ``benches/array.sp`` printing the common mode and gain, at slow and fast and at the crossings by ``make crossings`` (common mode 76 to 257 mV, gain 1.64 to 1.97, ``make crossings`` on commit 352b3bb). The calibration runs at both ends of that range are listed under fault 2.
   * - 8
     - minor
     - With VX at 0.60 V at ss, the selected cell has 38 mV across it and works in triode, because the unselected cells below it hold its drain near their threshold.
     - VX is at least the selected-cell drain plus 0.1 V at every corner, with a wide follower.
     - ``benches/array.sp`` prints the selected-cell source-drain voltage for rows 0 and 3 and vg_margin_mv. ``make crossings`` runs it at slow over four dies (row 0 at 128 to 164 mV, row 3 at 453 to 565 mV, VG margin 28.8 to 54.7 mV) and at the other crossings (``doc/crossings.md``). It is not a row.
   * - 9
     - minor
     - Array noise at the comparator input is about 2 mV rms, and transient runs are noiseless, so no row shows it.
     - The noise budget is 2 mV rms, estimated from ``.noise``, and it enters the error record of the model.
     - ``benches/array_noise.sp`` (``signoff sim signoff/secmask.toml array_noise --corner C``, circuits of commit 7815038): 1.87 mV rms at the comparator input at tt, 1.90 mV at slow and 1.75 mV at fast, an estimate from ``.noise``; the model carries 1.84 mV from an earlier run of the same bench. The model adds it to every decision of the reliability bench (``scripts/reliability_bench.py``).
   * - 10
     - minor
     - cal_error had two definitions, so the controller and a bench could disagree at two codes.
     - cal_error is asserted when the calibrated code is below 6 or above 57.
     - ``tb/secmask_controller_tb.sv`` at codes 5, 6, 57 and 58.
   * - 11
     - minor
     - The planted-fault runs were left out of the CI time, and a fault on key_corners alone takes about 18 minutes.
     - Circuit faults aim at mask_threshold or array_sigma.
     - The CI log's total time. Four faults are planted: ``tests/faults/array_cells_wide.patch`` (array_sigma, 40 short array runs at tt), ``tests/faults/trim_unit_open_drain.patch`` (LVS of the comparator), ``tests/faults/reset_single_flop.patch`` (logic_bench, Icarus) and ``tests/faults/trim_select_crossed.patch`` (model_trim_code, six model bench runs). The calibration runs keep reltol 1e-4 after four faster settings voided runs (``doc/attempts/ci_time.md``), so the sign-off run stays over the 30 minute aim (``signoff/pending``).
   * - 12
     - minor
     - The sign conventions were not written down, and one flipped sign sends the search to code 0 or 63.
     - The conventions are stated once (decision 1 means INP - INN above the threshold, the threshold rises with the code).
     - The shorted-input decisions in ``benches/comparator.sp`` and the order of the thresholds at c + 6 and c - 6 in ``benches/calibration.sp``.

Review of the changes after the first whole-circuit runs
--------------------------------------------------------

The reference phase, the reference mode, the settling and die-level offset budgets were reviewed in the same way after the first whole-circuit runs.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - critical
     - A reference current returned only through the tied array node lifts that node by about 100 mV, so the masking step is measured at a common mode the reads never see, and the raised input sits behind the resistor while the other sits on the tied node.
     - About 100 nA mirrored from IBIAS flows through about 70 kOhm of rppd and returns through a matched sink at the far end. The inputs sense the ends through switches that carry no reference current, and both see the same source impedance.
     - ``benches/calibration.sp`` prints the input common mode in both reference searches against equalize mode (reference_cm_shift_mv) at every corner of the mask_threshold row.
   * - 14
     - critical
     - Each reference search truncates by up to one step, and the residual enters k+ and k- with opposite signs, so one search alone can give a 4.1 mV masking threshold at fast with no cal_error.
     - The reads use one step for both signs, k = (k+ + k- + 2) >> 1.
     - The mask_threshold row over 6 samples at every corner, with mask_step_plus and mask_step_minus printed beside it by ``benches/calibration.sp``, and ``make crossings``. The controller testbench checks k against hand values (c = 25, k+ = 10, k- = 9, k = 10 at a 0.72 mV step and a 4 mV offset).
   * - 15
     - major
     - A k- search that keeps a trial bit on a majority of 1, like the k+ search, runs to 15 or to 0 on every die.
     - The k- search keeps a trial bit on a majority of 0.
     - ``tb/secmask_controller_tb.sv`` with a model die of known step (hand values at steps of 1.15, 0.72, 2.2, 2.4, 0.47 and 0.44 mV). A copy of the controller whose k- search keeps on a majority of 1 gave 2238 failures there.
   * - 16
     - major
     - At slow, k reaches about 12, so c + k or c - k leaves the trim range on dies with a large offset, and a 6-bit sum that wraps reads at the wrong end.
     - c + k and c - k saturate at 63 and 0, and a cut sets cal_error. The comparator offset is held to 5.5 mV sigma, measured as the spread of the calibrated code in the whole macro.
     - The controller testbench at calibrated codes 3, 8, 56 and 60. The calibrated code is printed in every key and calibration run.
   * - 17
     - major
     - At 25 nA the 75 ns settling budget leaves about 1 fF for the comparator input once the loads are sized for the die-level offset.
     - Cell current of 50 to 60 nA with the loads scaled to hold the common mode, at most 25 fF on each output, and comparator inputs held by the switch block while the comparator evaluates, so the kick is the same in every mode and needs no large input capacitor.
     - ``benches/array.sp`` prints tau_ns, settle_error_250_mv and die_offset_mv over the 40 samples of the array_sigma row at tt, and at slow and fast by ``make crossings``.

Review of the changes after the drawn core
------------------------------------------

The layout by halves, the budgets on the extracted core and the CI time were reviewed in the same way after the first drawn core had been extracted and simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 18
     - critical
     - A mirror that exchanges only the integrating nodes sends the image of each trim unit, gated by the same bit, to the other node, so every code puts 63 units against 63, the step is zero and the search ends at 63 with the raw offset left.
     - The mirror exchanges every sided pair, trim_left_i with trim_bar_i together with the integrating nodes. Bit 0 is one unit symmetric about the centre line or two half units, and the centring unit's image is a dummy held off.
     - Open: the core is not yet drawn by halves (``signoff/pending``, design_review_18). Once it is, the comparator bench on the extracted core must decide 1 at code 0 and 0 at code 63 with shorted inputs at every corner.
   * - 19
     - major
     - Mirroring single-ended parts doubles them, so two DEC drivers fight near mid-rail and LVS sees two drivers where the schematic has one.
     - DEC is driven once with an identical dummy gate on the other side of the output latch, and a gate of neither side is drawn as two half-width devices.
     - Open (design_review_19). LVS of the comparator in ``signoff/secmask_core.toml`` and the analog power of the key bench will cover it.
   * - 20
     - critical
     - With whole steps the masking threshold lands between V_REF - s/2 and V_REF + s, and at slow the highest V_REF measured, a 0.3 mV hold error and a 1.0 mV step reach 9.0 to 9.3 mV, so no V_REF fits every corner.
     - Reference searches and reads in half steps with the centring unit, and the reference sink kept in saturation at fast.
     - Open (design_review_20). The mask_threshold row over 6 samples at every corner on the extracted core, and the controller testbench with a model die of known step in half steps.
   * - 21
     - major
     - The step follows the FIA's gm/Id by about 1.45 from slow to fast, and a longer FIA nmos alone widened that to about 2.2, so the step cannot meet both ends of its budget.
     - A step budget per corner on the extracted core (at least 1.0 mV at slow, at most 1.6 mV at fast), met together with the offset by the FIA sizes.
     - Open (design_review_21). trim_step_mv is printed by ``benches/calibration.sp`` at every corner of the calibration rows, now on the extracted core.
   * - 22
     - major
     - A calibration run took about 15 CPU minutes on the extracted core and a key run more, so the rows alone would take over 500 CPU minutes, and a planted fault on a calibration row 108 to 184 more.
     - Per-run targets of 8 CPU minutes for a calibration run, 12 for a key run and 2 for a core calibration run, and circuit faults kept off the calibration and key rows.
     - The time of each run in the sign-off log of ``.ci/run``, recorded in the README. The planted circuit faults aim at array_sigma and model_trim_code.
   * - 23
     - major
     - The model bench took every decision from the operating point, which the chip never does. At slow the clocked search ended 2 to 6 codes from the model's code.
     - Search, curve, centring step and held V_REF from clocked evaluations.
     - model_trim_code at every corner.
   * - 24
     - minor
     - At ss, 1.08 V, 70 °C the masking threshold reached 9.003 mV: reads rested the comparator, searches did not, and the rested step is 12 % larger.
     - Reads evaluate on every clock from clock 2.
     - Row mask_threshold_slow_hot; ``make crossings``.
