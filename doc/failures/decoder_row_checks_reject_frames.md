# Decoder row checks reject converter frames

## What failed

With the decoder's row checks (a run of 4 or 5 ones in every row, the top stepping 0 or 1 tap between rows and staying put at most once), a clean-clone CI run read VALID low on real converter frames: the frame at T = +1.000 ns of the convert bench at tt, so its transfer-curve figures were withheld, and two of the eight conversions in three of the five offset samples. The logic bench, built from frames of the reference decode, met its row with 0 failures.

## Cause

The matrix and the tap waveforms of the second convert run at tt were printed as the decoder captures them (`tests/cases/converter_frames.txt`). Every row holds 4 or 5 ones and every top steps 0 or 1 tap. The frame at T = +1.000 ns fails only the rule of one stay: its top stays put on the first step and on the last step.

| Row (oldest first) | Y tap | Top | X tap after the top, after the Y tap |
|---|---|---|---|
| 7 | 4490 ps | 8 | tap 8, 41.7 ps later, counted |
| 8 | 4684 ps | 8 | tap 0, 62.5 ps later |
| 0 to 5 | 193 ps apart | 0 to 5 | |
| 6 (newest) | 6084 ps | 5 | tap 6, 194 ps later |

Two effects of the transistor-level converter cause the extra stays.

- The SAFFs do not all sample at the same instant. Over the run an X tap that rose up to 29 ps after the Y tap was counted and one 37 ps after it was not, except SAFF (row 7, X tap 8), which counted a tap 41.7 ps late. An X tap near that threshold at the oldest row is counted early, and the first step then stays.
- The newest Y tap races the gating of both rings. It came 250 ps after the previous Y tap instead of 193 ps, while ring X was already held (its next tap completed 454 ps after the one before). The newest row then sees no new X tap, and the last step stays.

Neither effect moves M. An early count at the oldest row lowers only that row's value, and the late newest row repeats the top of the row before it, 8 steps lower. The best row lies between them.

## Fix

The decoder and the reference decode now allow a stay on the first and on the last step in addition to the one stay of the Vernier geometry. They still drop VALID when a row's run is not 4 or 5 ones, when any top steps back or leaps 2 or more taps, or when more than one of the six inner steps stays. Every frame of the reference model passes these checks, because an ideal frame has at most one stay.

The stale top bit of the frame of M = 3 (newest row's X tap 7 set, previous M 2290) still leaps 2 taps into the newest row and is caught. A stale 1 still passes when the last step would have stayed, as before (10.3 % of 20,000 random frames, seed 2304, each with M one step high).

## Runs that showed it

`signoff sim signoff/tdc.toml convert --corner tt --samples 0` on a scratch copy that runs only the second convert run and prints the matrix at every CLK rise. With the old checks the frame at T = +1.000 ns read VALID low (516 s of CPU). The decoder tests `test_reference_accepts_converter_frames`, `test_last_converter_frame_stays_at_both_ends` and `test_decoder_converter_frames` hold these frames, and the directed case `converter_frames` puts them on the logic bench.
