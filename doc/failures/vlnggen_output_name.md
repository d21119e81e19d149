# vlnggen wrote its library as a hidden file

## What failed

The first `ngspice vlnggen` build from the SystemVerilog sources produced a library named `.so` and an object folder named `_obj_dir`, and ngspice returned 0 even for a build that had failed.

## Cause

The script takes the library name from the first argument that ends in `.v`. The sources end in `.sv`, so the name is empty. The script ends every failure with `quit`, which exits with status 0.

## Fix

The Makefile builds in `build/cosim/`, checks that `.so` exists after the script has run, and renames it to `tdc_cosim.so`. A missing library fails the build with the log printed.

## Run that showed it

`make cosim`, first version, in the project root.
