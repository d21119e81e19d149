# Rings released late at ss_cold

## What failed

With the rebuilt gate driver and the drawn pair, the convert bench at ss_cold read -14 for every STOP-first interval beyond about 0.5 ns (T = -0.636, -0.818 and -1.000 ns), so monotonic and linearity missed there (0 codes, fit error 6.1 LSB, CI run of this tree). tt and ff_hot converted (fit errors 0.85 and 0.98 LSB).

## Cause

The rebuilt driver releases the rings through three stages after the armed signal: the run NMOS stack pulls runb down, hb rises through a 2 um PMOS, and halt falls through a 4 um NMOS that drives about 110 fF of gates. At ss_cold the driver is armed 1.47 ns after CLK falls and halt falls 0.32 ns later. A request 1.5 ns after CLK falls, which the timing rule allows, therefore raised ENX only at 1.97 ns, so ring X started late by the same time in every such frame. The driver bench places its requests 2.5 ns after CLK falls and never saw it.

## Attempt

Wider release devices (3.8 um stack, 6 um hb PMOS, 12 um halt NMOS and run PMOS) and a clear delay with smaller MOS loads armed the rings 1.01 ns after CLK falls at ss_cold and 0.63 ns at tt, and a request at 1.5 ns then raised ENX 140 ps later, as a later one does (driver bench with its requests moved to 1.5 ns). In the converter, however, the offset samples read +10 to +16 LSB at tt and one convert run lost ring X in a frame. The driver is then armed before the edge-order detector's clear has ended (0.52 ns at tt), so a request edge at the end of the clear can start a ring; this is the likely cause, and it is not proven. That change is not in the tree.

## What would close it

Release the rings in one strong stage from the armed signal, so that the release follows the clear of the detector by a fixed margin at every corner, and add a driver bench frame with its requests 1.5 ns after CLK falls.
