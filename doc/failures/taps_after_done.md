# Taps moving after DONE

## What failed

With the later edge at the latest time that the timing allows (its ramp ending 4.5 ns before CLK rises), the twelve intervals of the convert bench lost frames on the former circuit: at ss_cold T = -0.455 and -0.091 ns read VALID low and CODE 0. At tt all twelve read VALID in that run, though one tap moved 10.7 ns after DONE. The convert bench did not see it, because it placed START 2.5 ns after CLK falls, so the later edge never came later than 3.5 ns after CLK falls.

## Cause

When the gate driver stops the rings, a ring node caught inside a transition is held near the threshold of its tap buffer's Schmitt trigger and can cross it much later. In the runs of the twelve intervals with the late placement on the former circuit, the last tap edge of a frame came up to 1.0 ns after DONE at ss_cold and 10.7 ns after DONE at tt. Such an edge clocks a lap counter, and a Y tap also clocks its matrix row. When it lands within a few hundred ps before CLK rises, the lap count has moved and the row has not resolved, so the captured frame is inconsistent and the decoder drops VALID for that frame and the next. The datasheet's claim that the matrix and the lap counts stay static from DONE did not hold.

## Fix

Each tap buffer's Schmitt trigger now has a header and a footer, and a clocked keeper holds its output while they are off (`spice/tap_buffer.spice`). One small cell, `tap_hold`, turns them off from DONE until the clear that starts the next frame, and keeps them on in reset so that the taps follow the preset ring nodes. A node that drifts across a threshold while the rings are held then moves its tap just after the clear, before either ring starts, where the capture cannot see it and the lap counter still counts it.

Tap edges that are already inside the buffers when the rings stop still arrive after DONE, because a tap buffer takes about 0.3 ns at tt and 0.6 to 0.9 ns at ss_cold from the mid-swing of a ring node to its tap line. The row `taps_quiet_at_capture` therefore judges the time from the last tap edge to the rising CLK, with the later edge at its latest.

## Attempts

Every attempt was run with `signoff sim` of the convert bench with the late placement at tt and ss_cold, and attempts 4 and 5 at ff_hot as well. Attempts 5 and 6 also ran through a clean-clone CI run each.

1. A hold for each ring from its own ENB and RSTB, with small drivers. Every frame read VALID, but HOLD took about 300 ps to rise at ss_cold, so taps still moved up to 856 ps after DONE there, and the supply row read 804.2 uA at tt. Split by block in a diagnostic deck, the hold drivers and their nets drew 14.8 uA, and the tap buffers 4.9 uA less than before because no stack conducts while a node holds mid-rail.
2. The same with stronger drivers and one load cap less in the window timer (10.24 Y taps at ss_cold). The supply row read 798.4 uA, but the linearity at ss_cold rose to 4.94 LSB. The hold released each ring's taps only about 0.2 ns after that ring started, so the first tap edges of a frame waited and the effective window lost most of a tap.
3. One hold for both rings from DONE and RSTB, released at the clear. Linearity was back to 0.92 LSB at tt and 1.20 LSB at ss_cold, and the last tap edge came at most 785 ps after DONE at ss_cold, but the supply row read 804.5 uA.
4. As attempt 3 with smaller headers and footers (1.0 and 0.5 um), smaller hold drivers, the tap buffer's second stage at 2.4/1.2 um in place of 3/1.5 um and the complement stage's pass gate at 2.4 um in place of 3 um. The supply row read 797.6 uA at tt and every frame read VALID at tt and ss_cold, but at ff_hot T = +0.455 ns read VALID low (and the frame after it), and the saff bench found 6 stale decisions at ss_cold. The slower trigger moved XT against XTB there, and with the headers at 1.5 um the saff bench found none.
5. As attempt 3 (headers and footers 1.5 and 0.75 um) with the keeper fed from the tap buffer's first inverter in place of an inverter of its own, the second stage at 2/1 um and the pass gate at 2 um. The supply row read 790.1 uA at tt, every frame of the convert bench read VALID at the three corners, and the saff bench found no stale decision. In a clean-clone CI run, though, the offset bench lost the seventh of its eight conversions (and the eighth with it) under mismatch sample 5. This is the circuit kept.
6. As attempt 5 with the second stage at 2.4/1.2 um and the pass gate at 2.4 um. A partial rerun of that offset deck with these cells, made with ngspice outside signoff, converted the seventh frame, and the supply row read 794.0 uA at tt. In a clean-clone CI run, though, sample 5 lost the same frame again, and a tap edge came 0.12 ns before CLK rose at ss_cold, so attempt 5 was kept and the offset row is listed as open. A later run of the CI's own offset deck of attempt 5, also with ngspice outside signoff, converted every frame and differed from the CI run from the first conversion on, so such reruns of a mismatch deck do not reproduce signoff's runs, and that rerun of attempt 6 was no evidence.

A window timer with one load capacitor less was also tried with attempt 4's headers and footers and the former second stage. The supply row read 794.7 uA, but linearity at tt rose to 2.03 LSB, so the window was left as it was.

## Open

The offset bench's mismatch sample 5 loses one conversion with the kept circuit (see above), and its row is listed as open.

## Cost

In attempt 1 the hold drivers and their nets drew 14.8 uA at tt. The narrower second stage and pass gate of the kept circuit pay for it, and the supply row keeps about 10 uA of margin (see the README for the CI figure). The headers and footers add the same delay to every tap, which drops out of the code.
