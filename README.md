# secmask-sg13

secmask-sg13 is a 16-bit key-generation PUF macro on IHP SG13G2 for a secure-boot block. Two 4×4 arrays of minimum sg13_lv PMOS in subthreshold give one analog difference per bit. A source-follower regulator holds the shared array node, a switch block shorts or connects the comparator inputs, and an FIA comparator with a regenerative latch reads each difference. Its 6-bit trim is first nulled by a successive-approximation search with shorted inputs. Each die then measures its masking step k in trim codes against an on-chip reference V_REF of about 7 mV, and each bit is read at the calibrated code and at plus and minus k, so that a bit near the threshold is flagged unstable. One SystemVerilog controller runs the search, the reference phase and the reads.

```
 IBIAS ─► bias ──VG──► regulator ──VX──┬──────────────┐
           │                           │              │
           └──VSEL──► row drivers ──► array L ─OUTL─┐ array R ─OUTR─┐
                                                    ▼               ▼
 CLK ─► controller ── row, col, mode ──────────► switch block (read / equalize / reference / off)
 RST_N     │   ▲                                    │ INP     │ INN
           │   └────────── decision ◄───────────── comparator (FIA + latch + trim)
           └── trim[5:0], centre, comp_en ─────────►
 key[15:0], stable[15:0], cal_done, done, cal_error, trim_code, mask steps ◄── controller
```

## Results

Every figure in this section comes from the sign-off run `signoff run signoff/secmask.toml` that `.ci/run` made on a clean clone of commit 5202491 with an empty HOME (its run logs), unless another run is named. The comparator and switch block are simulated in every row from the netlists that signoff extracts from their layout with capacitance only. The bias, regulator, array and the kit buffers of the benches are schematic, so signoff's own table marks these rows "met on the schematic". The key, clock and power figures come from the whole circuit with the controller acting through d_cosim. The decks with XSPICE devices run at trtol 7 (`doc/attempts/ci_time.md`, attempt 7), and the calibration bench has a 5 ns step limit (attempt 8). The spec stage met all 14 rows in 4954 s on 8 cores, and no ngspice run stopped with an error.

| Row | Limit | Figure | Corners and samples | Source |
|---|---|---|---|---|
| residual_offset | ±2 mV | −0.66 to +0.31 mV, met (tt −0.66 to +0.05, slow −0.40 to +0.31, fast −0.58 to +0.29) | tt, slow, fast, 6 samples each | extracted core |
| mask_threshold | 5 to 9 mV each sign | 6.75 to 8.27 mV, met (tt 6.95 to 8.21, slow 6.90 to 8.27, fast 6.75 to 7.74) | tt, slow, fast, 6 samples each | extracted core |
| mask_threshold_slow_hot (signoff/secmask.toml) | 5 to 9 mV each sign | 7.42 to 8.42 mV, met | ss, 1.08 V, 70 °C, wcs passives, 3 samples | extracted core |
| array_sigma | at least 20 mV | 46.2 mV, met | tt, sigma of 40 samples | schematic array, extracted core as its load |
| key_typical | 1.0 | 1 in every sample, met (10 to 13 qualified bits a die) | tt, 4 samples | extracted core |
| key_corners | 1.0 | 1 in every sample, met | tt, slow, fast, 2 samples each | extracted core |
| calibration_clocks | at most 128 | 88 clocks in every sample, met | tt, slow, fast, 2 samples each | extracted core |
| analog_power | at most 20 uW | 9.32 to 9.81 uW, met (7.70 at slow and 11.43 to 11.44 at fast, not a row) | tt, 4 samples | extracted core |

Beside the rows, the calibration bench of the same run gives the following (extracted core, six dies a corner, address 0 held with its own cells). No die ended with cal_error.

| Figure | tt | slow | fast | Budget |
|---|---|---|---|---|
| V_REF (vref_mv) | 6.65 to 7.22 mV | 6.97 to 7.63 mV | 6.01 to 6.42 mV | 6.2 to 7.8 mV |
| k+ and k− (mask_step_plus, mask_step_minus) | 9 to 11 | 10 to 13 | 6 to 8 | 3 to 14 |
| mean trim step over c ± k (trim_step_mv) | 0.69 to 0.73 mV | 0.59 to 0.67 mV | 0.87 to 0.93 mV | 1.0 to 1.6 mV |
| calibrated code (trim_code) | 13 to 44 | 13 to 49 | 16 to 42 | 6 to 57 |
| comparator offset (comparator_offset_mv) | −8.8 to +13.3 mV | −11.0 to +11.8 mV | −9.4 to +14.4 mV | 5.5 mV sigma |
| residual against the ±0.75 mV budget | −0.66 to +0.05 mV | −0.40 to +0.31 mV | −0.58 to +0.29 mV | ±0.75 mV |
| held cell currents (cell_current_na) | 35 to 128 nA | 26 to 106 nA | 48 to 151 nA | |
| reference against equalize common mode (reference_cm_shift_mv) | 1.1 to 3.5 mV | 0.1 to 2.4 mV | 3.3 to 8.1 mV | within 10 mV |
| input common mode in equalize mode (equalize_cm_mv) | 161 to 186 mV | 237 to 261 mV | 74 to 99 mV | 50 to 450 mV |
| VX at clock 18, the start of the search, against its final value (vx_error_mv, key bench) | −3.6 to +3.4 mV | −0.8 to +3.2 mV | −2.3 to +3.7 mV | within 5 mV |

Every die ends within the ±0.75 mV residual budget, since the reads now evaluate on every clock as the search does; when they evaluated only on their decision clocks, five slow dies ended more than a step from their null, at up to ±1.5 mV (sign-off run of commit 8157615). The trim step that the reads see is now the clocked one, 0.59 to 0.67 mV at slow against the 0.65 to 0.73 mV that the rested reads saw then. The trim step misses its budget at every corner, V_REF falls below 6.2 mV on two fast dies, and the comparator offset spreads far beyond its budget (signoff/pending). held_reference_mv, the input difference as the comparator starts to evaluate in each reference search, reads 3.6 to 10.8 mV over all dies, while k+ and k− stay within two codes of each other, so it holds more than the error of the hold (`doc/notes/calibration-held-address.md`).

The array bench at tt (40 samples, same run, the extracted comparator and switch block as the array's load) gives a die_offset_mv sigma of 6.5 mV, tau_ns of 27.8 to 239 ns (tau_balanced_ns, the same die with balanced load currents, 20.8 to 78.8 ns), a common mode of 133 to 194 mV, a gain of 1.68 to 2.31 and 31.7 to 33.5 fF on each output, against 21.0 to 23.0 fF with the schematic core. The extracted core fires about 5 ns after the falling clock edge at tt, against 1.5 ns on the schematic (`doc/notes/model-bench-extracted-decision.md`). The comparator, railed-bit and array-noise benches are not rerun on the extracted core, and their figures in `doc/datasheet.rst` are from the schematic. `doc/crossings.md` (`make crossings` on commit 352b3bb) runs the extracted core.

The controller rows come from the logic bench (Icarus, RTL) and the flow bench (the stock OpenROAD flow, routed and extracted by the flow's own RC rules) of the same run.

| Row | Limit | Figure | Source |
|---|---|---|---|
| logic_bench | 0 failures | 0, met | RTL, around the behavioural die of `tb/secmask_die.sv` and around `model/secmask_model.sv` over 40 noiseless dies (`tb/secmask_model_tb.sv`) |
| logic_reset | 0 unknown outputs | 0, met | RTL |
| flow_setup_slack | at least 0 ns | 9.64 ns, met (slow 9.64, fast 9.86) | routed, slow and fast Liberty with 5 % derate |
| flow_hold_slack | at least 0 ns | 0.129 ns, met (slow 0.385, fast 0.129) | routed, slow and fast Liberty with 5 % derate |
| flow_violations | 0 | 0, met | detailed router |

The worst setup path is the 10 ns bound on rst_n into the synchroniser. The routed controller has 12,557 um² of cells on a die of 41,317 um², which holds the flow's 17.5 um ring margin.

The core configuration `signoff/secmask_core.toml` of the same `.ci/run` ended SIGNOFF PASS. DRC and LVS pass for both cells, and core_residual_offset (±2 mV) is met at −0.42 to +0.15 mV over the 18 dies of `benches/core_calibration.sp` (tt −0.42 to +0.13, slow −0.26 to +0.11, fast −0.18 to +0.15 mV), whose comparator decides on every clock as the controller runs it, each read decision after an evaluation at its code. The trim steps of that run are 0.71 to 0.73 mV at tt, 0.61 to 0.67 mV at slow and 0.90 to 0.94 mV at fast. Slow sample 4, which ended 1.78 steps from its null when the reads followed idle clocks, now ends at +0.11 mV (`doc/notes/core-calibration-clocked.md`). The model bench, whose comparator also evaluates on every clock, sees the same trim step as the macro's calibration bench (README, Model against the transistors). The larger step that it saw when every decision was one evaluation from the operating point, 0.89 to 1.11 mV, belongs to a comparator that has rested, which the chip never runs.

Four faults are planted by signoff in copies of the project, and the same `.ci/run` caught each. Array cells drawn ten times too wide (`tests/faults/array_cells_wide.patch`) bring array_sigma to 13.0 mV. A reset synchroniser reduced to one flop (`tests/faults/reset_single_flop.patch`) gives 5919 logic_bench failures. The select lines of the bit-4 trim group crossed at their driver in the schematic and the layout alike (`tests/faults/trim_select_crossed.patch`, with `make layout`) give trim_code_error of 4 codes on one die at each corner (transistor code 31, model 27) and 0 on the other, so model_trim_code fails. In `signoff/secmask_core.toml`, a trim unit's switch drawn off its integrating line (`tests/faults/trim_unit_open_drain.patch`) fails the comparator's LVS. Every open item stands in `signoff/pending`, which CI prints with its reason for each, together with the figures above that miss their budget.

### Run time

`.ci/run` on a clean clone of commit 5202491 took 6398 s on 8 cores, with nothing beside it but document edits and one package install, and both configurations ended SIGNOFF PASS: the spec stage of signoff/secmask.toml 4954 s, its faults 1435 s, and beside them the spec stage of signoff/secmask_core.toml 6147 s. That is within the 7200 s limit of a landing, with 802 s to spare, and misses the 60 minute budget and the 30 minute aim (signoff/pending, ci_time). Its calibration runs ended after 27 to 33 minutes of wall time, its key runs after 46 to 47 and its core calibration runs after 6 to 16. Against the earlier runs, the controller now evaluates the comparator on eight clocks of each read instead of three. Run side by side with the earlier controller, that took 19 to 29 % more CPU time a calibration run and 13 to 17 % a key run (`doc/attempts/mask_threshold_slow_hot.md`, attempt 4), and the core calibration bench, which reads the same way, took 13.0 against 14.0 CPU minutes for two tt dies. The row mask_threshold_slow_hot adds three calibration runs. The faults stage, whose benches did not change, took 957 s in the run of commit 096f64e (5616 s in all, spec 4648 s) and 1786 s in the run below, so the machine's speed on the day moves the total as much as these changes.

`.ci/run` on a clean clone of commit 8157615 took 6679 s on 8 cores, with nothing else on the machine. Both configurations ended SIGNOFF PASS. That is within the 7200 s limit of a landing, but the 30 minute aim and the 60 minute budget are missed (signoff/pending, ci_time). `make signoff` runs signoff with `-j 18` on `signoff/secmask.toml` and, beside it, with `-j 2` on `signoff/secmask_core.toml`. The spec stage of signoff/secmask.toml took 4882 s and its faults 1786 s. The spec stage of signoff/secmask_core.toml ended after 6298 s, while the faults of the other configuration were still running.

Up to 20 simulations shared the 8 cores, so the time that ngspice reports for a run of this CI run is its wall time, up to about three times its CPU time. The last column therefore comes from other runs of the same decks, whose analysis time is close to their CPU time:
- calibration and key: hand reruns of the run folders of the CI runs of commits d3030d0 and 9977527, eight at a time on 8 cores (`doc/attempts/ci_time.md`, attempts 7 and 8);
- model: the CI run of commit d3030d0, eight runs on 8 cores;
- the model under the crossed trim-select fault and the core calibration: runs beside other simulations on this machine (`doc/notes/core-calibration-clocked.md`).

| Bench or fault | Runs | Wall time a run in this CI run | CPU time a run, from the runs named above |
|---|---|---|---|
| calibration (5 ns step limit) | 18 | 32 to 34 min | 879 to 900 s at a 2 ns limit; to the end of the reference phase of slow 3, 649 s at 5 ns against 728 s at 1 ns |
| key | 8 | 44 to 45 min | 1415 to 1444 s |
| model | 6 | 29 to 32 min | 746 to 814 s |
| array | 40 | 1.4 to 2.1 min | |
| flow | 1 | 19 min | |
| reliability | 1 | 6.7 min | |
| logic | 1 | 10 s | |
| core calibration (`signoff/secmask_core.toml`, two at a time) | 18 | 7 to 17 min | 278 to 409 s |
| fault trim_select_crossed (model bench) | 6 | 27 to 30 min | 1277 to 1380 s |
| fault array_cells_wide (array bench) | 40 | 0.8 to 1.6 min | |
| fault reset_single_flop (logic bench) | 1 | under 1 min | |

Against the run of commit 9977527 (7305 s, spec 5648 s, faults 1645 s), the calibration runs ended after 32 to 34 minutes against 51 to 55, and the spec stage 766 s sooner. Their 5 ns step limit saves the steps between the clock edges, where nothing moves, and the core configuration now takes two cores at most. The faults stage took 141 s longer: the last six core calibration runs, two at a time, shared the cores with the six model runs of the crossed trim-select fault, the runs that set the length of that stage (`doc/attempts/ci_time.md`, attempt 8).

Against the run of commit ae5f07d (5054 s in all, spec 3601 s, faults 1216 s), the model and core calibration benches now evaluate the comparator on every clock as the controller does. That costs about 2.7 and 3 times their CPU time. The machine also ran about 1.6 times slower than on that day. trtol 7 in the decks that hold d_cosim and the bridges saves about 30 % of a calibration or key run. `-j 18` lets the crossed trim-select fault run its six model runs at once, where at `-j 8` they went two at a time. The search and reference phase, the first 9.8 us of every calibration and key run, holds most of the time, and the 192 trim-unit devices cost about 30 % of it (`doc/notes/extracted-run-time.md`, `doc/attempts/ci_time.md`).

## Layout

`layout/secmask_core.py` draws the comparator with its trim and the switch block with the kit's PCells under `klayout -zz` (`make layout`). The FIA input pair is four 0.25 um fingers a device in the order A B B A B A A B, the 63 trim units and the centring unit form one 8 × 8 array, and the latch, integrating lines and switch paths are mirrored about the centre line. The dummies beside the input pair and around the trim array are drawn as poly over field oxide, tied to their supply, so they keep the poly neighbourhood of the matched gates and extract to no device. Both cells pass the kit's DRC deck with no error and match their schematics in `signoff run signoff/secmask_core.toml`. Their schematics carry no wire estimates, and every row of both configurations simulates the netlists that signoff extracts from the GDS with capacitance only (`signoff extract signoff/secmask_core.toml` writes them to `build/extracted/`). A planted fault, the bit-0 trim unit's near switch drawn off its integrating line (`tests/faults/trim_unit_open_drain.patch`), must fail the comparator's LVS.

| Cell | Size | Area | Devices, schematic | Devices, extracted | Extracted wiring capacitance |
|---|---|---|---|---|---|
| secmask_comparator | 28.3 × 93.3 um | 2638 um² | 278 | 339 | 749 fF |
| secmask_switches | 25.8 × 59.9 um | 1542 um² | 77 | 87 | 311 fF |

The extracted comparator holds 61 devices more than its schematic, all of them fingers that the extractor keeps apart (44 in the trim drivers, 12 in the input pair, 4 in the neutralisation devices and one in the split latch tail), and the switch block's two rppd halves extract as six segments each. The 112 dummy devices of the first drawn core are gone (`doc/notes/extracted-run-time.md`). Each integrating node carries 46 to 47 fF of wiring against its 15 fF budget, which holds the read-mode trim step near 0.7 mV at tt, and `clock_bar` and `track` carry about 38 fF each on their mirrored spines in the switch block. The sizes, device counts and capacitance are those of `make layout` and `signoff extract` on the commit of the sign-off run below.

![layout of the comparator and switch block](doc/layout.png)

## Blocks

Every block is one SPICE subcircuit in `circuits/`, built from the kit's sg13_lv devices, rppd resistors and MIM capacitors, with junction areas on every device. The blocks that are not drawn carry estimated wire capacitance on their long nets. The comparator and switch block carry none in their schematics, so the schematic rows see them without wiring. `circuits/secmask_top.sp` joins them.

| Block | File | Design at tt |
|---|---|---|
| Bias | `secmask_bias.sp` | NMOS diode of four 1/4 µm units at IBIAS (1 µA), PMOS mirror legs of 4/2 µm for VG and the bleeder, a VX copy from four stacks of three cells, and a replica of five parallel cells on a 0.375 µA sink that sets VSEL for a selected cell of 57 nA |
| Regulator | `secmask_regulator.sp` | 280/1 µm lv NMOS follower in weak inversion, bleeder of about 62 nA, 220 fF MIM hold capacitor |
| Array | `secmask_array.sp` | Two 4×4 arrays of 0.15/0.13 µm PMOS cells, each its own instance, NMOS row pass devices and column switches, and per output three diode units and one cross-coupled unit of 0.4/1.5 µm (r = 1/3) |
| Switch block | `secmask_switches.sp` | NMOS switches for the read paths, the output and input ties and the reference sense, behind two hold switches that isolate INP and INN while the comparator evaluates (EN high, CLK low) in every mode. Reference mode passes about 100 nA, mirrored from IBIAS, through two 36 kΩ rppd halves (69 µm each) whose midpoint sits on the tied array outputs, with a matched sink at the far end |
| Comparator | `secmask_comparator.sp` | FIA with 1/0.2 µm input devices on a 14 fF floating reservoir and a neutralising pair against the feedback onto the held inputs, a PMOS-input regenerative latch, 63 identical trim units and one centring unit (a switched 0.15/0.13 µm gate capacitor each) on the latch's integrating nodes, drivers scaled with each trim bit, and a NAND hold latch driving DEC |

The trim puts code c units on the left integrating node and 63 − c on the right, so the threshold rises with the code. With the inputs tied, code 0 decides 1 and code 63 decides 0. Because the inputs are held while the comparator evaluates, the charge that the input pair draws when its reservoir connects stays on the inputs alike in the search, the reference phase and the reads, and the search nulls it with the rest of the offset.

## Benches

| Bench | Deck | Contents | Figures |
|---|---|---|---|
| array | `benches/array.sp` | Bias, regulator and array in the top, read path idle | difference_mv (array_sigma), die_offset_mv, tau_ns, tau_balanced_ns (the same die with its load currents balanced by a bench current), settle_error_250_mv, common mode, gain, cell current, output capacitance, VG margin, selected-cell source-drain voltage for rows 0 and 3, IBIAS pin voltage (ibias_mv) |
| calibration | `benches/calibration.sp` | The whole top and the controller through d_cosim. Address 0 is held, its lines tied through 1 kΩ to the logic supply or ground, so its own cells carry their current at every corner and sample, and two bench current sources add only the difference that the bisection needs. One transient runs the search and the reference phase, then bisects the read thresholds at c + k, c − k and c over the read phase, one bit at a time until every interval is within 0.5 mV (ten bits at most), each step judged at the input seen 1 ns before the decision. The brackets start 5 mV wide around 0 at c and around ±(vref_mv + 0.5 mV) at c ± k and step outward while a bound has not moved. Every device up to the macro stands in the same order as in the key bench, so a sample is the same die in both | residual_mv, mask_mv for each sign, trim_code, mask_step_plus, mask_step_minus, cal_error, vref_mv, held_reference_mv (the input difference as the comparator starts to evaluate in each reference search), cell_current_na of each side, trim_step_mv, comparator_offset_mv, equalize_cm_mv, reference_cm_shift_mv, read_bits and read_gain_mv_per_na |
| calibration (core) | `benches/core_calibration.sp` | The switch block and comparator alone in `signoff/secmask_core.toml`, behind the array's output resistance and common mode at the corner (chosen by the supply), driven through kit buffers. One clocked transient runs the controller's search in equalize mode, five decisions a trial on consecutive clocks with comp_en raised at the first trial, then bisects the read threshold at c, c + 1 and c − 1 with the centring unit in, each probe a clock in equalize mode with comp_en low and then two evaluations in read mode at the probe's code, the second deciding, as each read decision of the controller follows an evaluation at its code | residual_mv (core_residual_offset), trim_code, trim_step_mv, residual_steps, code_offset (c − 31.5), slowest_decision_ns, search_first_disagree |
| key | `benches/key.sp` | The whole top with the controller through d_cosim, from supply ramps of 1 µs to done | correct_fraction (by `scripts/key_figures.py`), cal_clocks, analog_power_uw, vx_error_mv (VX at clock 18, the start of the search, against its final value), trim_code, mask steps and the difference, key and stable flag of every bit |
| comparator | `benches/comparator.sp` | Switch block and comparator with bench trim codes | thresholds at codes 0, 32 and 63, trim steps, centring step, shorted-input decisions, V_REF, decision time, power |
| railed_bit | `benches/railed_bit.sp` | The whole top, from a railed bit to an 11 mV opposite bit | the three decisions of the second bit |
| array_noise | `benches/array_noise.sp` | `.noise` of the differential output at address 0 | rms noise at the array output and the comparator input (an estimate from `.noise`) |
| logic | `scripts/logic_bench.py` (command) | The controller testbenches around the behavioural die and around the model, and the reset test, in Icarus | failures (logic_bench), unknown_outputs (logic_reset) |
| flow | `scripts/flow_bench.py` (command) | The controller through the stock OpenROAD flow, timed at slow and fast | setup_slack_ns, hold_slack_ns, route_violations, controller_area_um2 |
| model | `scripts/model_bench.py` (command) | Switch block and comparator behind the array's source, one clocked transient a die with one evaluation a clock as the controller runs the comparator, then the model with the controller in Icarus | trim_code_error, model and transistor trim codes, differences of k+ and k−, the trim curve, V_REF, centring step, kick and slowest_decision_ns |
| reliability | `scripts/reliability_bench.py` (command) | The model with the controller over 1000 dies, supplies and temperatures, in Icarus | ber, masked_fraction, ones_fraction, inter_die_hd, the same at a 14 mV window, and ber at each supply and temperature |

The key and calibration benches drive every analog control pin from the controller through a kit buffer (sg13g2_buf_1 on VDDD, in `benches/secmask_logic.inc`) and take their clock from a pulse source behind 100 Ω through another kit buffer. d_cosim does not survive a reset of the analysis, so the calibration bench pauses its one transient after each decision and moves its bench currents with `alter`. A sample is the same die in both benches, because every device up to the macro stands in the same order in the two decks. The calibration bench includes every block file of `circuits/`, so that the core configuration, which lists only the comparator and switch block as cells, still has the bias, regulator and array; signoff drops the copies of the cells that a configuration lists.

## Controller

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | input | Bench clock (10 MHz) and active-low reset, asserted asynchronously and released through two flops on clk |
| decision | input | Comparator output, sampled on the rising edge |
| row[3:0], col[3:0] | output | One-hot address, bit b = 4·row + column |
| read, equalize, reference | output | Switch mode, all low for off |
| ref_sign | output | In reference mode, 1 raises INP and 0 raises INN by V_REF |
| trim[5:0], centre, comp_en | output | Comparator trim code, centring unit and enable |
| key[15:0], stable[15:0] | output | Key bits and flags |
| cal_done, done | output | Search and reference phase finished, key valid |
| cal_error | output | Code below 6 or above 57, k+ or k− below 3 or at 15, or c ± k cut by an end of the trim range |
| trim_code[5:0] | output | Calibrated code c |
| mask_step_plus[3:0], mask_step_minus[3:0] | output | Reference search results k+ and k− |

| Phase | Clocks | Action |
|---|---|---|
| Settle | 0 to 17 | Equalize mode at code 32, centring unit open |
| Search | 18 to 47 | Six trials of five decisions from the most significant bit, a trial bit kept on a majority of 1 |
| Reference, k+ | 48 to 67 | Reference mode with INP raised and the centring unit in, four trials over c + 8 down to c + 1, a bit kept on a majority of 1 |
| Reference, k− | 68 to 87 | INN raised, four trials over c − 8 down to c − 1, a bit kept on a majority of 0 |
| Read | 88 to 247 | Ten clocks a bit: equalize at clock 0, read mode from clock 1, comp_en high from clock 2 to 9 at codes c + k (clocks 2 to 4), c − k (5 to 7) and c (8 and 9) with k = (k+ + k− + 2) >> 1, saturated at 0 and 63, decisions at clocks 3, 6 and 9 |
| Done | from 248 | Switches off, results held until reset |

Clock n starts at the n-th rising edge of clk after rst_n rises. The first two clocks of the settle phase pass the release through the synchroniser. cal_done is asserted at clock 88 and done at clock 248. Reset at any point returns to the settle phase at once, without a clock edge.

The testbench `tb/secmask_controller_tb.sv` drives the controller from `tb/secmask_die`, a behavioural die with the ports of `model/secmask_model.sv`, whose offset, trim step, reference, pair differences and flipped search votes it sets for each case. It checks every output on every clock against the phase table and against the decisions that the die gave, and checks the results against hand values (offsets, steps of 0.44 to 2.4 mV, calibrated codes 3, 5, 6, 8, 56, 57, 58 and 60, two and three flipped votes of five). Further cases reset the controller in every phase, release rst_n at 1, 10, 50 and 99 ns after an edge, apply a reset pulse of 20 ns between two edges and assert and release rst_n with the clock stopped. `tb/secmask_reset_tb.sv` starts with rst_n low from power-up, resets the controller in each phase at several points of the cycle, and counts the outputs that are unknown 1 ns after every clock and reset edge. `tb/secmask_model_tb.sv` runs the controller around `model/secmask_model.sv` itself, over 40 noiseless model dies whose comparator offsets spread over ±15 mV, and checks the calibrated code, k+ and k−, cal_error, the clocks of cal_done and done, and every key bit and flag more than 0.05 mV from a threshold against what the model's own thresholds give. `scripts/logic_bench.py` builds and runs the three and prints failures, summed over the two self-checking benches, and unknown_outputs.

`scripts/flow_bench.py` runs the kit's stock OpenROAD flow in `$FLOW_HOME` on the controller with `flow/config.mk` and `flow/constraint.sdc`, into `build/flow`, up to its final report. It gives the flow tracks on the cells' grid (0.48 um in x, 0.42 um in y) and a routing layer adjustment of 0.3, which cut the run from about 10 to about 4 minutes on one core. It then times the routed block in OpenSTA with the slow and fast Liberty and the flow's SPEF, and prints the worst slack over both corners, the detailed router's last violation count and the cell and die areas. The SDC sets the 100 ns clock, derates cells and nets by 5 % early and late, takes the decision 50 to 70 ns after the rising edge (the comparator decides within 20 ns of the falling edge at slow), asks the outputs 40 ns before the next rising edge and bounds rst_n by 10 ns without a hold check.

## Model

`model/secmask_model.sv` is a real-number model of the analog top as the controller sees it. Its ports are the controller's own, so the controller RTL runs against it unchanged. The comparator evaluates on the falling edge of clk while comp_en is high, and the decision holds until the next evaluation. `tb/secmask_model_run.sv` runs one die from reset to done and prints the trim code, the masking steps and every key bit, and `tb/secmask_reliability.sv` runs many dies over supply and temperature. Both find the phases from cal_done and done, not from clock counts.

| Port | Direction | Description |
|---|---|---|
| clk | input | Bench clock, decisions on its falling edge |
| row[3:0], col[3:0] | input | One-hot address of the bit read |
| read, equalize, reference, ref_sign | input | Switch mode and reference sign |
| trim[5:0], centre | input | Trim code and centring unit |
| comp_en | input | Comparator enable |
| decision | output | 1 when the input is above the threshold, 1.51 ns after the edge |

| Plusarg | Action |
|---|---|
| +model_params=FILE | Reads one "name value" pair a line at time 0; without it the nominal die below is used. A file that gives any threshold_codeN_mv replaces the whole default curve |
| +model_seed=N | Seeds the draws of the die (pair differences, die-level offset and drifts) and, on a stream of its own, the noise |
| +model_vdd=V, +model_temp=T | Operating point, 1.20 V and 27 °C by default |

A testbench can also call the tasks `draw_die`, `set_parameter`, `build_curve` and `set_operating_point` and read `pair_mv` and `threshold_mv`, as the reliability testbench does.

The model works as follows, with V and T the operating point.

- Bit b has a cell pair difference Δb drawn with cell_sigma_mv. Its output difference is gain · Δb · (1 + difference_vdd_coefficient · (V − 1.20) + difference_temp_coefficient · (T − 27)), plus its own drawn drift per volt and per kelvin, plus the die-level offset of the shared loads and its drifts. Beyond ±linear_range_mv the weaker output rails and the difference is ±rail_mv.
- Equalize and reference mode tie the array outputs. Otherwise the difference approaches that of the addressed pair as a first-order step with tau_ns, or tau_railed_ns for a railed pair.
- The threshold at code c is a straight-line interpolation of the table threshold_codeN_mv, scaled about code 31.5 by (T + 273.15)/(curve_temp + 273.15) · (1 + step_vdd_coefficient · (V − curve_vdd)), plus the centring step when centre is high and comparator_offset_mv.
- Reference mode presents ±V_REF (vref_plus_mv, vref_minus_mv) with 170 ppm/K.
- Every decision adds Gaussian noise of noise_mv, scaled with the square root of absolute temperature. After a read-mode decision the input pair's kick (kick_mv) is shared with the array outputs in the ratio of the input to the total capacitance.

| Parameter | Nominal die | Source |
|---|---|---|
| gain, cell_sigma_mv | 2.0, 23.1 mV | array_sigma of 46.2 mV at tt (array bench, 40 samples), gain 1.68 to 2.31 |
| linear_range_mv, rail_mv | 80 mV, 175 mV | current ratio 1/r = 3 of the load; pairs of 70 to 140 mV at the edge of the linear range and a common mode of 133 to 194 mV (array bench) |
| die_offset_sigma_mv | 6.5 mV | die_offset_mv sigma over 40 samples at tt (array bench) |
| tau_ns, tau_railed_ns | 29 ns, 120 ns | tau_balanced_ns 12.4 to 46.0 ns and tau_ns of 92 to 171 ns for pairs at the edge of the linear range (array bench) |
| difference_vdd_coefficient, difference_temp_coefficient | −2.5 %/V, +0.026 %/K | array bench at tt, 4 dies, at 1.08, 1.20 and 1.32 V and at 0, 27 and 70 °C |
| drift_sigma_mv_per_v, drift_sigma_mv_per_k | 0.05 mV/V, 1 µV/K | the same runs, the scatter about the coefficients |
| die_drift_sigma_mv_per_v, die_drift_sigma_mv_per_k | 5 µV/V, 2 µV/K | die_offset_mv in the same runs |
| threshold_codeN_mv, centre_step_mv | 1.15 mV a code through zero at code 31.5, 0.575 mV | architecture target; the model bench writes each die's measured table |
| step_vdd_coefficient | 0.3 /V | the masking step in codes against supply at ss and ff in the first whole-circuit runs |
| vref_plus_mv, vref_minus_mv | 7.0 mV | V_REF target (6.94 to 7.53 mV at tt in the calibration bench) |
| kick_mv, input_cap_ff, output_cap_ff | 0, 8.2 fF, 22 fF | input load of the switch block and comparator from OUTL, output capacitance of the array bench |
| noise_mv | 1.84 mV | the array_noise bench at tt, an estimate from `.noise` |
| decision_time_ns | 1.51 ns | comparator bench at tt, 0.1 mV |

### Model against the transistors

The model bench (`scripts/model_bench.py`, a command bench on the switch block and comparator) runs one ngspice deck for each corner and sample, on the extracted netlists of both cells. The deck feeds the two blocks from the array's output resistance and equalize-mode common mode at that corner (1.2 MΩ and 175 mV at tt, 1.4 MΩ and 255 mV at slow, 1.0 MΩ and 80 mV at fast, from the calibration and array benches of the sign-off run of commit 75a0fdd and `make crossings` on commit 416d807, all schematic).

The comparator is evaluated as the controller runs it, on every clock of one transient with comp_en high, because its first evaluation after rest sees another threshold than the evaluations that follow on later clocks (`doc/notes/model-bench-clocked-evaluation.md`). The deck first runs the controller's search on the transistors: two clocks at code 32 in equalize mode with comp_en low, which rises with the first trial, six trials of five decisions kept on a majority of 1, and the k+ and k− searches in reference mode with the centring unit in, each decision read just after the rising edge that ends its clock, where the next code is set. On the clocks that follow it bisects the read-mode threshold at codes 0, 8, 16, 24, 32, 40, 48, 56 and 63 and with the centring unit in, one probe a clock. Each code is first held for one clock at the input of its first probe, and each probe's input is set 29.4 ns after the falling edge of the clock before, once that clock's decision and kick have been read. Every threshold is judged at the input held as the evaluation starts. V_REF for the model is the mean input held at the start of the later four evaluations of each reference trial. Every decision must trip the latch on one side and bring DEC to that side's rail, or the run stops with an error. Once the first decisions of a span agree, the span's edge on that side is probed, and a span that the threshold has missed is followed by single probes stepping outward until a decision turns, after which the bracket is halved to the span's own resolution. The script then writes the die's parameter file with no noise, runs the controller with the model in Icarus and compares the results. A run takes 149 to 151 clocks on a sound die, 72 of them in the search.

The figures below are from `signoff sim signoff/secmask.toml model --corner tt,slow,fast --samples 2` on the commit that made the bench clocked (model against the extracted core, signoff's default seed, the same dies as in the sign-off runs before it). The sign-off run of commit 5202491 gave the same codes and masking steps.

| Corner | Sample | Transistor code | Model code | trim_code_error | k+ transistor, model | k− transistor, model | Held V_REF, + and − | Step, codes 24 to 40 |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 24 | 24 | 0 | 10, 11 | 9, 9 | 7.47, 6.87 mV | 0.70 mV |
| tt | 2 | 49 | 48 | 1 | 9, 10 | 9, 8 | 7.71, 6.69 mV | 0.72 mV |
| slow | 1 | 26 | 26 | 0 | 12, 12 | 11, 11 | 7.27, 7.41 mV | 0.62 mV |
| slow | 2 | 51 | 51 | 0 | 11, 10 | 11, 12 | 7.09, 7.75 mV | 0.64 mV |
| fast | 1 | 24 | 24 | 0 | 8, 8 | 7, 7 | 7.48, 6.55 mV | 0.90 mV |
| fast | 2 | 45 | 44 | 1 | 8, 8 | 6, 6 | 7.68, 6.27 mV | 0.91 mV |

model_trim_code (at most 1 code) is met on all six dies, and the masking steps differ by at most one code. The step over codes 24 to 40 is that of the macro's calibration bench at the same corner (0.69 to 0.73 mV at tt, 0.59 to 0.67 mV at slow, its reads evaluating on every clock), and the centring step is 0.24 to 0.34 mV at tt and slow, about half a step. Evaluated once from the operating point, the same dies gave steps of 0.89 to 0.92 mV at tt and 1.04 to 1.06 mV at slow and put the threshold at code 32 of slow sample 2 at −27.5 mV against −12.6 mV clocked, so the transistor code of that die moved from 57 to 51. The drawn threshold shift of the FIA device is the same after the search and after the curve in every run. These dies are other mismatch draws than those of the calibration bench, and the model bench's source stands in for the array.

The fault `tests/faults/trim_select_crossed.patch` crosses the two select lines of the bit-4 trim group at their driver, so the threshold falls by 16 units where a code sets bit 4. In the faults stage of the sign-off run of commit ae5f07d, the patched copy gave trim_code_error of 4 codes on sample 1 at tt, slow and fast (transistor code 31, model 27) and 0 on sample 2 (code 63 both), so model_trim_code fails.

### Reliability

The reliability bench (`scripts/reliability_bench.py`) runs the model with the controller over 1000 dies (seeds 1 to 1000). Each die is enrolled at 1.20 V and 27 °C and reread at every combination of 1.08, 1.20 and 1.32 V and 0, 27 and 70 °C. Every reread runs the whole sequence, search and reference phase included, as the macro does at each power-up. The testbench draws each die's comparator from the calibration bench of the sign-off run of commit e19495f at tt on the extracted core (trim step 0.705 ± 0.016 mV, comparator offset 1.7 ± 8.4 mV, V_REF 7.0 ± 0.19 mV) and its tau_ns from 12.4 to 46.0 ns (array bench, schematic core), and the model draws the array. ber counts the key bits that differ from enrolment among the bits flagged stable at enrolment. The 14 mV window record flags instead every bit whose enrolled difference lies within ±7 mV of the calibrated threshold, a window of 2δ = 14 mV as Zambrano et al. define it ("A Physical Unclonable Function Based on a Differential Subthreshold PMOS Array with 9.73 × 10−4 Stabilized BER and 1.3 pJ/bit in 65 nm", Section 3.2).

The figures below are from the reliability bench of the sign-off run that `.ci/run` made on a clean clone of commit 5202491 (model), whose controller evaluates the comparator on every clock of a read from clock 2, so each read takes eight input-pair kicks where it took three.

| Figure | Value | Row or comparison |
|---|---|---|
| ber | 2.5 × 10⁻⁴ (32 errors in 126 792 reads) | model_ber, at most 10⁻³ (stretch), met |
| masked_fraction | 0.120 | |
| ones_fraction | 0.502 | |
| inter_die_hd | 0.500 | model_inter_die_hd, 0.45 to 0.55 (stretch), met |
| native_ber (every bit) | 0.020 | |
| cal_error_fraction | 0.085 | at most 0.1 % (architecture budget), missed |
| window14_ber | 1.6 × 10⁻⁵ (2 errors in about 127 000 reads) | 9.73 × 10⁻⁴ in the 65 nm paper (Table 2), measured with a 14 mV window and spatial majority voting of three |
| window14_masked_fraction | 0.116 | 0.19 in the 65 nm paper (Table 2) |

| Supply | Temperature | ber | window14_ber |
|---|---|---|---|
| 1.08 V | 0 °C | 1.4 × 10⁻⁴ | 0 |
| 1.08 V | 27 °C | 1.4 × 10⁻⁴ | 7.1 × 10⁻⁵ |
| 1.08 V | 70 °C | 2.1 × 10⁻⁴ | 0 |
| 1.20 V | 0 °C | 1.4 × 10⁻⁴ | 0 |
| 1.20 V | 27 °C | 1.4 × 10⁻⁴ | 0 |
| 1.20 V | 70 °C | 5.0 × 10⁻⁴ | 7.1 × 10⁻⁵ |
| 1.32 V | 0 °C | 2.1 × 10⁻⁴ | 0 |
| 1.32 V | 27 °C | 5.0 × 10⁻⁴ | 0 |
| 1.32 V | 70 °C | 2.8 × 10⁻⁴ | 0 |

With the extracted core's step of about 0.7 mV and k of about 10, the calibrated code must lie within about 10 to 53, about ±15 mV of comparator offset, and 8.5 % of the dies end with cal_error (signoff/pending). With the earlier controller, which evaluated only on the decision clocks of a read, the bench gave a ber of 2.4 × 10⁻⁴ (31 errors), the same inter_die_hd and cal_error_fraction, and no error in the 14 mV window record (`signoff sim signoff/secmask.toml reliability --corner tt` on commit fd67c6b). The errors come from the noise estimate, as the rate at 1.20 V and 27 °C shows. The kit's mismatch model moves a pair in the linear range by only a few µV/K and about 0.1 mV/V (the array runs above), so the record holds none of the polarity flips with supply and temperature that the 65 nm paper reports from silicon over the wider range of 0.8 to 1.3 V and 0 to 75 °C. Its stabilised figure includes majority voting, which this macro does not have. The flagged bits are those whose k-step decisions disagreed at enrolment, and the masking step there is about 7 mV each side, so it is close to the 14 mV window in width.

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Icarus Verilog 13, Yosys with read_slang, KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| Command | Action |
|---|---|
| `make check` | Unit tests of the measurement scripts and the model, then the controller testbench and reset test (`scripts/logic_bench.py`) |
| `make flow` | The controller through the OpenROAD flow (`scripts/flow_bench.py`), about 4 minutes |
| `make test` | `make check`, then `signoff run -j 18` on `signoff/secmask.toml` and, beside it, `signoff run -j 2` on each other configuration in `signoff/` (the CI test command) |
| `make key` | The whole macro at tt on the first two mismatch dies of the sign-off run, printing the trim code, the key bits, the flags and the power of the first die |
| `make comparator` | Comparator thresholds and trim steps at tt |
| `make model` | The model bench at tt on two dies |
| `make reliability` | The reliability records of the model |
| `make railed-bit` | The railed-bit transient at tt, slow and fast |
| `make crossings` | The array and calibration benches at the crossings of the specification's ranges, written to `doc/crossings.md` (scripts/crossings.sh) |
| `make layout` | The comparator and switch block GDS from `layout/secmask_core.py` under `klayout -zz`, in `build/layout` |

`signoff/secmask.limits.toml` and `signoff/secmask_core.limits.toml` are copies of the locked limits and are never edited. `signoff/secmask_core.toml` judges the drawn core alone: DRC, LVS and extraction, the residual offset of the calibration bench on the extracted core, and a planted layout fault (`tests/faults/trim_unit_open_drain.patch`) that LVS of the comparator must catch. Every row and part that is still open stands in `signoff/pending`, with its reason, and CI prints that list.
