# Ring enables apart by 10 ps under mismatch

## What failed

Eight fixed-seed mismatch samples of the gate driver bench at tt spread ENX - ENY at the stop from -17.2 to +12.4 ps (sigma 10.2 ps) and at the start by 1.8 ps sigma, against 0.6 ps for each. The edge-order detector spread REQY - REQX - |T| by 8.5 ps sigma in each order.

## Cause

Each ring had its own slow stages between the shared run net and its enables: a NAND, a pass gate or an inverter, and a weak cross-coupled pair, each 90 to 120 ps with near-minimum devices. The first inverter after REQX and the pass gate in front of the ENX stage set most of the start spread: with either one alone made three times wider, the start sigma fell from 0.56 to 0.26 ps and from 0.67 to 0.47 ps, on two different draws. In the detector the eight-stage delay line and the multiplexers in front of REQX and REQY, all near minimum, added up to the 8.5 ps, and the input buffers were the largest single part once the delay line was gone.

## Fix

The stop enters each ring driver at its last stage. A strong shared halt net pulls ENX low through one wide nfet and a shared run net pulls ENXB high through one wide pfet, so only those devices differ between the rings at the stop. The first stage after REQX is 24/12 um and the pass gate 9/18 um. The stop sigma is 0.41 ps and the start sigma 0.50 ps. Run falls through three inverters and halt rises through two, so that the header and footer stop within 17 ps of each other at every corner.

In the detector, REQX is the NOR and REQY the NAND of the two records, with split and crossed stacks so that both orders see the same devices, and the input buffers are wide. Delay line and multiplexers are gone. The sigma is 0.51 ps with START first and 0.58 ps with STOP first. REQY - REQX now reads about 14 ps at exactly coincident edges, where the multiplexers gave 0 ps.

## Run that showed it

`signoff sim signoff/tdc.toml driver --samples 8 --corner tt` and `signoff sim signoff/tdc.toml edge --samples 8 --corner tt`, before and after, and the same runs with one stage at a time made three times wider.
