# Trim step grown by the held inputs

## Cause

Once the switch block holds the comparator inputs open while the pair integrates, each input is a floating node of about 8 fF. The gate-drain overlaps of the input pair then feed the output swing back onto the inputs, and the common-mode kick lifts them by about 85 mV. The input-referred trim step rose from about 1.0 mV to about 1.6 mV between neighbouring codes at tt, above the 1.45 mV that the budget allows.

## Fix

A 1.5u nmos on each input, with source and drain on the opposite output, neutralises the overlap feedback. It brings the input load seen from OUTL in read mode from 6.2 to 8.2 fF. A 1.3u by 1.3u MIM capacitor (about 2.7 fF) on each latch integrating node scales every trim unit down by about a tenth. At tt the step is then 1.13 to 1.29 mV from code 6 to 57. A longer fire delay was tried instead (0.8u delay stages). It shrank the mid-code step to 0.90 mV but left the step at code 6 at 1.32 mV, so it was not kept.
