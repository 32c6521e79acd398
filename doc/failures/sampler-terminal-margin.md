# Terminal voltage over the limit at fast_hot

## Seen
sampler_stress on the schematic gives max_terminal_v = 1.339 V at fast_hot (ff, 1.32 V, 85 C) against the specification's 1.32 V. The bench drives both samplers from the product's sar_clkgen and counts every terminal pair of every MOS and cap_cmim of the samplers, and every pair of sar_clkgen's output devices that includes SAMPLE or SAMPLE_B. The largest span is SAMPLE_B against sb1 on sar_clkgen's xn_sb2 (1.339 V at the hold edge). The sampler's own largest is CASCODE against VSSA on xpull (1.3369 V at the hold edge with VIN = 1.0 V). In all, 136 of the 266 pairs pass 1.32 V there, each by 0.6 to 19 mV.

The other corners pass on the schematic:

| Corner | max_terminal_v | Largest span | Sampler's own largest |
|---|---|---|---|
| typical | 1.2351 V | xclocks.xn_sb2, SAMPLE_B against sb1 | 1.2162 V, xpull, CASCODE against VSSA |
| slow_hot | 1.1324 V | xclocks.xn_sb2, SAMPLE_B against sb1 | 1.0936 V, xpull, CASCODE against VSSA |
| slow_cold | 1.1555 V | xclocks.xn_sb2, SAMPLE_B against sb1 | 1.0959 V, xpull, CASCODE against VSSA |
| fast_hot | 1.3390 V | xclocks.xn_sb2, SAMPLE_B against sb1 | 1.3369 V, xpull, CASCODE against VSSA |

The well junctions are reported beside the row and are not terminal pairs. The largest is the n-well of xcharge_hi, which sits at BOOST_HI, against the substrate: 2.114 V at fast_hot, 2.039 V at typical, 1.949 V at slow_hot and 1.942 V at slow_cold (sampler_stress, schematic, figure well_junction_v).

## Cause
At fast_hot VDDA is 1.32 V, the limit itself. Every switch that holds a node at one rail with its gate at the other carries exactly 1.32 V in steady state, so any kick past a rail breaks the row. The kicks come from the gate-drain overlap of the devices that an edge turns off while the node they held is still floating, and from the output stages of sar_clkgen, whose input edges couple through their own overlap (Miller overshoot). The worst kicks are these (all at fast_hot):
- In sar_clkgen itself, the predriver node sb1 dips 13 mV below VSSA at the hold edge while SAMPLE_B is still at VDDA, and SAMPLE_B overshoots VDDA by 8 mV. Without the sampler's damping capacitors SAMPLE_B reached 1.340 V.
- CASCODE is kicked 17 mV above VDDA at the hold edge with VIN = 1.0 V. SAMPLE_B turns xcascode_hold off before xpull conducts, because xpull's source (BOOST_LO) is still at VIN, so CASCODE floats for about 100 ps while SAMPLE_B rises across xpull's overlap.
- HOLD_SLOW is kicked 10 mV past VDDA and WELL_STACK below VSSA at the tracking edge.
- GATE dips 7 mV below VSSA when the bottom plates return, through the top half's overlap.

## Tried
Each attempt below ran sampler_stress at fast_hot on the schematic, and sampler_track at fast_hot so that the distortion row stays met.

| Attempt | Change | max_terminal_v at fast_hot | Largest span |
|---|---|---|---|
| redesign | T main path, low plate and GATE pull-down on the same SAMPLE_B edge, pull-down stack into BOOST_LO | 1.3571 V | xpull, CASCODE against VSSA, hold edge at VIN = 1.0 V |
| 1 | boost capacitor 150 fF instead of 296 fF (GATE - VIN from 0.93 to 0.87 VDDA), BOOST_LO held into tracking for 4 ns, a weak PMOS keeping CASCODE at VDDA for the first 3 ns of hold | 1.3569 V | xcascode_keep, HOLD_SLOW against CASCODE, hold edge. Distortion fell from -82.0 to -77.6 dBc. |
| 2 | 55 fF from BOOST_LO and 37 fF from CASCODE to VSSA | 1.3530 V | xmain_top, GATE against TOP at the hold edge with VIN = 0 V, because CASCODE's charge lifts BOOST_LO by 0.2 V. Without the CASCODE load and with a 2 um ground switch 1.3732 V, and with CASCODE precharged by a follower from GATE 1.3688 V (GATE below VSSA at the tracking edge). |
| 3 | 38 fF cap_cmim on SAMPLE and SAMPLE_B in each sampler, 24 fF on CASCODE, boost capacitor back to 296 fF, keeper removed | 1.3390 V | sar_clkgen's xn_sb2, SAMPLE_B against sb1; the sampler's own largest is 1.3369 V. Distortion -81.2 dBc. |

Attempt 3 is the design that stands.

## Open
The row stays unmet at fast_hot, with 1.339 V as its best figure. No sizing closes it, for two reasons. First, the largest span belongs to sar_clkgen's output stage (xn_sb2 and xp_sb2), whose predriver node swings past VSSA on its own edge, and no load on SAMPLE_B changes that. Second, every clocked switch of the sampler that ties a node to VSSA has its gate at VDDA in that state, so it carries exactly 1.32 V, and a few millivolts of kick on either node breaks the row, while every capacitor that damps one kick slows an edge that another node waits for. The attempts moved the worst kick from one node to the next (CASCODE, then BOOST_LO and GATE, then HOLD_SLOW and CASCODE again) without bringing it under 1.32 V, and the smaller boost capacitor of attempt 1 cost 4 dB of the distortion margin. The row could be met only with margin on the supply itself (VDDA below 1.32 V at fast_hot) or with a SAMPLE buffer in sar_clkgen whose output devices see slower predriver edges than the sampler's.
