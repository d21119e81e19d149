# Ring enables apart by 10 ps under mismatch

## What failed

Eight fixed-seed mismatch samples of the gate driver bench at tt spread ENX - ENY at the stop by 10.1 ps sigma and at the start by 1.6 ps sigma, against 0.6 ps for each. The edge-order detector spread REQY - REQX - |T| at |T| = 0.5 ns by 8.5 ps sigma with START first and 8.9 ps with STOP first. Each of these enters every code as a step at zero.

## Cause

Each ring has its own slow stages between the shared run net and its enables: a NAND, a pass gate or an inverter, and a weak cross-coupled pair, each 90 to 120 ps with near-minimum devices. The first inverter after REQX and the pass gate in front of the ENX stage set most of the start spread (with either one made three times wider, the start sigma fell from 0.56 to 0.26 ps and from 0.67 to 0.47 ps, on two draws). In the detector the eight-stage delay line and the multiplexers in front of REQX and REQY, all near minimum, add up to the 8.5 ps, and the input buffers are the largest single part once the delay line is gone.

## Redesign measured, not in this tree

A driver that stops each ring at its last stage (a strong shared halt net pulls ENX low through one wide NMOS, a shared run net pulls ENXB high through one wide PMOS), with a 24/12 um first stage after REQX and a 9/18 um pass gate, gave 0.41 ps sigma at the stop and 0.50 ps at the start. A detector that forms REQX as the NOR and REQY as the NAND of the two records, with crossed stacks and 32/16 um input buffers, gave 0.51 and 0.58 ps. Both met their systematic rows at tt, ss_cold and ff_hot on their block benches.

They are not in this tree because of the supply current. The two blocks drew 143 and 89 uA on their block benches against 85 and 22 uA before, and with the ring pair's local gate-enable buffers the whole converter read 869.5 uA at tt (convert bench on the schematic, limit 800 uA). The detector also read about 14 ps of REQY - REQX at exactly coincident edges, where the multiplexers give 0 ps, and its symmetric arbiter needed a 0.5 fF tie-break capacitor to settle SIGN in time at ss_cold. A cheaper detector (81 uA) missed 0.6 ps and the edge_skew row at ss_cold.

The mismatch rows therefore stay open with the first-landing driver and detector. Meeting them needs the matching of the redesign at about the present current, for example by sharing the stop as the redesign does while keeping the input stages small, or by saving current elsewhere in the converter. The detector has since been redesigned at 36.6 uA and meets its two rows (see the note on the edge-order detector spread under mismatch).

## Run that showed it

`signoff sim signoff/tdc.toml driver --samples 8 --corner tt` and `signoff sim signoff/tdc.toml edge --samples 8 --corner tt`, before and after, the same runs with one stage at a time made three times wider, and `signoff sim signoff/tdc.toml convert --corner tt --schematic` on the whole redesign.
