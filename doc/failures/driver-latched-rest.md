# Driver rested with VSSA and VCM requests both high

## Seen
The first cut of the 30-transistor driver left the 256 group at VSSA from the operating point at typical in driver_step, with CM high. The VSSA step then moved nothing and the VREF step was twice its size (489 mV at the top plate instead of 245 mV). At fast_hot the same deck was right.

## Cause
GN was the NOR of DNB and GC, and GC waited for GN to be low. With DN and CM both high, the two gates formed a latch with two stable states, and the operating point picked either.

## Fix
CM goes into the GN gate directly (a NOR of DNB, CM and GC), so CM high forces GN low and the latch has one state. The SAR logic never holds DN high with CM high, but the bench does at its start. driver_step then gave 0.009 to 0.025 LSB at the four corners.

## Why the driver was redrawn
The 50-transistor first driver made the whole converter cost about 8 CPU seconds a clock cycle at typical, since its 20 instances held 90 % of the converter's transistors. The 32-transistor driver kept the switch sizes and the feedback break-before-make. The pair driver that followed serves both sides of a group from one chain (38 transistors a group, 342 for the nine groups against 576 for 18 single-side drivers). Both of its legs, PDOWN and PUP, take CM directly, so the fix above holds for either DN.
