# Held ring nodes drifted through the gating PMOS

## What failed

With standard 0.15 um gating PMOS devices (11.6 um wide) the hold testbench at ff, 1.98 V, 125 C gave a drift of 0.25 LSB, right at the limit of the specification. Over the 20 ns hold every low node of both rings rose by about 0.1 V and the nodes caught mid-transition kept moving.

## Cause

A standard PMOS of that size leaks about 2 uA at ff, 125 C with its gate at VDD, against about 0.2 nA for the 7 um gating NMOS. The gating PMOS fed each inner stack node, which reached the held output through the input PMOS, so every held node was pulled towards VDD.

## Fix

The gating PMOS is now `sky130_fd_pr__pfet_01v8_hvt` at 0.18 um and 16 um wide. It leaks about 0.25 nA at ff, 125 C, close to the gating NMOS. The width was raised from 11.6 um to 16 um to win back the speed of the standard device and keep the step near 18 ps, which adds gate load on ENXB and ENYB.

## Run that showed it

`benches/hold.sp` at ff_hot, read by `benches/ring_measure.py hold 4`, and a DC operating point of single devices at ff_hot that gave the off currents above.
