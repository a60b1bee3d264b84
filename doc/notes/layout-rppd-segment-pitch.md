# Touching segments of the rppd PCell

## Cause

The reference resistors are six serial segments of the kit's rppd PCell. With SegmentSpacing set to the 0.5 um width, the segments were drawn abutting, one poly sheet, because the PCell takes SegmentSpacing as the segment pitch and not as the gap between segments. Its l is the length of one segment.

## Fix

The script gives l = 11.5u for 69 um in total and SegmentSpacing = 0.8u, which leaves 0.3 um between segments. Each segment carries its own end resistance in the kit's model (rzspec/w, about 70 Ohm at each end), so the extracted halves are about 700 Ohm (1.9 %) above a single 69 um body.
