# secmask-sg13

secmask-sg13 is a 16-bit key-generation PUF macro on IHP SG13G2 for a secure-boot block. Two 4×4 arrays of minimum sg13_lv PMOS in subthreshold give one analog difference per bit. A source-follower regulator holds the shared array node, a switch block shorts or connects the comparator inputs, and an FIA comparator with a regenerative latch reads each difference. Its 6-bit trim is first nulled by a successive-approximation search with shorted inputs, and each bit is then read at the calibrated code and at plus and minus a masking step of 6 codes, so that a bit near the threshold is flagged unstable. One SystemVerilog controller runs the search and the reads.

```
 IBIAS ─► bias ──VG──► regulator ──VX──┬──────────────┐
           │                           │              │
           └──VSEL──► row drivers ──► array L ─OUTL─┐ array R ─OUTR─┐
                                                    ▼               ▼
 CLK ─► controller ── row, col, mode ──────────► switch block (read / equalize / off)
 RST_N     │   ▲                                    │ INP     │ INN
           │   └────────── decision ◄───────────── comparator (FIA + latch + trim)
           └── trim[5:0], centre, comp_en ─────────►
 key[15:0], stable[15:0], cal_done, done, cal_error ◄── controller
```

## Results

Figures come from the sign-off run `signoff run signoff/secmask.toml` made by `.ci/run` on a clean clone of this revision (its spec/table.md and run logs). Every figure is from the schematic (no layout is extracted yet), and the key, clock and power figures come from the whole circuit with the controller acting through d_cosim. The offset and masking figures come from the calibration bench (switch block, comparator and controller).

| Row | Limit | Figure | Corners and samples | Source |
|---|---|---|---|---|
| residual_offset | ±2 mV | -0.70 to +0.83 mV in 17 runs, open: the slow sample 6 run stops with a timestep error | tt, slow, fast, 6 samples each | schematic |
| mask_threshold | 5 to 9 mV each sign | missed at slow (3.5 to 5.1 mV), met at tt (5.1 to 6.4 mV) and fast (7.1 to 8.5 mV) | tt, slow, fast, 6 samples each | schematic |
| array_sigma | at least 20 mV | 42.4 mV, met | tt, sigma of 40 samples | schematic |
| key_typical | 1.0 | 1 in every sample, met | tt, 4 samples | schematic |
| key_corners | 1.0 | 1 in every sample, met | tt, slow, fast, 2 samples each | schematic |
| calibration_clocks | at most 128 | 46 clocks in every sample, met | tt, slow, fast, 2 samples each | schematic |
| analog_power | at most 20 uW | 3.33 to 3.55 uW, met | tt, 4 samples | schematic |

The model, the logic bench, the controller flow, the layout and the planted faults are not built yet and stand in `signoff/pending`, which CI prints with its reason for each.

## Blocks

Every block is one SPICE subcircuit in `circuits/`, built from the kit's sg13_lv devices and MIM capacitors, with junction areas on every device and estimated wire capacitance on the long nets. `circuits/secmask_top.sp` joins them.

| Block | File | Design at tt |
|---|---|---|
| Bias | `secmask_bias.sp` | NMOS diode of four 1/4 µm units at IBIAS (1 µA), one PMOS mirror leg each for VG and the bleeder, and a replica of eight parallel cells that sets VSEL for a selected cell of about 25 nA |
| Regulator | `secmask_regulator.sp` | 40/2 µm lv NMOS follower in weak inversion at about 0.47 µA, bleeder of 0.125 µA, 220 fF MIM hold capacitor. VX is 581 mV and VG 762 mV |
| Array | `secmask_array.sp` | Two 4×4 arrays of 0.15/0.13 µm PMOS cells, each its own instance, NMOS row pass devices and column switches, and per output three diode units and one cross-coupled unit of 0.5/0.3 µm (r = 1/3) |
| Switch block | `secmask_switches.sp` | Matched CMOS transmission gates. The input paths close in read and equalize mode, and equalize mode also ties OUTL to OUTR and INP to INN |
| Comparator | `secmask_comparator.sp` | FIA with 1/0.2 µm input devices on a 14 fF floating reservoir, a PMOS-input regenerative latch, 63 identical trim units and one centring unit (a switched 0.15/0.13 µm gate capacitor each) on the latch's integrating nodes, a NAND hold latch driving DEC, and 40 fF on each input against kickback |

The trim puts code c units on the left integrating node and 63 − c on the right, so the threshold rises by about 1.15 mV a code at tt (`make comparator`: -36.0 mV at code 0, 1.0 mV at code 32, 36.1 mV at code 63, steps of 1.17 mV near codes 6 and 57, centring unit 0.50 mV, decision in 1.3 ns at 0.1 mV, no mismatch, schematic, before the input capacitors were added). With the inputs tied, code 0 decides 1 and code 63 decides 0.

## Benches

| Bench | Deck | Contents | Figures |
|---|---|---|---|
| array | `benches/array.sp` | Bias, regulator and array in the top, read path idle | difference_mv (array_sigma), common mode, gain, cell current, settling time constant, selected-cell source-drain voltage for rows 0 and 3 |
| calibration | `benches/calibration.sp` | Switch block, comparator and the controller through d_cosim, with the array replaced by a Thevenin source of 500 kΩ a side. One transient runs the search and then bisects the read thresholds at c + 6, c − 6 and c over the first twelve bits of the read phase, each step judged at the input seen 1 ns before the decision | residual_mv, mask_mv for each sign |
| key | `benches/key.sp` | The whole top with the controller through d_cosim, from reset to done | correct_fraction (by `scripts/key_figures.py`), cal_clocks, analog_power_uw, trim_code and the difference, key and stable flag of every bit |
| comparator | `benches/comparator.sp` | Switch block and comparator with bench trim codes | thresholds at codes 0, 32 and 63, trim steps, centring step, shorted-input decisions, decision time, power |
| railed_bit | `benches/railed_bit.sp` | The whole top, from a railed bit to an 11 mV opposite bit | the three decisions of the second bit |
| array_noise | `benches/array_noise.sp` | `.noise` of the differential output at address 0 | rms noise at the array output and the comparator input (an estimate from `.noise`) |

The key and calibration benches drive every analog pin through kit buffers (`sg13g2_buf_1` on VDDD) and take their clock through a buffer with real edges. d_cosim does not survive a reset of the analysis, so the calibration bench pauses its one transient after each decision and moves its input with `alter`.

## Controller

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | input | Bench clock (10 MHz) and active-low reset |
| decision | input | Comparator output, sampled on the rising edge |
| row[3:0], col[3:0] | output | One-hot address, bit b = 4·row + column |
| read, equalize | output | Switch mode, both low for off |
| trim[5:0], centre, comp_en | output | Comparator trim code, centring unit and enable |
| key[15:0], stable[15:0] | output | Key bits and flags |
| cal_done, done, cal_error | output | Search finished, key valid, code below 6 or above 57 |
| trim_code[5:0] | output | Calibrated code |

Clock 0 is the reset state; clocks 0 to 15 settle at code 32 in equalize mode, clocks 16 to 45 run six trials of five decisions each, and cal_done is asserted at clock 46.

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Icarus Verilog 13, Yosys and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| Command | Action |
|---|---|
| `make check` | Unit tests of the measurement scripts and the controller testbench |
| `make test` | `make check`, then `signoff run` on each configuration in `signoff/` (the CI test command) |
| `make key` | The whole macro at tt on the first two mismatch dies of the sign-off run, printing the trim code, the key bits, the flags and the power of the first die |
| `make comparator` | Comparator thresholds and trim steps at tt |
| `make railed-bit` | The railed-bit transient at tt |

`signoff/secmask.limits.toml` is a copy of the locked limits and is never edited. Every row and part that is still open stands in `signoff/pending`, with its reason, and CI prints that list.
