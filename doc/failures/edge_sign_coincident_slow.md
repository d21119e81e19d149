# SIGN late at exactly coincident edges at the slow corner

## What failed

At ss_cold the edge bench counts one SIGN error, in the frame where START and STOP rise at the same instant. SIGN settles about 2.5 ns after the edges, inside the window from 1 ns after the second edge to DONE in which it must already sit at a rail.

## Cause

The netlist is exactly symmetric, so the cross-coupled NAND arbiter starts from no imbalance and resolves only from numerical noise, in about 35 of its own time constants. At ss_cold that takes about 2 ns. The detector with multiplexers showed the same error once its output stage was widened to drive the 24/12 um first stage of the gate driver, and the error did not depend on the KLU solver.

## Fix

Twice-minimum arbiter devices, sharper arbiter inputs and low-threshold arbiter nfets did not bring the decision inside 1 ns. A 0.5 fF capacitor on the STOP side of the arbiter input breaks an exact tie toward START, and SIGN now settles well inside the margin at every corner. The bias is about 1 ps, far below the arbiter's own mismatch, and SIGN only matters away from T = 0.

## Run that showed it

`signoff sim signoff/tdc.toml edge --corner ss_cold`, with the frame at T = 0 printed by `benches/edge_measure.py`.
