# d_cosim library came out as a hidden file

## Seen

`ngspice vlnggen` on lz_cosim.sv and lz_ctrl.sv finished without an error, but no lz_cosim.so appeared. The library was written as `.so` in the build folder.

## Cause

vlnggen takes the name of the library from the first source whose name ends in .v. With only .sv sources the name is empty.

## Fix

The Makefile copies the wrapper into the build folder as lz_cosim.v before calling vlnggen, and checks that lz_cosim.so exists afterwards.
