# A held node at the threshold counted twice

## What failed

The first hold measurement stopped with "the two runs restart on different taps" for ring Y at one stop phase.

## Cause

Tap 5 of ring Y crossed VDD/2 30 ps after the stop, while the ring was already gated off, then sagged back below VDD/2 during the 0.2 ns hold and crossed again after the restart. In the 20 ns run it stayed above. A plain crossing count gave the short run one rise more than the long run, so the rises after the stop no longer lined up.

## Fix

`benches/ring_measure.py` counts a rise only if the node has fallen below 30 % of the supply since the last counted rise, as the Schmitt input of the tap buffer does. A test holds a node just above the threshold with a dip and checks that it counts once.

## Run that showed it

`benches/hold.sp` at ff_hot, read by `benches/ring_measure.py hold 4`.
