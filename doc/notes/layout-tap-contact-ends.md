# Contacts past the ends of the trim array tap strips

## Cause

The first DRC run of the comparator found 10 Cnt.c errors (Activ enclosure of Cont below 0.07 um) at the right-hand end of the ntap strips of the trim array. The contacts were stepped at 0.5 um from the left end of each strip until the right end was passed, so the last contact landed wherever the strip length left it.

## Fix

`contact_row` spreads the contacts evenly about the centre of the strip, with the outermost ones 0.07 um inside its ends, so the strips are also symmetric about the centre line.
