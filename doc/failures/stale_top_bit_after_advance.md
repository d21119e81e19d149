# Stale top bit missed after ring X advanced

## What failed

A stale 1 on the tap after the newest row's top went undetected when ring X advanced one tap after the newest Y tap. In the frame of M = 3 from the decoder tests (newest row on Y tap 5, top on X tap 6), a stale 1 on X tap 7 after a frame of M = 2290 gave VALID 1, CODE 19 and M 5, where VALID low or CODE 17 is right. The reference decode gave the same outputs, so the decoder tests passed.

## Cause

The decoder compared only the newest row's top with the X counters. When X tap 7 rose between the newest Y tap and the stop, its counter had already moved on, so the stale top read the same absolute index as the counters. About 44 % of random frames have this one-tap advance.

## Fix

The decoder and the reference decode drop VALID unless every row holds a run of 4 or 5 ones and, from the oldest row to the newest, each top steps 0 or 1 tap forward with at most one step of 0. A node is high for 4 to 5 tap intervals, and ring X gains 8/9 of a tap at every Y tap, so an ideal frame always passes. In the frame above the stale top steps 2 taps past the previous row, and VALID goes low.

A stale 1 still passes when the previous row was the catch-up, because the frame is then the same as one in which X tap 7 rose less than one step earlier. Over 20,000 random frames (seed 2304), 44.4 % advanced one tap and a stale 1 on each of them was missed in 10.3 % of all frames, every one with M exactly one step high. That error enters two successive codes with opposite signs, like the quantization error.

## Test that showed it

`tests/test_decoder.py`, cases `test_decoder_stale_top_bit_after_an_advance` and `test_reference_stale_top_bits_left_blind`. The frame is also in the directed cases of the logic bench (`stale_advanced`).
