# MSB decision trips away from the later decisions at slow_cold

## Seen
adc_dc at slow_cold (signoff sim, extracted comparator, schematic elsewhere) trimmed to code 21 after ten whole-converter runs, while the comparator alone predicted code 14. The comparator alone trips at +1.58 mV at code 21, and the whole converter's MSB decision with the inputs shorted trips between -0.11 and 0 mV there, so the converter adds about -1.6 mV to the first decision. The eight levels below mid-scale then read one code low (19, 105, 148, 254, 255, 361, 425 and 510 for 21 to 511), the eight above read their own codes, and the largest code error is 0.999 LSB against the 2 LSB row. At typical (code 15, four runs) the converter added about -0.3 mV, and the largest code error was 0.48 LSB.

## Cause
Open. A shift of every level by one offset would move all 16 codes alike, so the b9 decision, taken in cycle 3 right after the hold edge, must see an offset that the later decisions do not, by about one LSB at slow_cold. The trim zeroes the b9 decision's offset, so the difference appears as a one-code step at mid-scale. The hold edge's charge on the top plates and the comparator's first evaluation after its idle tracking phase are the two candidates, and neither has been separated by a run yet.

## Open
A deck that converts a small input around mid-scale and saves both top plates and the comparator's first-stage outputs at each decision can tell the two apart. Until then the row holds with 1 LSB of margin at slow_cold.
