# Crossings of the specification's ranges

The four sign-off corners pair slow transistors with a low supply and slow passives, and fast
transistors with a high supply and fast passives. The specification's ranges also allow the
crossings below, so each block's shortest bench was run once at each of them, outside CI, with
`make crossings` (configuration `crossings/crossings.toml`, rows as in `signoff/sar.toml`). Vref
and Vcm stay at 1.0 V and 0.5 V.

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ff_high_cold | ff | 1.32 V | -40 C | bcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

## Results

All figures come from one run of commit 82f79fe's cells: the comparator extracted from its
drawn layout, every other block as its schematic.

| Row (bench) | Bound | ff_low_hot | ff_high_cold | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| sampler_terminal_voltage (sampler_stress) | at most 1.32 V | 1.1035 | **1.3454** | 1.1552 | **1.3390** |
| sampler_settling (sampler_track) | at most 0.25 LSB | 0.0032 | 0.0004 | 0.0000 | 0.0040 |
| sampler_droop (sampler_track) | at most 0.25 LSB | 0.138 | 0.0006 | 0.0001 | 0.115 |
| sampler_distortion (sampler_track) | at most -75 dBc | -83.7 | -83.3 | -81.0 | -85.2 |
| top_plate_gain (cdac_gain) | at least 0.97 | 0.9813 | 0.9814 | 0.9812 | 0.9830 |
| g_in (cdac_gain), reported | | 0.99815 | 0.99810 | 0.99802 | 0.99840 |
| dac_settling (driver_step) | at most 0.25 LSB | 0.032 | 0.014 | 0.006 | 0.017 |
| decision_time (cmp_decide), worst of codes 0 and 31 | at most 4 ns | 1.674 | 1.127 | 2.655 | 1.314 |
| trip point at code 0 and code 31 (cmp_decide), reported | | -13.0 / +11.1 mV | -11.5 / +8.1 mV | -6.6 / +5.4 mV | -14.4 / +12.0 mV |

The sampler's well junction (the n-well of xcharge_hi at BOOST_HI against the substrate) reached
2.14 V at ff_wcs. It is a junction, not a pair of MOS terminals, and is reported beside the row.

## Failures and findings

The terminal-voltage row fails at both crossings with a 1.32 V supply, by 25 mV at ff_high_cold
and 19 mV at ff_wcs. The largest span is the same as at fast_hot: SAMPLE_B against its predriver
node sb1 on sar_clkgen's xn_sb2, whose predriver edge swings past VSSA. The cause and the three
recorded attempts are in doc/failures/sampler-terminal-margin.md. The row is already pending
for fast_hot, and these two cases stand under the same pending row, with the worst figure now
1.345 V at ff_high_cold.

The trim range is narrow at cold slow transistors. At ss_bcs the trip points at codes 0 and 31
sit at -6.6 and +5.4 mV, against -10.5 and +8.6 mV at typical. The mismatch set runs at
typical only, where its worst sample needs 5.5 mV, so no row fails. A part with a 6 mV offset
that is trimmed cold at 1.08 V would still be left outside the range. A mismatch run of
cmp_offset at slow_cold would make that a row, and it is listed in signoff/pending.

Every other row holds at every crossing.
