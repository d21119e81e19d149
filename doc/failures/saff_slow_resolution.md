# Flip-flop resolved late behind the real tap buffer

## What failed

With the stand-in inverter drivers the flip-flop resolved every case of the saff bench within 255 ps. Driven by spice/tap_buffer.spice, whose edges on a loaded matrix line take about 110 ps from 10 to 90 %, the case with D falling 1 ps ahead of the sampling instant reached the low rail 316 ps after the clock edge.

## Cause

The slower data edge leaves a smaller difference between D and DB at the sampling instant, and the sense stage with a 0.84 um input pair and tail and 0.64 um cross-coupled nfets regenerated with a time constant near 30 ps. The fall of Q also passes through both gates of the NAND latch.

## Fix

The input pair and the tail are 1.26 um and the cross-coupled nfets 0.84 um. The worst case now resolves in 246 ps, for 43 fJ per evaluation and 2.7 fF on CK. The dummy gates on D and DB were resized to keep the input capacitances equal.

## Run that showed it

`signoff sim signoff/tdc.toml saff --corner tt`, first run with the tap buffers in the bench.
