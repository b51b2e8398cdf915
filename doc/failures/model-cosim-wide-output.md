# G read as twice its value through d_cosim

## Seen

The first cold start of the model at tt with nominal blocks reached locked at 15.1 µs and read G = 68.24 from rdata against an ideal gain of 34.10, a factor of 2, while G had started from the ideal gain. rdata read 66 with G still at 0, and G appeared not to move while the LMS ran.

## Cause

lz_cosim carries every lz_ctrl output in one 46-bit vector, which Verilator holds as a 64-bit word. The d_cosim shim of vlnggen (verilator_shim.cpp) tests output bit i with `1 << i` on a 32-bit int, so bit 31 reads as the OR of bits 31 to 63 and bits 32 and above read bits 0 to 13. A 46-bit test vector with the value 0x2AAA00000001 came through d_cosim as 0x180000001. Every lz_ctrl output below bit 31 (state, enable, preset, band, modsel, dtc, icp, trim) reads true, and so does rdata[0]. rdata[15:1] does not.

## Fix

Every output port of lz_cosim is 32 bits or narrower: rdata has a port of its own and dout[29:0] carries the rest at the same bit positions. The model deck takes the port order from the outputs.h that vlnggen generates, and refuses a port wider than 32 bits. With the split, the same cold start read G = 34.117, 0.05 % from the ideal gain.
