# Ring phase lost over a stop depended on the held stage

## What failed

The slip testbench stops both rings in eight frames at held phases spread over a whole tap interval and measures, for every stop and restart, the time that each ring loses. With the first gating ring X lost 62 to 66 ps when it was held in the first stage of a tap interval and 77 to 86 ps when it was held in the second, 1.25 steps peak to peak at tt. This error enters every code unshaped.

## Cause

The footer NMOS and the high-threshold header PMOS of every stage were driven straight from ENX and ENXB, whose edges take 150 ps (fall) and 225 ps (rise) from 10 % to 90 % because each drives nine gating devices. In series with an input device, the footer conducts 10 % of the stage current at ENX = 0.81 V and the header at ENXB = 0.73 V (tt), so at the rise rate of ENX the header turns on 30 to 40 ps after the footer at every restart, and the two do not move apart by as much at the stop. A stage held mid-rise therefore resumed late and a stage held mid-fall did not. The gap follows the two thresholds, so it grows at ss and shrinks at ff, and no choice of header threshold holds it near zero over the corners while the edges are that slow.

## Fix

Each ring now drives its own gating devices from local buffers. The header path starts from ENX and the footer path from ENXB, each with three inverters tapered to the nine gates, and two weak cross-coupled pairs tie the first and second stages of the two paths together. The local edges take 45 to 70 ps, and the widths of the two paths were set by slip runs at tt so that the headers and footers switch together. The loss fell to 0.18 steps peak to peak at tt and 0.15 at ss_cold. At ff_hot it is 0.48 steps, with stops in the first stage of a tap interval losing about 5 ps more than stops in the second, so the slip row is still open. Moving the header path later by a smaller first inverter made ff_hot worse (0.51 steps), and moving the footer path later made both tt (0.21) and ff_hot (0.52) worse, so the gap between the two gating thresholds, which moves from corner to corner, is what is left to remove.

Three changes did not help. A header path one inverter longer than the footer path, so that the header window was the footer window moved by one inverter delay, gave 4.9 steps, because stages that rise and stages that fall then run at different moments. Two-inverter local paths with one cross-coupled pair left the header 31 ps late at the restart and 18 ps early at the stop (1.44 steps). Doubling every local buffer for edges twice as fast left 0.25 steps at tt and 0.44 at ff_hot, for more supply current, so it was not kept.

The held-phase drift over 20 ns at ff_hot rose from 0.12 to 0.16 steps with this change (hold testbench, limit 0.25). The junction shares of the new load units leak only tens of pA at ff, 125 C, so the rise is not theirs, and its cause is not traced yet.

## On the drawn pair

The drawn stacks carry about twice the schematic's diffusion on the node between each gating device and its input device, with its full perimeter, and each ring node carries about 26 fF of wiring. With the rebuilt gate driver (single local inverters from shared halt and run nets) and both rings stopped by DONE, the extracted pair loses 0.62 steps peak to peak at tt, 0.41 at ss_cold and 1.06 at ff_hot. The three-inverter local paths with the first-landing driver gave 0.84, 1.51 and 0.91 steps on the extracted pair, in the former bench that stopped ring Y early by REQY in every other frame. The row stays open.

With the rings released as CLK falls, the window at tt came to 10.995 Y taps. Ring Y runs exactly one window in every frame, so it held at the same phase in all eight frames, and the slip bench gave no figure at tt in a clean-clone CI run. The bench now runs the gate driver 20 mV low in every other frame, which lengthens the window by 20 ps at tt and moves ring Y's held phase by about a ninth of a tap in those frames. It then read 0.66 steps at tt (ring X; ring Y 0.56). In the converter ring Y holds at nearly the same phase in every frame, so its part of the slip acts mostly as a fixed offset there.

## Run that showed it

`signoff sim signoff/tdc.toml slip --corner tt` (and ss_cold, ff_hot), read by `benches/ring_measure.py slip`, and `signoff sim signoff/tdc.toml hold --corner ff_hot` before and after the change.
