# Neutralisation devices narrower than the schematic

## Cause

Once the two dilution MIMs were drawn, LVS of the comparator reported Xneutral_left and Xneutral_right as W=1.5 in the schematic and W=1 in the layout. The script drew each as two 0.5 um fingers. The previous LVS report named only the missing MIMs, so the width did not show until the capacitor count matched.

## Fix

Each neutralisation device is three 0.5 um fingers on shared diffusion, all strips on the opposite output, so the fia_n row keeps its height and grows by one finger on each side of the pair. The wider row moves the VSS spines from 5.67 um to 6.09 um off the centre line and the reservoir one slot to the left; the dilution MIMs are placed from the VSS and integrate spines and follow.
