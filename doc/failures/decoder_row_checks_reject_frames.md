# Decoder row checks reject converter frames

## What failed

With the decoder's row checks (a run of 4 or 5 ones in every row, the top stepping 0 or 1 tap between rows and staying put at most once), a clean-clone CI run read VALID low on real converter frames: the frame at T = +1.000 ns of the convert bench at tt, so its transfer-curve figures were withheld, and two of the eight conversions in three of the five offset samples. The logic bench, built from frames of the reference decode, met its row with 0 failures.

## Cause

The matrix and the tap waveforms of the second convert run at tt and of the offset runs of mismatch samples 1 and 2 were printed as the decoder captures them (`tests/cases/converter_frames.txt`). Every row holds 4 or 5 ones. The tops break the rule of one stay in three ways, and none of them moves M by more than the one step that a near decision always can.

- The SAFFs do not all sample at the same instant. Over the convert run an X tap that rose up to 29 ps after the Y tap was counted and one 37 ps after it was not, except at SAFF (row 7, X tap 8), which counted a tap 41.7 ps late. An X tap near that threshold at the oldest row is counted early, and the first step then stays.
- The newest Y tap races the gating of both rings. At T = +1.000 ns it came 250 ps after the previous Y tap instead of 193 ps, while ring X was already held (its next tap completed 454 ps after the one before). The newest row then sees no new X tap, and the last step stays.
- Under mismatch the two rows beside the catch-up can both be off by one tap, in opposite directions. In the first conversion of offset sample 2 the steps from the oldest row read 1, 1, 0, 2, 0, 1, 1, 1 instead of 1, 1, 1, 1, 0, 1, 1, 1.

| Run | Frame | Steps of the top, oldest row first | Old checks |
|---|---|---|---|
| convert, tt | T = +1.000 ns | 0, 1, 1, 1, 1, 1, 1, 0 | VALID low |
| offset, sample 2 | first at T = 0 | 1, 1, 0, 2, 0, 1, 1, 1 | VALID low, and low in the next frame, which only primes M |

## Fix

The decoder and the reference decode now accept what these effects give and nothing more. A row's run must be 4 or 5 ones. Every step is 0, 1 or 2 taps, and a step of 2 must follow a stay unless it is the first step. Among the six inner steps there may be one stay more than there are steps of 2. The first and the last step may stay in addition. Every frame of the reference model passes, because an ideal frame has steps of 0 or 1 with at most one stay.

These checks can no longer catch a stale top bit in the newest row when the step before it stayed, because the steps 0 and 2 that it leaves are the pattern of a real catch-up. The stale 1 of the frame of M = 3 (newest row's X tap 7 set, previous M 2290) is such a case. It reads VALID 1, CODE 19 and M 5, where CODE 17 and M 3 are right, and it stays in the decoder tests as an expected failure. Over 20,000 random frames (seed 2304) a stale 1 on every frame whose X ring advanced one tap after the newest Y tap goes undetected in 19.4 % of all frames, with M one step high (2,055 frames) or two steps high (1,833 frames). A stale 1 after two advancing steps is still caught.

## Runs that showed it

`signoff sim signoff/tdc.toml convert --corner tt --samples 0` and `signoff sim signoff/tdc.toml offset --corner tt --samples 2`, on a scratch copy that prints the matrix at every CLK rise and runs only the second convert run.

| Run | Checks | Frames read VALID high | CPU |
|---|---|---|---|
| convert, tt | old | 5 of 6 (T = +1.000 ns low) | 516 s |
| convert, tt | first and last stays allowed | 6 of 6, code +43 at T = +1.000 ns | 512 s |
| offset, sample 1 | first and last stays allowed | 8 of 8, offset 0.875 LSB | 570 s |
| offset, sample 2 | first and last stays allowed | 6 of 8 | 676 s |
| offset, sample 1 | as now | 8 of 8, offset 0.875 LSB | 603 s |
| offset, sample 2 | as now | 8 of 8, offset 1.375 LSB | 645 s |

The convert run was not repeated with the present checks, which accept every frame that the earlier ones did. The decoder tests `test_reference_accepts_converter_frames`, `test_reference_accepts_offset_frames` and `test_decoder_converter_frames` hold these frames, and the directed case `converter_frames` puts them on the logic bench.
