# ngspice ran on with a missing d_cosim library

## What failed

With the `simulation` path of the d_cosim model pointing at a file that does not exist, ngspice printed `Cannot open shared library` and `d_cosim failed to load simulation binary`, then ran the transient to the end and exited with status 0. Every logic output stayed at 0, which reads as a valid priming frame.

## Cause

d_cosim reports a failed load as a message and leaves its outputs at their initial value. It does not stop the simulation.

## Fix

The smoke test reads the ngspice log and fails on any line containing `error`, `cannot open`, `failed` or `mismatched` (the last one is printed when the port counts of the instance and the library differ). A test points the deck at a missing library and checks that the run is rejected. Any deck that loads the library must make the same check, because its figures alone do not show the failure.

## Run that showed it

`ngspice -b` on `tests/cases/cosim_smoke.sp` with the library path changed to `build/cosim/absent.so`, in a scratch folder.
