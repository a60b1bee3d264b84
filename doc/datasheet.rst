secmask-sg13 key-generation PUF macro
=====================================

secmask-sg13 gives a 16-bit device key with a stability flag on every bit, for the secure-boot block of an IHP SG13G2 chip. Each bit is the difference between two minimum sg13_lv PMOS cells in subthreshold, one in each of two 4 × 4 arrays. An FIA comparator with a regenerative latch reads the difference. Its 6-bit trim is nulled at start-up by a successive-approximation search with the inputs tied, and each die then measures its own masking step k in trim codes against an on-chip reference V_REF of about 7 mV. Every bit is read at the calibrated code c and at c ± k, and a bit whose three decisions disagree is flagged unstable, so that the key is taken only from bits more than about 7 mV from the threshold.

Every figure in this manual names the run that made it and says whether it comes from the schematic, from the extracted layout of the comparator and switch block, or from the model. Transient runs in ngspice are noiseless, so noise figures are estimates from ``.noise``.

Block diagram
-------------

::

    IBIAS ─► bias ──VG──► regulator ──VX──┬──────────────┐
              │                           │              │
              └──VSEL──► row drivers ──► array L ─OUTL─┐ array R ─OUTR─┐
                                                       ▼               ▼
    CLK ─► controller ── row, col, mode ──────────► switch block (read / equalize / reference / off)
    RST_N     │   ▲                                    │ INP     │ INN
              │   └────────── decision ◄───────────── comparator (FIA + latch + trim)
              └── trim[5:0], centre, comp_en ─────────►
    key[15:0], stable[15:0], cal_done, done, cal_error, trim_code, mask steps ◄── controller

The bias block mirrors IBIAS into the regulator gate VG and into a replica that sets the select level VSEL. The source-follower regulator holds the shared array node VX. The switch block ties both array outputs and both comparator inputs together (equalize), passes the selected pair to the comparator (read), or raises one input by V_REF across a 69 µm + 69 µm rppd resistor carrying about 100 nA from IBIAS (reference). It holds the comparator inputs while the comparator evaluates, in every mode. The trim is 63 identical switched gate-capacitor units and one centring unit of half a step on the latch's integrating nodes.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA, VDDD, VSS
     - supply
     - Analog and logic supplies, 1.08 to 1.32 V, and one ground
   * - IBIAS
     - input
     - Reference current, 1 µA into an NMOS diode in weak inversion (0.27 V at tt, 0.33 V at slow, 0.21 V at fast)
   * - CLK
     - input
     - Clock, 10 MHz, 50 % duty
   * - RST_N
     - input
     - Active-low reset, asserted asynchronously and released on CLK through two flip-flops
   * - key[15:0]
     - output
     - Key bits, bit b from the pair at row b div 4 and column b mod 4; 1 means OUTL above OUTR
   * - stable[15:0]
     - output
     - 1 where the three decisions of the bit agreed
   * - cal_done
     - output
     - Offset search and reference phase finished, held until reset
   * - done
     - output
     - Key and flags valid
   * - cal_error
     - output
     - Calibrated code below 6 or above 57, k+ or k− below 3 or at 15, or c ± k cut by an end of the trim range
   * - trim_code[5:0]
     - output
     - Calibrated code c
   * - mask_step_plus[3:0], mask_step_minus[3:0]
     - output
     - Reference search results k+ and k−

The IBIAS voltages are ibias_mv of the array bench's operating point without mismatch (``signoff sim signoff/secmask.toml array --corner tt,slow,fast --samples 0``, schematic bias block): 271 mV at tt, 327 mV at slow and 205 mV at fast.

Operation
---------

The controller changes its outputs on the rising edge of CLK, while the comparator is in reset, and the comparator evaluates on the falling edge. The decision is sampled on the next rising edge. Clock 0 is the first rising edge at which the internal reset, released by the synchroniser, is high, two clocks after RST_N rises.

.. list-table:: Sequence, counted from the release of RST_N
   :header-rows: 1

   * - Phase
     - Clocks
     - Action
   * - Synchroniser
     - 0 to 1
     - Internal reset still asserted
   * - Settle
     - 2 to 17
     - Equalize mode at address 0 and code 32, centring unit open. Bias, regulator and the tied node settle
   * - Search
     - 18 to 47
     - Six trials from the most significant bit, five decisions each, a trial bit kept on a majority of 1. The result is c
   * - Reference, k+
     - 48 to 67
     - Reference mode with INP raised by V_REF and the centring unit in, four trials over c + 8 down to c + 1, a bit kept on a majority of 1
   * - Reference, k−
     - 68 to 87
     - INN raised, four trials over c − 8 down to c − 1, a bit kept on a majority of 0. cal_done rises at clock 88
   * - Read
     - 88 to 247
     - Ten clocks a bit. Equalize at clock 0 of the bit, read mode from clock 1, the comparator evaluating on every clock from clock 2 to 9 at codes c + k (clocks 2 to 4), c − k (5 to 7) and c (8 and 9) with k = (k+ + k− + 2) >> 1, saturated at 0 and 63. Decisions are taken at clocks 3, 6 and 9, each after an evaluation at its code on the clock before. The key bit is the last decision
   * - Done
     - from 248
     - Switches off and comparator idle, results held until reset

Each reference search finds the last code below V_REF, so each truncates by up to one step. The reads use one step for both signs, which cancels the residual offset between them, and the threshold at c ± k lands between V_REF and V_REF plus one step where k+ equals k−. Where they differ, one sign lands up to a step below V_REF and the other correspondingly higher, and the hold error of the reference adds to both. A reset at any point returns to the settle phase. One bit takes 1 µs.

Electrical characteristics
--------------------------

The corners are tt (1.20 V, 27 °C), slow (ss, 1.08 V, 0 °C, resistors and capacitors at wcs), fast (ff, 1.32 V, 70 °C, at bcs) and, for the masking threshold, slow_hot (ss, 1.08 V, 70 °C, at wcs). Mismatch uses the fixed seeds of the sign-off tool, so a sample number is the same die in every run of a bench. Unless stated otherwise the figures are from the schematic, in which the comparator and switch block carry no wire capacitance.

.. list-table:: Calibration (``signoff run signoff/secmask.toml`` by ``.ci/run`` on a clean clone of commit 5202491, calibration bench, extracted core)
   :header-rows: 1

   * - Figure
     - tt, 6 dies
     - slow, 6 dies
     - fast, 6 dies
     - slow_hot, 3 dies
     - Limit or budget
   * - Residual offset after calibration
     - −0.66 to +0.05 mV
     - −0.40 to +0.31 mV
     - −0.58 to +0.29 mV
     - −0.37 to +0.05 mV
     - ±2 mV
   * - Masking threshold, each sign
     - 6.95 to 8.21 mV
     - 6.90 to 8.27 mV
     - 6.75 to 7.74 mV
     - 7.42 to 8.42 mV
     - 5 to 9 mV
   * - V_REF
     - 6.65 to 7.22 mV
     - 6.97 to 7.63 mV
     - 6.01 to 6.42 mV
     - 7.31 to 7.72 mV
     - 6.2 to 7.8 mV (budget)
   * - k+ and k−
     - 9 to 11
     - 10 to 13
     - 6 to 8
     - 12
     - 3 to 14
   * - Mean trim step over c ± k
     - 0.69 to 0.73 mV
     - 0.59 to 0.67 mV
     - 0.87 to 0.93 mV
     - 0.59 to 0.64 mV
     - 1.0 to 1.45 mV (budget)
   * - Calibrated code
     - 13 to 44
     - 13 to 49
     - 16 to 42
     - 20 to 46
     - 6 to 57
   * - Comparator offset
     - −8.8 to +13.3 mV
     - −11.0 to +11.8 mV
     - −9.4 to +14.4 mV
     - −8.6 to +7.3 mV
     - 5.5 mV sigma (budget)
   * - Input common mode in equalize mode
     - 161 to 186 mV
     - 237 to 261 mV
     - 74 to 99 mV
     - 176 to 199 mV
     - 50 to 450 mV
   * - Reference common mode against equalize mode
     - 1.1 to 3.5 mV
     - 0.1 to 2.4 mV
     - 3.3 to 8.1 mV
     - 0.7 to 3.0 mV
     - within 10 mV

V_REF follows the rppd sheet resistance, which the kit spreads by ±10 % between its resistor corners, because IBIAS is an external current. The reads evaluate on every clock as the searches do, so they see the step that the reference searches counted, and the masking threshold follows V_REF as the sequence above describes. It is highest where V_REF is, with slow transistors hot or with the passives at wcs, and lowest at fast, where V_REF misses its budget on two of six dies while the masking threshold holds. About 47 fF of extracted wiring sits on each integrating node, so the trim step is about two thirds of the schematic's, misses its budget at every corner, and k is about 10 at tt. The calibrated code spreads over 13 to 44 at tt, about 8.5 mV of comparator offset (one sigma) against a budget of 5.5 mV. Every one of these dies keeps c ± k inside the trim range, and the reliability bench, drawing the comparator from the extracted core's figures at tt, puts 8.5 % of dies outside it with cal_error (README, Reliability).

.. list-table:: Crossings, two dies each (``make crossings``, commit 352b3bb, extracted core; ``doc/crossings.md``)
   :header-rows: 1

   * - Corner
     - Residual offset
     - Masking threshold
     - V_REF
     - Input common mode
   * - ss, 1.32 V, 0 °C
     - −0.11, −0.33 mV
     - 7.06 to 8.37 mV
     - 7.39, 7.55 mV
     - 238, 261 mV
   * - ss, 1.32 V, 70 °C
     - −0.28, −0.40 mV
     - 7.73 to 7.95 mV
     - 7.67, 7.80 mV
     - 177, 199 mV
   * - ff, 1.08 V, 70 °C
     - −0.07, −0.31 mV
     - 6.38 to 7.44 mV
     - 6.05, 6.35 mV
     - 76, 99 mV
   * - ff, 1.08 V, 0 °C
     - −0.15, +0.23 mV
     - 6.34 to 7.43 mV
     - 6.26, 6.42 mV
     - 135, 160 mV
   * - tt with passives at wcs
     - −0.11, +0.06 mV
     - 7.94 to 8.18 mV
     - 7.61, 7.78 mV
     - 162, 186 mV
   * - tt with passives at bcs
     - +0.47, +0.05 mV
     - 6.58 to 7.30 mV
     - 6.26, 6.39 mV
     - 162, 186 mV

With slow transistors at 1.08 V and 70 °C the row mask_threshold_slow_hot of the sign-off run holds the masking threshold on three dies (README, Results). Over these crossings and the rows, the masking threshold lies highest with slow transistors or with the passives at wcs, where V_REF is high, and lowest at ff with the passives at bcs, where it is low.

.. list-table:: Comparator and switch block without mismatch (``signoff sim signoff/secmask.toml comparator --corner C``, circuits of commit 7815038, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Threshold at code 0, 32 and 63
     - −40.0, +0.58, +40.0 mV
     - −33.0, +0.49, +33.0 mV
     - −61.8, +0.80, +61.7 mV
   * - Trim step at codes 6 to 56 (bench common mode)
     - 1.15 to 1.38 mV
     - 0.99 to 1.09 mV
     - 1.61 to 2.28 mV
   * - Centring step
     - 0.56 mV
     - 0.49 mV
     - 0.80 mV
   * - Decision time at 0.1 mV
     - 1.46 ns
     - 2.51 ns
     - 1.06 ns
   * - Input capacitance while tracking
     - 6.2 fF
     - 6.0 fF
     - 6.2 fF

The comparator bench holds the inputs at its own common mode, which at fast lies above the array's 77 to 84 mV, so its fast step is larger than the step that the calibration runs see in the macro. The trim step grows with n·Ut and with the distance from mid-code.

Array and noise
---------------

.. list-table:: Array (``signoff run signoff/secmask.toml`` by ``.ci/run`` on a clean clone of commit 75a0fdd, array bench, 40 dies at tt, schematic)
   :header-rows: 1

   * - Figure
     - Value
     - Budget
   * - Pair difference at the comparator input, sigma (array_sigma)
     - 46.2 mV
     - at least 20 mV (limit), 25 mV (budget)
   * - Die-level offset with equal bench currents, sigma
     - 6.5 mV
     - at most 10 mV
   * - Differential time constant (tau_ns)
     - 16.8 to 159 ns
     - at most 75 ns
   * - The same with balanced load currents (tau_balanced_ns)
     - 13.5 to 46.0 ns
     -
   * - Output common mode
     - 133 to 194 mV
     - 50 to 450 mV
   * - Differential gain of the loads
     - 1.68 to 2.31
     -
   * - Capacitance on each output
     - 21.0 to 23.0 fF
     - at most 25 fF

.. image:: array_difference.png
   :alt: distribution of the pair difference over 40 dies

The distribution is drawn by ``scripts/datasheet_plots.py`` (``make plots``) from the array runs of the same sign-off run.

The time constant misses its budget only on address-0 pairs of 70 to 140 mV, which lie at the edge of the loads' linear range and are far from the threshold. Every pair within 50 mV settles with a time constant of at most 62.8 ns. The slow and fast array figures are in ``doc/crossings.md``.

.. list-table:: Noise at the comparator input, an estimate from ``.noise`` (``signoff sim signoff/secmask.toml array_noise --corner C``, circuits of commit 7815038, schematic)
   :header-rows: 1

   * - tt
     - slow
     - fast
     - Budget
   * - 1.87 mV rms
     - 1.90 mV rms
     - 1.75 mV rms
     - 2 mV rms

Transient runs are noiseless, so the noise enters only the model's error records.

Key, clocks and power
---------------------

The whole macro runs from supply ramps of 1 µs to done in the key bench, with the controller acting through d_cosim. A bit counts as correct when its pair difference is beyond 11 mV and it is reported stable with the sign of its difference. The comparator evaluates on eight of the ten clocks of every bit; when it evaluated only on the three decision clocks, the analog power was 6.65 to 7.15 µW at tt (sign-off run of commit 8157615, extracted core).

.. list-table:: Whole macro (``signoff run signoff/secmask.toml`` by ``.ci/run`` on a clean clone of commit 5202491, key bench, extracted core)
   :header-rows: 1

   * - Figure
     - tt, 4 dies
     - slow, 2 dies
     - fast, 2 dies
     - Limit
   * - Correct fraction of the bits beyond 11 mV
     - 1
     - 1
     - 1
     - 1
   * - Clocks from reset release to cal_done
     - 88
     - 88
     - 88
     - at most 128
   * - Analog supply power, one bit per µs
     - 9.32 to 9.81 µW
     - 7.70 µW
     - 11.43 to 11.44 µW
     - at most 20 µW at tt
   * - VX at the start of the search against its final value
     - −3.6 to +3.4 mV
     - −0.8 to +3.2 mV
     - −2.3 to +3.7 mV
     - within 5 mV (budget)

.. image:: key_map.png
   :alt: key bits, flags and differences of two dies

The map shows the first two tt dies of the same key runs, drawn by ``scripts/datasheet_plots.py`` (``make plots``). Each square is one bit at its row and column, with its key bit, a question mark where it is flagged unstable, and its pair difference in mV.

Layout
------

The comparator with its trim and the switch block are drawn by ``layout/secmask_core.py`` under ``klayout -zz`` (``make layout``) and pass the kit's DRC deck and LVS (``signoff run signoff/secmask_core.toml --only drc,lvs,pex``). The controller goes through the kit's stock OpenROAD flow (``signoff sim signoff/secmask.toml flow``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - Comparator with trim
     - 28.3 × 93.3 µm
     - 2638 µm²
   * - Switch block
     - 25.8 × 59.9 µm
     - 1542 µm²
   * - Controller, placed and routed
     - 204.6 × 204.6 µm die
     - 12,683 µm² of cells

.. image:: layout.png
   :alt: layout of the comparator (left) and switch block (right)

The controller meets its timing at the kit's slow and fast Liberty corners with a 5 % derate, with 9.63 ns of setup slack and 0.124 ns of hold slack, and routes with no violation.

Trim curve
----------

.. image:: trim_curve.png
   :alt: input-referred threshold against trim code at tt, slow and fast

The curve is the read-mode threshold of the comparator and switch block, bisected at every eighth code and at code 63 behind the array's source resistance and common mode, on the first die of each corner of the model bench (``signoff sim signoff/secmask.toml model --corner tt,slow,fast --samples 2``, extracted core). The comparator evaluates on every clock, as in the search, the reference searches and the reads, and each threshold is the input held as an evaluation starts. Each curve carries its own die's comparator offset. The step is about 0.7 mV at tt, 0.63 mV at slow and 0.9 mV at fast over codes 24 to 40, and grows towards both ends of the code range. The model takes this table as it is and interpolates between its points.

Model
-----

``model/secmask_model.sv`` is a real-number model of the analog top with the controller's own ports, so the controller RTL runs against it unchanged. It carries the pair differences with the loads' gain, linear range and railing, the die-level offset, first-order settling, the comparator offset and its read-mode kick, the trim curve as a table, the centring unit, V_REF, the noise estimate from ``.noise``, and supply and temperature coefficients. The model bench takes each die's curve, V_REF, centring step and kick from one ngspice run that also holds that die's transistor search, all from evaluations on consecutive clocks as the controller makes them, and then runs the controller against the model.

.. list-table:: Model against transistors (``signoff sim signoff/secmask.toml model --corner tt,slow,fast --samples 2``, model against the extracted core)
   :header-rows: 1

   * - Die
     - Transistor code
     - Model code
     - Code error
     - k+ and k− difference
     - Held V_REF, INP raised
   * - tt 1
     - 24
     - 24
     - 0
     - +1, 0
     - 7.47 mV
   * - tt 2
     - 49
     - 48
     - 1
     - +1, −1
     - 7.71 mV
   * - slow 1
     - 26
     - 26
     - 0
     - 0, 0
     - 7.27 mV
   * - slow 2
     - 51
     - 51
     - 0
     - −1, +1
     - 7.09 mV
   * - fast 1
     - 24
     - 24
     - 0
     - 0, 0
     - 7.48 mV
   * - fast 2
     - 45
     - 44
     - 1
     - 0, 0
     - 7.68 mV

The limit is one code. The model bench's deck holds only the comparator and switch block, so its mismatch draws are other dies than those of the calibration and key benches.

.. list-table:: Reliability records of the model, 1000 dies enrolled at 1.20 V and 27 °C and reread at 1.08, 1.20 and 1.32 V and 0, 27 and 70 °C (reliability bench of the sign-off run of commit 75a0fdd, model)
   :header-rows: 1

   * - Figure
     - Value
     - Stretch limit
   * - Bit error rate over unflagged bits, V_REF 7 mV
     - 1.0e-4 (13 errors in 125,892 reads)
     - below 1e-3
   * - Masked fraction
     - 0.126
     -
   * - Fraction of ones
     - 0.502
     -
   * - Mean inter-die Hamming distance
     - 0.500
     - 0.45 to 0.55
   * - Bit error rate of every bit, unmasked
     - 0.019
     -
   * - Dies with cal_error
     - 1.6 %
     -
   * - Bit error rate, 14 mV window
     - 7.9e-6 (1 error)
     -
   * - Masked fraction, 14 mV window
     - 0.116
     -

The highest bit error rate at one point is 2.9e-4, at 1.32 V and 27 °C. The 65 nm differential subthreshold PMOS-array PUF of "A Physical Unclonable Function Based on a Differential Subthreshold PMOS Array with 9.73 × 10⁻⁴ Stabilized BER and 1.3 pJ/bit in 65 nm" (Table 2) reports a stabilised bit error rate of 9.73e-4 with 19 % of the bits masked, measured on silicon over 0.8 to 1.3 V and 0 to 75 °C with a spatial majority of three. The model's bit errors come from noise alone, because the kit's mismatch hardly drifts with supply and temperature, so it does not hold the polarity flips that silicon shows, and its figures are a lower bound.
