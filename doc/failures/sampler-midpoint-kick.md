# Midpoint of the T kicked below VSSA at the hold edge

## Seen
In the first version of the T switch, sampler_stress gave 1.419 V at typical and 1.486 V at fast_hot between MID and SAMPLE_B on the midpoint switch next to MID (schematic). MID fell from the input to -0.2 V when GATE came down, and stayed there until the delayed midpoint switch conducted.

## Cause
When GATE falls, the channel charge and overlap of both halves of the T land on MID, which has only its junctions to hold it (about 20 fF). With the input at 0 V that took MID 0.2 V below VSSA, while the device next to MID already had SAMPLE_B, at VDDA, on its gate.

## Fix
The two midpoint devices swapped places. xmid_late, gated by the slowly rising HOLD_SLOW, now sits next to MID, so it starts to conduct at a gate voltage of a few hundred millivolts and lifts MID before its gate reaches VDDA. xmid_hold, gated by SAMPLE_B, sits next to VCM, so MID is released at once when tracking starts. MID now dips to -0.10 V at fast_hot. The largest pair on these devices there is HOLD_SLOW against VSSA on xmid_late (1.330 V), which is the overshoot of HOLD_SLOW itself (see the note on the terminal margin).
