# Coincident conversions under mismatch lost to a late Y row

## What failed

With START and STOP coincident 3.0 ns after CLK falls, after a priming frame at T = 0, `signoff sim signoff/tdc.toml offset_late_start --corner tt --samples 8` on the circuit with the window timer (ring pair extracted, every other block from its schematic, the shipped logic in d_cosim) lost two of the eight conversions in each of samples 1, 2 and 5: one frame read VALID low, and the next one with it, because it only primes M. Without a mean of eight codes the offset row has no figure for those draws. Samples 3, 4, 6, 7 and 8 converted every frame (-1.125 to +1.375 LSB). The present placement (START 2.5 ns after CLK falls, priming at +0.3 ns) had lost the seventh conversion of sample 5 in the clean-clone CI run of the tap hold in the same way.

## Cause

Under mismatch the Y tap lines are not evenly spaced. In each lost frame the fourth row from the oldest counts one X tap more than its neighbours: its Y tap came about two steps late and caught an X tap that rose just after it. In the seventh conversion of sample 2, YT3 rose 235 ps after YT2 and 141 ps before YT4, where ring Y's taps of that frame came 190 ps apart on average (tap waveforms of the run below). The tops then step 0, 1, 2, 0, 1, 1, 1, 1 from the oldest row. The decoder's row checks accepted a step of 2 only right after a stay (the mirror pattern, 0 and 2, of a row that reads one tap less) or as the first step, so they rejected the frame.

## Fix

The row checks of the decoder and of the reference decode also accept a step of 2 that comes two steps after a stay and is followed by a stay (0, 1, 2, 0). The lap of ring Y before the oldest row counts as the stay before the second step. A Y tap late by up to about three steps can catch the next X tap only in the first rows after the catch-up, where that tap is near, so this is the pattern that a late row gives, and nothing else was opened.

The three lost frames, with the runs that hold them, are now in the recorded converter frames (`tests/cases/converter_frames.txt`, from the frames.txt that `benches/offset.py` writes), and the decoder tests and the logic bench decode them.

A rule that accepted every step of 2 followed by a stay was tried first, on the reference decode only. It also converts every recorded frame, but it passes 81.9 % of single rows moved a tap forward in random frames (31.9 % before), many with M 4 to 8 steps high. The rule kept passes 47.3 % (4,486 of 32,000 with M more than 3 steps high), as `test_reference_rows_a_tap_ahead_left_blind` prints, and the long_run case's row one tap ahead still reads VALID low. A stale top bit in the newest row passes in 19.4 % of 20,000 random frames, as before the change: the new clause needs a stay after the step of 2, and no step follows the newest row.

## Runs

| Run | Decoder | Result |
|---|---|---|
| `signoff sim ... offset_late_start --corner tt --samples 8` | former row checks | samples 1, 2, 5 lose two conversions each (conversions 4 and 5, 7 and 8, 2 and 3) |
| reference decode of the frames of that run | present row checks | every conversion valid; means +1.000, +1.125, -1.000, +1.375, +1.500, +0.375, -1.125, -1.000 LSB |
| `signoff sim signoff/tdc.toml offset offset_late_start --corner tt --samples 8` | present row checks | every conversion of both placements valid in all eight samples; offset -1.000 to +1.125 LSB with START 2.5 ns after CLK falls, -1.125 to +1.500 LSB with START 3.0 ns; 244 to 302 s of CPU a run |
