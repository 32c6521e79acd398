# Sampler distortion short of 75 dBc

## Seen
The first cut of the sampler gave distortion_dbc = -64.4 dBc at slow_hot, -67.5 dBc at typical and -72.8 dBc at fast_hot in sampler_track (schematic), against the error budget's -75 dBc, and -62.7 dBc at slow_cold. The error was mostly odd order (the third harmonic was the largest) on the differential held samples.

## Cause
The sampling instant depended on the input level. At the start of hold the switch was turned off in two steps. BOOST_LO fell first and GATE followed it down to about 0.9 VDDA, which turned the switch off for inputs near 1 V. Lower inputs stayed connected until the stack pulled GATE to VSSA a few nanoseconds later, after LINK had risen. When the held samples were compared with the source at slow_hot, the effective delay was about 4.3 ns at mid-scale and about 5.6 ns near the rails. The linear part of that delay cancels between the two sides, and the rest is the third harmonic.

## Tried
A faster delayed hold (xlate_up 0.15 um to 0.6 um) gained 3 dB at slow_hot. Gating the pull-down on the delayed hold alone cut the spread to 0.16 ns, which gave -72.1 dBc at slow_hot.

## Fix
The redesigned sampler grounds BOOST_LO (xground_fast) and starts the GATE pull-down (xpull) on the same SAMPLE_B edge. The pull-down stack ends on BOOST_LO instead of VSSA, so for a high input GATE follows the low plate down, and for a low input, where BOOST_LO is already at VSSA, the stack pulls GATE down at once. The switch now opens (GATE within 0.4 V of the higher of VIN and TOP) 0.26 ns after the SAMPLE_B edge at VIN = 1.0 V and 0.52 ns after it at VIN = 0 V at fast_hot, and 0.53 and 0.98 ns at slow_hot (sampler_stress, schematic), against several nanoseconds in the first cut. A smaller boost capacitor (150 fF instead of 296 fF) cost 4 dB at fast_hot, so the larger one stays.

| Corner | distortion_dbc |
|---|---|
| typical | -87.1 dBc |
| slow_hot | -83.9 dBc |
| slow_cold | -82.2 dBc |
| fast_hot | -81.2 dBc |

These are sampler_track on the schematic, with SAMPLE and SAMPLE_B from sar_clkgen.
