# Edge bench stopped with a time step too small

## What failed

The first run of the edge bench, `tran 20p 222n` at the default tolerances, stopped at 82 ns with `Timestep too small ... trouble with node "vdone#branch"`, and wrdata still wrote the 82 ns that had run.

## Cause

The stop came on the breakpoint of a clock edge with an otherwise quiet circuit. The first 100 ns of the same deck ran through with a 10 ps or 25 ps step, so the failure lies in the step control of the simulator rather than in the circuit.

## Fix

The deck sets `.option reltol=1e-5 trtol=1` and lets the step grow to 100 ps between edges (`tran 5p 222n 0 100p`). It needs tight tolerances anyway for sub-picosecond skews: at a fixed 10 ps step and reltol=1e-4 the worst skew came out 0.35 ps high against a 2 ps reference run, and with these settings each frame is within 0.05 ps of it, for 46 CPU seconds instead of 210. The measurement script rejects a wave file whose frames do not cover both signs of T, so a run cut short cannot pass.

## Run that showed it

ngspice on a scratch copy of benches/edge.sp with the sign-off header's tt models.
