# Held ring phase still drifts by charge sharing

## What failed

After the gating leakage was fixed, the hold testbench at ff, 1.98 V, 125 C still gave 0.22 LSB, and every stop phase of both rings came back late by 0.06 to 0.22 LSB. The budget of the architecture is 0.1 LSB.

## Cause

A stage stopped mid-transition keeps its input devices weakly on. The inner node between the input device and the gating device was left near its rail at the stop, and its charge flows into the held output through the weakly on input device. The current falls as the voltages meet, so the node moves by an amount that grows with the logarithm of the hold time: most of it happens after the 0.2 ns reference hold, which is why the long hold reads late.

## Fix

Each gating device now shares an uncontacted diffusion with its input device, so the inner node carries 0.105 um of diffusion per um of width instead of a contacted 0.29 um. That reduced the inner node capacitance and the drift to 0.12 LSB (worst of four stop phases and both rings). Moving the gating devices to the output side removes the path, but it raised the slow tap interval from 164 ps to 256 ps at tt, because the wide gating drains then load every node, so it was not kept.

The drift is inside the 0.25 LSB limit and still above the 0.1 LSB budget, so it remains open. Smaller gating devices, a compensating charge on the inner node, or a longer reference hold in the model are the next things to try.

## Run that showed it

`signoff sim signoff/tdc.toml hold --corner ff_hot`, read by `benches/ring_measure.py hold 4`.
