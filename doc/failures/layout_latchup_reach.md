# Tall PMOS slot out of latch-up reach

## What failed

Magic's full rules flagged the gating and input PMOS of every stage with LU.3 (P diffusion farther than 15 um from an N tap). The same run flagged licon, li, mcon and metal 1 vertices off the 5 nm grid on the dummy stacks.

## Cause

The gated PMOS pair is drawn as one 16 um finger, so its slot is 18.7 um tall, and the only N tap was the well tap at the top of the column. The dummy stacks placed their middle contact at half of a 325 nm gap.

## Fix

A second N tap row sits at the bottom of the PMOS slots, beside the substrate tap in the middle of the column. A slot that would end out of reach of both neighbouring taps gets a tap row of its own, which a netlist with more or taller PMOS slots needs. Every centred coordinate is rounded to the 5 nm grid.

## Run that showed it

`signoff run -j 2 --only drc,lvs signoff/gro_pair.toml`.
