# Output code garbled through the 40-bit d_cosim vector

## Seen
The first whole-converter run at typical converted the 16 levels to codes between 1004 and 1007, whatever the input. A waveform of the first conversion showed the right decisions on the array (the 21 level went 0000010101 through the DAC controls). A probe deck with CMP held low gave DOUT = 992 instead of 0.

## Cause
The wrapper has one 40-bit output vector, and the shim that `ngspice vlnggen` compiles tests each output bit with `1 << i` on an int. Bits 32 and up read as garbage, and those were DVALID and DOUT[9:3]. Splitting the logic into two d_cosim instances of 29 and 11 bits was tried next, and ngspice crashed (signal 11) at the operating point, since both libraries hold the same Verilator symbols.

## Fix
The Makefile first copied the installed shim into build/rtl with a 64-bit mask, and vlnggen took that copy first from its source path. The probe deck then gave 0 with CMP low and 1023 with CMP high.

Since the pair drivers, each group has one CM and one DN control, so the output vector is dvalid, dout[9:0], dn[8:0], cm[8:0], cmp_en and sample, 31 bits in all. That fits the installed shim's int mask, and the patched copy has been removed from the Makefile, which now builds with the shim as installed. A wider vector would bring the fault back, so the wrapper must stay at 32 bits or fewer.
