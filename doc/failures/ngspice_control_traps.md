# Control-block values silently wrong in the saff bench

## What failed

The first saff deck counted 12 stale decisions and printed `upper limit 48 should be 47`, and a later version failed with `vector after is not available`, although the circuit behaved.

## Cause

Two traps of the ngspice control language. `compose expect values -1 0 -1 ...` reads `0 -1` as a subtraction, so the table of expected values lost entries and shifted. `let after = qend > vddc/2` is a redirection of the output of `let` into a file named `vddc/2`, not a comparison.

## Fix

The expected values use 9 for "either rail" and no negative numbers, and comparisons inside `let` use `gt`, `lt` and `eq`. Every measure is preset to a value that fails its check, because a failed measure keeps its old value.

## Run that showed it

`signoff sim signoff/tdc.toml saff --corner tt`, first two versions of benches/saff.sp.
