# Input gain off by 2.4 % with the comparator clocked while tracking

## Seen
The first cdac_gain with the real comparator and samplers on the top plates gave g_in = 1.024 at typical (schematic), against about 0.998 expected. The held top plate jumped by +10 mV at 0.75 V and by -1.9 mV at 0.25 V just after the sampling edge. Without the comparator the same deck gave g_in = 0.9988.

## Cause
The bench clocked LATCH at 16 MHz throughout, so the comparator went from evaluation to reset at the same instant as the sampling edge. Its reset recharges the first-stage nodes through the input pair, whose gate charge then lands on the top plate that has just been released. The jump depends on the input level, so it showed up as gain.

## Fix
The bench now drives LATCH as in a conversion: low from the end of one conversion through tracking, and high in the second half of each cycle in hold. In the converter the comparator has been in reset for the whole tracking phase when the sample is taken. With that, g_in is 0.99824 at typical, 0.99830 at slow_hot, 0.99833 at slow_cold and 0.99815 at fast_hot (cdac_gain, schematic).
