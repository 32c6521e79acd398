# Comparator layout: trim range too short on the extracted cell

## Seen
On the extracted sar_comparator, cmp_offset over the 30 fixed-seed samples at typical gives an untrimmed offset sigma of 2.65 mV and a trim range that misses sample 22 by 1.81 mV (offset 7.64 mV, range 1.81 to 13.22 mV). The same sample is left at 1.81 mV after trim, against the 1.0 mV limit. The other 29 samples keep at least 1.12 mV of range margin and are trimmed to 0.161 mV or less. On the schematic the same run gave 2.47 mV sigma and at least 4.34 mV of margin.

Without mismatch (cmp_offset, typical, extracted) every trim step is 0.365 to 0.369 mV, against 0.75 mV on the schematic, so the 31 steps span only 11.4 mV (-6.50 to +4.87 mV). The offset at code 16 is -0.64 mV.

## Cause
A trim unit moves the trip point by its share of the total capacitance on DI_P or DI_N. The schematic estimated 2 fF of wiring on each node, while the extraction finds about 18 fF (7.3 fF to VSSA, 4.8 fF to the trim control nets, 1.9 fF to the other DI node and 1.9 to 2.3 fF to its own input). With the devices' own 25 fF or so, the node carries about 70 % more capacitance, and the step shrinks in proportion. The gate bars of the two rows of 16 units each side (about 20 um of Metal1 a row), the DI tracks across the input-pair channel (13 um each, because the common-centroid pair puts drains at both ends) and the Metal4 trunks from the trim array to the second stage carry most of it.

## Tried
1. Pairs of a DI_P unit and a DI_N unit side by side in every row, each gate brought out on Metal2 to DI tracks in the middle of the channel: 62 fF of wiring on each DI node, 18 fF of it between DI_P and DI_N. The step was 0.335 mV and the range -4.08 to +6.32 mV, with 1.28 mV of offset at code 16 (typical, extracted, no mismatch).
2. Rows of DI_P units and rows of DI_N units in the order P N N P, each row's gates joined by one Metal1 bar: 20.2 fF on DI_P and 19.2 fF on DI_N (extraction only).
3. As 2, with the DI trunks dropped into a gap in the middle of the rows, a narrower bar, a 1.1 um unit pitch, the clock trunk moved away from the DI trunks and DI_P and DI_N at opposite edges of the first-stage channel: 18.4 fF and 18.0 fF. This is the layout now drawn, with the figures above.

## Fix
The trim units are now 0.16 um long instead of 0.13 um, with the width and the count of each bit unchanged (UNIT_L in layout/sar_comparator.py and the XTP and XTN devices of the schematic). Longer units carry more channel charge, and in this kit they also have a lower threshold, so they stay further into inversion when the second stage decides. The longer units broke Act.b (0.21 um) between neighbours at a 1.1 um pitch, so UNIT_PITCH is now 1.15 um. On the extracted cell at typical, without mismatch, every step is 0.614 to 0.618 mV and the range runs from -10.51 to +8.58 mV (cmp_offset). Over the 30 samples the worst range margin is 3.77 mV, the offset after trim at most 0.302 mV and the untrimmed sigma 2.84 mV (cmp_offset, typical, extracted).

Units of 0.17 um gave a 3.47 mV margin but a largest step of 0.926 mV, and units 0.3 um wide and 0.13 um long gave a 0.52 mV margin and a largest step of 0.958 mV (both over the same 30 seeds, typical, extracted, at the 1.1 um pitch).
