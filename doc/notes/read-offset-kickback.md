# Read offset that the search could not null

## Cause

The first whole-macro runs at tt over four mismatch dies (`signoff sim signoff/secmask.toml key --corner tt --samples 4 --seed 1`) gave one die with a correct fraction of 0.923. Its window of unstable bits was centred near +4 mV, not near zero, so a +11.8 mV bit was read unstable and bits of +1.0 and +1.5 mV were read as 0. The calibration bench showed the same shift on a smaller scale, with a residual of -2.2 mV on one die behind a 2 MOhm source and -1.4 mV behind 10 kOhm.

When the reservoir connects, the input pair draws a charge from its gates that depends on each device's threshold, so the two inputs are kicked by different amounts. In equalize mode the inputs are tied and the difference is shorted, so the search never sees it. In read mode each input sits behind the array's megohm output, and the difference stays on the input node through the decision as an offset of its own.

## Fix

A 40 fF MIM capacitor on each comparator input dilutes the kick charge about threefold. The same four dies then all gave a correct fraction of 1, with the window centred within about 2 mV. The array's settling time constant grows with the added load (see the tau_ns figure of the array bench), which the first decision, 250 ns into the read, still tolerates for bits beyond 11 mV. A design that takes the kick out at its source (a neutralised or isolated input pair) is still open.
