# Input pair without supply after extraction

## Cause

The first extracted comparator decided with its input pair idle. fia_top carried 29 fF and fia_bottom 19 fF of wiring, against 14 fF of reservoir, because the reservoir switches sat in the logic rows and both nets ran over most of the block. When the reservoir connected, fia_top reached 0.23 V where the schematic reaches 0.70 V, and the pair outputs stayed at VSS until the latch fired.

## Fix

The reservoir switches sit at the end of the input pair rows, the pair itself is two four-finger groups on shared diffusion, the dummies have their gates tied in Metal1, and the MIM lies over the switches. fia_top, fia_bottom and both reservoir nets then stay in the channel of their own row, at 8.5, 5.2, 2.5 and 3.8 fF.

The pair still amplifies less than in the schematic, and the schematic with the same loads added by hand behaves the same way: with about 8 fF on fia_top and 15 fF on each output the floating supply settles near 0.65 V and -0.15 V, where the nmos half of the pair is the stronger. This is a property of the circuit, which the extracted simulation of the core will show.
