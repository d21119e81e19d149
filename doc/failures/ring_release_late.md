# Rings released late at ss_cold

## What failed

With the rebuilt gate driver and the drawn pair, the convert bench at ss_cold read -14 for every STOP-first interval beyond about 0.5 ns (T = -0.636, -0.818 and -1.000 ns), so monotonic and linearity missed there (0 codes, fit error 6.1 LSB, CI run of this tree). tt and ff_hot converted (fit errors 0.85 and 0.98 LSB).

## Cause

The rebuilt driver releases the rings through three stages after the armed signal: the run NMOS stack pulls runb down, hb rises through a 2 um PMOS, and halt falls through a 4 um NMOS that drives about 110 fF of gates. At ss_cold the driver is armed 1.47 ns after CLK falls and halt falls 0.32 ns later. A request 1.5 ns after CLK falls, which the timing rule allows, therefore raised ENX only at 1.97 ns, so ring X started late by the same time in every such frame. The driver bench places its requests 2.5 ns after CLK falls and never saw it.

## Attempt

Wider release devices (3.8 um stack, 6 um hb PMOS, 12 um halt NMOS and run PMOS) and a clear delay with smaller MOS loads armed the rings 1.01 ns after CLK falls at ss_cold and 0.63 ns at tt, and a request at 1.5 ns then raised ENX 140 ps later, as a later one does (driver bench with its requests moved to 1.5 ns). In the converter, however, the offset samples read +10 to +16 LSB at tt and one convert run lost ring X in a frame. The driver is then armed before the edge-order detector's clear has ended (0.52 ns at tt), so a request edge at the end of the clear can start a ring; this is the likely cause, and it is not proven. That change is not in the tree.

## Cause of the failed attempt

A probe deck of the detector, the driver and the extracted pair (two frames, the second with STOP 1.5 ns after CLK falls, `signoff sim` at tt and ss_cold) showed where the time goes. The detector cleared REQX only 0.92 ns after CLK falls at tt and 1.33 ns at ss_cold: its clear pulse ends at 0.52 and 0.80 ns, and then qs falls through a 1 um NMOS, reqxb rises through a stack of two 2 um PMOS (0.35 ns at ss_cold) and REQX falls through a 1 um NMOS. The faster driver of the attempt released the rings at about 0.77 ns at tt, while REQX of the frame before still stood, so ring X ran for about 150 ps before the frame began. That is the +10 to +16 LSB of the offset runs. Releasing after REQX falls would leave only 0.33 ns at ss_cold between the cleared request and a request 1.5 ns after CLK falls.

## Fix

The detector now clears its records from DONE on, and not only in the clear pulse after CLK falls (rclr = clr | DONE). REQX and REQY then fall about a nanosecond after the rings are halted, long before the next frame, and the gate driver is armed as soon as CLK falls: armed is CLK inverted, and the rings are released once the clear pulse has reset DONE. In the same probe the halt net fell 0.79 ns after CLK falls at tt and 1.12 ns at ss_cold, and a STOP 1.5 ns after CLK falls raised ENX 80 and 130 ps after REQX, as a later edge does.

Two faults came with the change and were mended before it went in:

- The first convert run at ss_cold stopped with "too few taps in a run": at power-up REQX can stand, no DONE had cleared it, and the early release let ring X run for 0.9 ns in the first frame. The gate driver's reset now sets DONE, so the detector clears any request that came up with the supply before the first release. That frame only primes the counters.
- With the records cleared at DONE, the precharge devices on the middle nodes of the detector's stacks took those nodes to VDD, where before they had lost to the records and left the nodes at -0.28 V and VDD - Vt. The coincident-edge tail then grew from 0.24 to 3.24 ps at T = 50 ps at tt (7.1 ps at ss_cold). A precharge only during the pulse (3.20 ps) and one through NMOS to VDD - Vt (2.70 ps) did not restore it; the precharge devices are gone, and the nodes start every frame from the levels that the records leave at DONE (see the note on the edge-order detector).

The driver bench now places REQX 1.5 ns after CLK falls, so its start-skew rows would show a release still under way. The edge bench starts as a frame ends, with both records set and DONE high, so its first frame begins from the same cleared state as every later one.

## Runs that showed it

The probe decks above; `signoff sim signoff/tdc.toml convert --corner ss_cold` before the reset change (stopped) and after it (codes -27 to +27 in steps of 4 and 5, fit error 0.475 LSB, on a detector that still had its precharge); `signoff sim signoff/tdc.toml edge` at tt, ss_cold and ff_hot for each detector variant. The figures of the tree are those of its CI run in the README.
