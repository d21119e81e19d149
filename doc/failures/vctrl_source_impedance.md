# Load bias moved with the rings

## What failed

In the first converter runs at typical, the mean tap interval of ring X changed from frame to frame (163.9, 164.6 and 165.4 ps) and the codes of negative and positive intervals followed lines whose slopes differed by about 6 %. The twelve-interval fit error was 2.47 LSB.

## Cause

The bench fed VCTRL through 1 kohm. Every MOS load capacitor of both rings returns its displacement current through VCTRL, so the pin bounced by tens of millivolts while the rings ran, and each ring's delay depended on what the other ring was doing.

## Fix

VCTRL is a static bias pin that must be fed from a low impedance. The converter benches drive it through 10 ohm, like the ring benches.

## Run that showed it

A three-frame converter run at tt with T = +0.3, -1.0 and +1.0 ns, saving the enables and every ring node, compared with the first four-run convert bench.
