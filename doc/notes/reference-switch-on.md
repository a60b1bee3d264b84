# Reference voltage high at the first decision

## Cause

A transient from equalize to reference mode at tt, with the clock running, gave 9.29 mV between the inputs just before the first decision (50 ns after REF rose), 7.58 mV before the second and 7.13 mV after 300 ns, against 7.06 mV at the operating point. The reference source and sink were switched on cold. The long pmos source had its drain at VDDA while off, and the drop to the array level pushed its channel charge onto the shared diode node, which recovers in about 90 ns. The sink stack started at VSS and drew the charge of its internal nodes through the lower resistor half.

## Fix

In equalize mode the source is steered to VSS and the sink draws from VDDA through switches of their own, so both copies run at their operating point before reference mode starts. The same transient then gives 6.91, 7.02 and 7.05 mV. The copies draw about 0.2 uA from VDDA in equalize mode, none of it through the resistor or the array.
