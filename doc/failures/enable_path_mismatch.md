# Ring enables apart by 10 ps under mismatch

## What failed

Eight fixed-seed mismatch samples of the gate driver bench at tt spread ENX - ENY at the stop by 10.1 ps sigma and at the start by 1.6 ps sigma, against 0.6 ps for each. Taken where the skew acts, at the footer and header gates of the rings (the later of the two at the start, the earlier at the stop), the same samples spread by 8.58 ps at the stop and 1.43 ps at the start. The edge-order detector spread REQY - REQX - |T| at |T| = 0.5 ns by 8.5 ps sigma with START first and 8.9 ps with STOP first. Each of these enters every code as a step at zero.

## Cause

Each ring had its own slow stages between the shared run net and its enables: a NAND, a pass gate or an inverter, and a weak cross-coupled pair, each 90 to 120 ps with near-minimum devices. Behind the ports of the ring pair, each ring then had three more stages per path with two more cross-coupled pairs, whose first stages (3.7/1.85 um and 2.7/1.35 um) added 1.2 to 1.8 ps sigma on their own. The first inverter after REQX and the pass gate in front of the ENX stage set most of the start spread. In the detector the eight-stage delay line and the multiplexers in front of REQX and REQY, all near minimum, add up to the 8.5 ps, and the input buffers are the largest single part once the delay line is gone.

## Fix in the gate driver

The stop now comes from two shared nets. A halt net pulls ENX and ENY low through one 14 um NMOS each, and a run net pulls ENXB and ENYB high through one 18 um PMOS each. Both nets are driven hard (halt by a 24 um PMOS), so the threshold spread of the four gated devices costs little time. Halt and run both come from runb, halt through two inverters with a light first load and run through one heavily loaded inverter, which puts the header and footer turn-off within a few ps of each other. Each ring keeps a first stage after REQX whose 12 um NMOS sets its start, ENX is the NOR of its complement and halt, and ENXB is the NAND of a second inversion and run. The pass gates and all four cross-coupled pairs are gone. Inside the ring pair each header and footer path is a single wide inverter (40/30 um and 14/14 um), so the per-ring part behind the shared nets is two large stages. Devices that only move when a request clears or a ring is released are kept narrow.

The path from DONE to the enables became shorter, so the window timer has two more stages, the last two with twice the load.

## Results

The figures are at the footer and header gates. Supply current is the average over one frame at tt of the driver plus the rings' local enable buffers, taken from a copy of the deck that powers the local buffers from a source of their own.

| Design | Start sigma (ps) | Stop sigma (ps) | Current (uA) | Header lag at start / lead at stop, tt (ps) | Draws |
|---|---|---|---|---|---|
| first landing | 1.43 | 8.58 | 153.4 | 5.6 / -3.7 | signoff |
| first landing | 2.58 | 6.75 | 153.4 | 5.6 / -3.7 | copy |
| halt from the NAND3, 5 um halt NMOS, 12/6 um first stage | 0.68 | 0.76 | 135.8 | 3.3 / 0.1 | copy |
| buffered halt, run after halt, 6 um footer NAND stack | 0.82 | 0.37 | 151.8 | -5.3 / -24.2 | copy |
| as above, 12 um halt NMOS and footer stack | 0.48 | 0.43 | 161.6 | 20.6 / 45.3 | copy |
| halt and run in parallel from runb, local inverters ratioed | 0.56 | 0.57 | 164.6 | 3.8 / -5.3 | signoff |
| as above, narrow untimed devices, 18 um run PMOS, 14 um halt NMOS | 0.52 | 0.44 | 165.8 | 3.0 / -5.8 | signoff |
| as above, armed as CLK falls and DONE set by the reset (in the tree), extracted pair | 0.58 | 0.35 | not measured | not measured | signoff |

All rows are eight fixed-seed samples at tt. The last row changed no device of the start or stop paths, only the arming and the DONE latch, yet its start figure moved from 0.66 ps (the tree before, on the extracted pair) to 0.58 ps: the draws follow the order and count of the devices, so the true spread of this design lies near the 0.6 ps limit and another draw can miss it. Rows marked signoff come from `signoff sim signoff/tdc.toml driver --samples 8 --corner tt`. Rows marked copy come from a copy of the deck run directly in ngspice with the same models, seeds and stimulus but without the project's ngspice settings, which draws a different set of mismatch values. The fourth design met both spreads but let the headers trail the footers by 20 to 45 ps. During such a gap a held stage can move in one direction only, so the restart would depend on the held polarity. The landed design (last row) keeps both gaps near those of the first landing at tt.

The systematic skews of the landed design are 0 ps at the start and 0 ps at the stop at tt, 0.11 and 0.08 ps at ss_cold, and 0 and -0.03 ps at ff_hot. The gaps between header and footer grow at the corners, to 13.3 ps at the start at ss_cold (4.6 ps before) and -11.2 ps at the stop at ff_hot (-3.9 ps before). The window is 1.480, 2.252 and 1.138 ns at tt, ss_cold and ff_hot, against 1.497, 2.318 and 1.158 ns before.

Note that the first stage after REQX is now 18 um of gate against 3.4 um before. The bench drives REQX through 50 ohm, but in the converter the edge-order detector drives it with a 2.52/1.26 um inverter, whose edge will be slower, so its own spread and the first stage's threshold spread both grow there.

## Detector

A detector that forms REQX as the NOR and REQY as the NAND of the two records, with crossed stacks and 32/16 um input buffers, gave 0.51 and 0.58 ps on its block bench but drew 89 uA against 22 uA. It also read about 14 ps of REQY - REQX at exactly coincident edges, where the multiplexers give 0 ps, and its symmetric arbiter needed a 0.5 fF tie-break capacitor to settle SIGN in time at ss_cold. A cheaper detector (81 uA) missed 0.6 ps and the edge_skew row at ss_cold. The detector has since been redesigned at 36.6 uA and meets its two rows (see the note on the edge-order detector spread under mismatch).

## Runs that showed it

`signoff sim signoff/tdc.toml driver --samples 8 --corner tt` before and after, `signoff sim signoff/tdc.toml driver --samples 0` at ss_cold and ff_hot before and after, and `signoff sim signoff/tdc.toml edge --samples 8 --corner tt` for the detector.
