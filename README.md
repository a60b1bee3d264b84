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

No row of the specification has a figure yet. The controller and its Icarus testbench are built, the macro top `circuits/secmask_top.sp` holds the agreed block pins, and the analog blocks and their benches are not designed yet. Every row and part that is open stands in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Source |
|---|---|---|---|
| residual_offset | ±2 mV | none yet | |
| mask_threshold | 5 to 9 mV each sign | none yet | |
| array_sigma | at least 20 mV | none yet | |
| key_typical, key_corners | 1.0 | none yet | |
| calibration_clocks | at most 128 | 46 clocks in the controller testbench (RTL, not transistors) | `make check` |
| analog_power | at most 20 uW | none yet | |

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
| `make key` | The whole macro at tt on one mismatch sample (needs `benches/key.sp`, not written yet) |

`signoff/secmask.limits.toml` is a copy of the locked limits and is never edited.
