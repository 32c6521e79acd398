# Held top plate leaking through the off switch

## Seen
With a single main switch, the held top plate at VINP = 0 V sat near 0.49 V after the MSB step while gate and bulk were at 0 V, and drooped 2.27 mV in the 600 ns to the b0 decision at fast_hot (1.16 LSB differential, schematic). The first sampler_track read the held plate 30 ns after the edge with the bottom plates at VCM, so it never saw this.

## Cause
Subthreshold leakage of the off switch, from the input side into TOP. The input stays wherever the source drives it, while the search moves TOP towards VCM, so the switch holds up to half a volt for the whole conversion.

## Fix
The main path is now a T (xmain_in and xmain_top), with the midpoint pulled to VCM in hold by xmid_late and xmid_hold. Once the search has moved TOP towards VCM, xmain_top sees almost no drain-source voltage. The only large voltage across it is in cycle 3, before the first step, when TOP is still at the sampled input. That leakage sets the width of xmain_top (6 um), while xmain_in can be wide (10 um) for on-resistance.

sampler_track now reads droop_lsb at the b0 decision time (3 ns after the falling clock edge of cycle 12) in a conversion towards 0 and one towards 1023, with the bottom plates stepped as in merged capacitor switching. The drift is summed over the ten intervals between steps, each read from 3 ns after a step (15 ns after the sampling edge in the first) to 0.5 ns before the next and scaled to the whole interval, so the charge shared at each step does not count. The figure is the differential drift in 1.95 mV LSB.

| Corner | droop_lsb |
|---|---|
| typical | 0.0020 LSB |
| slow_hot | 0.0024 LSB |
| slow_cold | 0.0001 LSB |
| fast_hot | 0.1436 LSB |

These are sampler_track on the schematic. At fast_hot nearly all of it comes from the side sampled at 0 V during cycle 3. A first version of the figure read the first interval from 3 ns after the edge and gave 0.26 LSB at slow_hot, which was the p-well of the side at 1.0 V still settling to VSSA (HOLD_SLOW rises about 4 ns after the edge at slow corners). That coupling is part of the held sample, not a loss, so the first interval is now read from 15 ns on.
