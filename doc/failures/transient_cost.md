# Converter runs too slow for the CI budget

## What failed

A clean-clone CI run of the first converter took 332 CPU-minutes, well above the 200 CPU-minutes that fit a two-core machine within the CI limit. The run-time account blamed about 250 s of CPU per run for expanding the PDK's transistor subcircuits.

## Cause

The parse and operating point of a whole converter deck take about 11 s (a 9-frame offset run at tt, on a lightly loaded machine, spent 351 s of CPU, while ngspice's `rusage time`, which counts elapsed time, gave 340 s for the transient alone). The transient was solved with ngspice's default sparse solver, and the offset bench ran its eight conversions as two runs from the same reset and mismatch draw, so four of them were repeats.

## Fix

Every converter transient sets `option klu`. The four convert runs at tt now take 138 to 154 s of CPU each (132 to 144 s elapsed in the transient), against about 540 s before, with the same twelve codes within one LSB. The offset bench runs its eight conversions after one priming frame as one run (327 and 351 s of CPU at tt for the first two mismatch samples). KLU is not used in `.noise`, where it fails.

## Run that showed it

`make convert` at tt and `signoff sim signoff/tdc.toml offset --corner tt --samples 2`, on the circuits of the first landing.

## Over budget again with the drawn pair

The clean-clone CI run of the drawn pair with the rings released as CLK falls took 213 CPU-minutes (12,665 s user and 116 s system). The extracted pair and the longer window make every run slower. Summed from the start and end times of each ngspice run in that CI run, the convert bench took 64 minutes, offset 54, rings 28, driver 23, slip 17, hold 9, edge 8 and startup 4.

The driver bench gave its transient a print step of 2 ps and no maximum step, and ngspice then takes the print step as its largest step, so the 20 ns in which nothing moves cost as much as the switching. With a largest step of 20 ps and tighter tolerances (reltol 1e-4, trtol 1, as in the edge bench) a run at tt takes 27 s against 128 s, with the start and stop skews within 0.01 ps and the window within 0.001 Y taps of the run with 2 ps steps. A largest step of 20 ps at the default tolerances moved the stop skew by 0.22 ps, so it was not used. The convert bench now runs its twelve intervals as two runs of one priming frame and six intervals each, side by side, in place of four runs of three.
