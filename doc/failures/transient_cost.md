# Converter runs too slow for the CI budget

## What failed

A clean-clone CI run of the first converter took 332 CPU-minutes, well above the 200 CPU-minutes that fit a two-core machine within the CI limit. The run-time account blamed about 250 s of CPU per run for expanding the PDK's transistor subcircuits.

## Cause

The parse and operating point of a whole converter deck take about 11 s (a 9-frame offset run at tt, on a lightly loaded machine, spent 351 s of CPU, while ngspice's `rusage time`, which counts elapsed time, gave 340 s for the transient alone). The transient was solved with ngspice's default sparse solver, and the offset bench ran its eight conversions as two runs from the same reset and mismatch draw, so four of them were repeats.

## Fix

Every converter transient sets `option klu`. The four convert runs at tt now take 138 to 154 s of CPU each (132 to 144 s elapsed in the transient), against about 540 s before, with the same twelve codes within one LSB. The offset bench runs its eight conversions after one priming frame as one run (327 and 351 s of CPU at tt for the first two mismatch samples). KLU is not used in `.noise`, where it fails.

## Run that showed it

`make convert` at tt and `signoff sim signoff/tdc.toml offset --corner tt --samples 2`, on the circuits of the first landing.
