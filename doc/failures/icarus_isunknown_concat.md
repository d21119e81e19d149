# Icarus reported known outputs as unknown

## What failed

The decoder testbench counted every frame as an unknown output, although the printed outputs held only 0 and 1. The reset check, which used the same expression, passed.

## Cause

Icarus Verilog 13 misjudges `$isunknown` applied to a concatenation (`$isunknown({code, valid, ovr, m})`) in some contexts. Applied to a plain vector, it is right.

## Fix

The testbench gathers the outputs into one vector (`observed`) with a continuous assignment and applies `$isunknown` to that vector. A test feeds a frame with an unknown SIGN and checks that the bench counts exactly one unknown output, so the check cannot silently pass.

## Run that showed it

`python3 -m pytest tests/test_decoder.py`, first run, case `test_decoder_wrap_of_m`.
