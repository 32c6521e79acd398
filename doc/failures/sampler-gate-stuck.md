# Sampler stuck half on at fast_hot

## Seen
At fast_hot the operating point and every hold phase had GATE at 0.77 V, BOOST_HI at 0.83 V and LINK near 0 V. The boost capacitor never charged and the switch was partly on in hold. At typical the same netlist worked.

## Cause
In hold, LINK was pulled up by a weak PMOS (0.15/1 um) and held down by xlink_follow, whose gate is GATE. With GATE partly high, LINK stayed low, so xlink kept GATE tied to BOOST_HI and a DC path ran from VDDA through xcharge_hi, xlink and the pull-down stack. The circuit had a second stable state.

## Fix
LINK is pulled up by a 0.5 um PMOS driven by TRACK_LATE (NAND of HOLD_LATE and SAMPLE_B), which wins against xlink_follow in hold. It turns on only after BOOST_LO and GATE have come down, and it turns off as soon as SAMPLE rises. sampler_stress also ramps VDDA from zero, so power-up is simulated at every corner. The first tracking phase after power-up has the same boost as a later one (first_track_boost_v 1.1965 V against 1.1960 V at fast_hot).

In the redesigned sampler LINK is pulled up in hold by xlink_off, gated by SAMPLE, and GATE is held down in hold by the cascoded stack into BOOST_LO, which is grounded by two switches. The power-up ramp in sampler_stress still shows the same boost in the first tracking phase as in a later one (first_track_boost_v 1.2240 V against 1.2229 V at fast_hot, schematic).
