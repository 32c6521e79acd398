# Boost capacitor bottom plate kicked below VSSA at turn-on

## Seen
In the first sampler_stress runs at typical, BOOST_LO fell to -0.46 V when SAMPLE rose, and the largest terminal voltage was 1.66 V (BOOST_LO against SAMPLE on the device that pulls LINK down).

## Cause
BOOST_LO was released from VSSA on the same edge that connects BOOST_HI to GATE. With BOOST_LO floating, the charge that GATE takes from the boost capacitor comes from the small capacitance of BOOST_LO to ground, so the whole capacitor moved down by about half of VDDA. The lift device from VIN is weak on purpose and cannot hold the node.

## Fix
In the first cut BOOST_LO was held by a slowed copy of SAMPLE for about 2 ns into tracking, LINK got a 31 fF load and a slower pull-down so that GATE charges over about 1 ns, and BOOST_LO got 55 fF to VSSA. The dip at turn-on came down to about -15 mV at fast_hot.

The redesigned sampler keeps the same idea with new devices. xground_fast grounds BOOST_LO on the SAMPLE_B edge, and xground_slow, gated by HOLD_SLOW, keeps it grounded about 4 ns into tracking (typical). LINK carries 30 fF and BOOST_LO 55 fF. The late release also covers a second case found in the redesign: after a full-scale falling step between samples, GATE is dragged down with TOP through the channel of the main switch, and with a 2 ns release it pulled BOOST_LO 30 mV below VSSA at fast_hot. BOOST_LO now dips at most 9.7 mV below VSSA at fast_hot (sampler_stress, schematic).
