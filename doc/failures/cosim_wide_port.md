# d_cosim library would not build with a 103-bit input port

## What failed

`ngspice vlnggen` stopped in the C++ compile when the co-simulation wrapper had one input vector of 103 bits (`in[102:0]`). The compiler reported `macro "VL_DATA" passed 5 arguments, but takes just 4` in the generated `inputs.h`.

## Cause

Verilator declares a port wider than 64 bits as `VL_INW(&in,102,0,4)`, with a word count as a fifth argument. The Verilator shim that ngspice installs (`scripts/src/verilator_shim.cpp`) handles only the four-argument forms, and it sets and tests bits with `1 << n` on an `int`, so it is also wrong for ports of 33 to 64 bits. Ports of 32 bits or fewer are handled.

## Fix

The wrapper `tdc_cosim` takes its 103 inputs as four ports of 25 or 26 bits (`in3`, `in2`, `in1`, `in0`), all of one C++ width, so Verilator keeps their declared order and the d_cosim input list still runs from `in[102]` down to `in[0]`. The Makefile compares the generated `inputs.h` and `outputs.h` with the expected port lists and fails the build if Verilator ever orders them differently.

## Run that showed it

`ngspice vlnggen` on a test module with `input logic [102:0] in`, run by hand in a scratch folder before the wrapper was written.
