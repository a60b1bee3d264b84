# No free spine slot over the trim array

## Cause

After the two-stage clock delay was added to the comparator, the script stopped with "no free spine slot for centre_left". Every net of the trim array must have its Metal4 spine over the width of its Metal3 track in the array (about 21 um, 50 slots at 0.42 um), and nets placed earlier near the centroid of their pins had already taken those slots.

## Fix

Nets whose spine position is bounded by a track in the array get their slots first, and the gate tracks of the array run 2.5 um past the array on both sides.
