# Trim code held away from the production conditions

The production procedure finds the trim code with the inputs shorted. A part that is trimmed once at 1.2 V and 27 C and then used at another supply and temperature keeps that code, so its offset drifts by what the comparator itself drifts and by the change of the trim step. `make held` measures this outside CI, because it costs about as much again as the reduced search of cmp_offset at each corner.

At each of slow_hot, slow_cold and fast_hot, and for each of the 30 fixed-seed samples, cmp_offset first runs its own reduced search at the corner. It then sets 27 C and 1.2 V inside the same run (same process corner and mismatch draw), keeps a code by the production rule, returns to the corner's supply and temperature and finds the trip point of that code. The configuration is `held/held.toml`, and the row is reported, not bound.

## Results

All figures are from the extracted comparator, 30 samples a corner, run on commit 1a5807b's cells.

| Corner | Held-code offset, worst of 30 | Samples above 1.0 mV | Offset after trim at the corner, worst of 30 |
|---|---|---|---|
| slow_hot (ss, 1.08 V, 85 C) | 1.279 mV | 3 | 0.344 mV |
| slow_cold (ss, 1.08 V, -40 C) | 0.640 mV | 0 | 0.281 mV |
| fast_hot (ff, 1.32 V, 85 C) | 0.819 mV | 0 | 0.344 mV |

On cmp_offset's 30 samples a code found at 27 C fails the specification's 1.0 mV at 85 C on slow transistors only. On another set of 30 mismatch draws, run by hand outside `make held` with the same procedure on the extracted comparator, a held code also exceeded it at slow_cold and at fast_hot, so a code held away from 27 C can fail at every corner. The code must therefore be found again whenever the temperature or the supply has moved since the last trim: at power-up, and again after such a change. The three runs of `make held` took 18.7 CPU-minutes together, with the corner's own search included.
