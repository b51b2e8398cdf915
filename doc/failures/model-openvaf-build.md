# Oscillator model did not build

## Seen

OpenVAF stopped with an internal error (intrinsic llvm.ceil.f64 not found) on the line that computed the distance of the divided phase to its next integer. After a workaround the library built, but for the host processor only.

## Cause

This OpenVAF build has no ceil or floor intrinsic, and it compiles for the native processor unless told otherwise.

## Fix

The distance to the next edge is taken from the phase wrapped by atan2 of its sine and cosine. The Makefile passes --target_cpu generic to OpenVAF.
