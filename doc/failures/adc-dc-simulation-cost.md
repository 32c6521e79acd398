# Whole-converter bench too slow for CI

## Seen
The first cut's sar_adc cost 7.5 CPU seconds a simulated clock cycle at slow_cold (schematic), and adc_dc about 40 CPU-minutes a corner with its bisection of six trim runs. With the other benches and the faults, the whole sign-off ran past 120 minutes on a 2-core machine.

## Cause
Almost every timepoint of the conversion run is spent evaluating MOS models, and the drivers held most of the transistors. With the present samplers and comparator, 18 single-side drivers would make 576 of the converter's 756. The trim search added about 80 cycles of whole-converter simulation, and the header's reltol of 1e-4, which the comparator's trip searches need, applied to the conversion run as well.

## Tried
Three changes were tried, in this order.

1. One pair driver a bit group (sar_driver drives BOTP and BOTN from one break-before-make chain), 38 transistors a group. The converter has 522 transistors against 756 (31 % fewer, 41 % fewer in the drivers).
2. The trim code is predicted from the comparator's own trip points, then confirmed on the whole converter with three or four short runs of 13.6 cycles each instead of a bisection of six.
3. A looser tolerance for the conversion run alone (reltol=1e-3 in an `.options` line of its own deck, after the header, which its log showed as `reltol (current) = 0.001`). The trip searches, the trim runs and cdac_gain kept the header's 1e-4.

After the first two, the conversion run cost 6.06 CPU s a cycle at slow_cold at reltol=1e-4 (schematic). Samplers and comparator were both redrawn over the same period, so the drivers' share of the saving is not separated out.

The tolerance was compared on one snapshot of the cells (schematic, comparator included), with the same trim code and the same 16 levels for both tolerances. The level gain used g_in = 1, because cdac_gain did not print g_in yet, which moves the end levels by about 1 LSB but affects both tolerances alike. No run stopped on 'timestep too small'. Three corners converted the same 16 codes at both tolerances, but at fast_hot the top level read 1000 at 1e-4 and 1001 at 1e-3, so the looser tolerance was not kept and the conversion run stays at the header's 1e-4.

| Corner | Codes at 1e-4 | Codes at 1e-3, where different | CPU s a cycle, 1e-4 | CPU s a cycle, 1e-3 | CPU-minutes a corner, 1e-4 | CPU-minutes a corner, 1e-3 |
|---|---|---|---|---|---|---|
| typical | 23 108 151 256 257 362 426 511 512 597 681 766 767 852 936 1000 | none | 6.41 | 3.11 | 32.2 | 17.2 |
| slow_cold | 24 108 151 256 257 363 427 511 512 596 681 766 767 851 935 999 | none | 6.06 | 3.12 | 30.1 | 17.2 |
| slow_hot | 24 108 151 256 257 363 426 511 512 597 681 766 767 851 935 999 | none | 5.44 | 2.99 | 26.7 | 16.8 |
| fast_hot | 23 108 150 256 257 362 426 511 512 597 681 766 767 852 937 1000 | 1001 for the last level | 5.02 | 3.41 | 25.6 | 19.1 |

A corner's CPU-minutes hold every run of adc_dc: the trip searches (1.0 to 1.3 minutes), the trim runs (1.8 to 2.8 minutes for three) and the conversion run of 264 cycles. cdac_gain adds about half a minute with the real comparator and samplers on the top plates. At typical and slow_cold the 1e-3 runs stopped after converting, because their error scan took the heading "Truncation error correction:" of ngspice's option listing for an error. Their codes were read from the logs, and their cost per cycle is the run's total less its other stages. The figures were taken with seven to eight simulations sharing the machine's 8 cores, so an idle machine gives somewhat less.

## Tried next
The model, the flow, the noise bench and a second circuit fault added about 40 CPU-minutes, so the conversion run was measured again on the conversion decks of the CI run of commit b52a092 (same trim codes and levels), with ngspice started by hand on one core each.

4. A maximum step of 5 ns (`tran 1n stop 0 5n`). It simulated 95 ns of the frame a CPU second against 97 ns at 1 ns, so the step limit is not what costs. The edges of the clock, the bridges and the latch set the step.
5. Solver and method, on the first microsecond at typical: SPARSE 1.3 (which ngspice picks for this deck) took 90 CPU s, KLU 401 s, trapezoidal integration 78 s, and trtol=20 gave the same timepoints as 7. A profile shows 52 % of the time in the PSP model's evaluation and 13 % in its mathematics library, so only fewer timepoints help.
6. reltol=5e-4 for the conversion run alone. All four corners converted the same 16 codes as at 1e-4 and the same maximum code error (0.479, 0.696, 0.999 and 0.761 LSB). The run took 1263 to 1485 CPU s against 1450 to 1613 s, with four to seven simulations sharing the cores. This is kept. reltol=1e-3 was about a tenth faster again and was not kept, for the reason above.

## Open
In the CI run of commit b7df79e (8 cores, clean clone) adc_dc cost 25.4 (typical), 25.8 (slow_hot), 27.4 (slow_cold, seven trim runs) and 23.8 (fast_hot) CPU-minutes a corner, its model's block runs included, against its share of 20. The conversion run took 1096 to 1201 CPU s, 4.16 to 4.56 s a cycle. The whole `make signoff` took 178.2 CPU-minutes and 1829 s wall, inside the budget of 180, because cmp_offset and cmp_decide were cut as well. adc_dc stays over its own share. What would cut it further: a trim prediction that carries the samplers' and the array's own offset (slow_cold still needs seven trim runs of about 0.8 CPU-minute each), and a step limit that is coarse while tracking and fine near the edges.
