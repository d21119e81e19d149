# Ring ratio spread under mismatch

## What failed

Over eight fixed-seed mismatch samples at tt the ratio error ρ has a sigma of 2,720 ppm, and the limit is 1,000 ppm. The first ring pair gave 1,980 ppm on the same seeds. With eight samples a sigma is known to about a quarter of itself, so the two do not differ clearly.

## Cause

The tap interval is the sum of eighteen stage delays, and each delay moves with the threshold of the input device that drives it. The input devices are 4.6 um by 0.15 um (NMOS) and 9.2 um by 0.15 um (PMOS), so a sigma of 2,720 ppm in ρ means about 0.8 % in each transition. The spread falls as the square root of the gate area, while the ring current grows with it.

## Attempts

| Change | σρ over 8 samples | Cost |
|---|---|---|
| present ring devices with the new load units | 2,720 ppm | none |
| input, header and footer devices and load units twice as wide | 1,890 ppm | about twice the ring current; τ1 153 ps |
| input devices at 0.25 um length | 1,640 ppm | τ1 292 ps, a step of 29 ps at tt, so ss would pass 42 ps |

The spread follows one over the square root of the area, so 1,000 ppm needs about seven times the present gate area of the ring devices. The rings would then draw several times their present current, and the converter's supply current is at 673 uA against an 800 uA limit, so the row stays open. A lower spread at the same current needs fewer, larger stages or a ratio that is trimmed, and the architecture rules out a trim.

## Run that showed it

`signoff sim signoff/tdc.toml rings --samples 8 --corner tt --at temp=27`, read by `benches/ring_measure.py rings`. The 0.25 um case ran the same samples with a 14 ns transient, because the rings bench window holds too few laps of so slow a ring.
