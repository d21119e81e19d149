# Decoder row checks reject converter frames

## What failed

With the decoder's new row checks (a run of 4 or 5 ones in every row, the top stepping 0 or 1 tap between rows and staying put at most once), a clean-clone CI run of this branch read VALID low on real converter frames: the frame at T = +1.000 ns of the convert bench at tt (so its transfer-curve figures were withheld) and two of the eight conversions in three of the five offset samples. The logic bench, built from frames of the reference decode, met its row with 0 failures.

## Cause

Not traced yet. The frames of the transistor-level matrix break a rule that the frames built from the reference decode always keep. Which check fails, and on which row, can be read from the matrix outputs that the converter runs save.

## What would close it

Find the failing check on the saved matrix of those frames, and derive the rule from the Vernier geometry with the ratio error and the SAFF decisions near a tap, before any such check goes into the decoder.
