# GATE pull-down overstressed at the start of hold

## Seen
With the pull-down stack switched directly by SAMPLE_B, sampler_stress at typical gave 1.46 V from GATE to CASCODE at the sampling edge, and later 1.34 V from GATE to PWELL.

## Cause
The cascode device has its gate at VDDA, so once it conducts CASCODE can only sit near VDDA - Vth (about 0.7 to 0.9 V), while GATE starts at VIN + 0.9 VDDA (up to 2.2 V). The p-well switch to VSSA also acted before GATE had come down.

## Fix
At the start of hold, BOOST_LO is pulled down first, so GATE follows the boost capacitor down to about 0.9 VDDA. Only then does the stack pull GATE to VSSA. xpull is gated by HOLD_LATE and in series with xpull_link, gated by LINK, so it acts after xlink is off. xwell_hold is gated by HOLD_LATE too. CASCODE is held at VDDA while tracking and carries 19 fF. GATE to CASCODE now stays under 0.77 V at typical, and the largest span there (1.216 V) is the testbench clock.

This two-step turn-off made the sampling instant depend on the input (see the note on sampler distortion), so the redesign starts the pull-down on the same edge that grounds BOOST_LO. A first try with the stack ending on VSSA put 1.415 V across xcascode at typical with VIN = 1.0 V, because CASCODE fell before GATE. The stack (xcascode, xpull) now ends on BOOST_LO, so CASCODE can fall no faster than the low plate, and xcascode sits in its own isolated well at CASCODE, so that no junction of the stack forward-biases while PWELL is still at VIN. GATE - CASCODE now stays under 0.80 V at fast_hot, and the sampler's largest span at slow_cold with VIN = 1.0 V is 1.096 V (sampler_stress, schematic).

An early version of the redesign also turned xlink off too soon: LINK rose to VDDA within 0.1 ns of the hold edge, GATE stayed at 1.48 V while BOOST_LO reached VSSA, and xlift and xlink_follow carried 1.46 V at typical. xlink_off is now 0.3 um against a 4 um xlink, and LINK carries 30 fF, so GATE follows BOOST_HI down. GATE - BOOST_LO now stays under 1.26 V at fast_hot.
