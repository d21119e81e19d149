# Edge-order detector spread under mismatch

## What failed

With the first-landing detector, eight fixed-seed mismatch samples at tt spread REQY - REQX - |T| at |T| = 0.5 ns by 8.55 ps sigma with START first and 8.89 ps with STOP first, against 0.6 ps. The detector drew 21.6 uA on the edge bench.

## Cause

Every stage between a pin and REQX or REQY lay in only one of the two paths, so its mismatch went straight into the interval. There were about fifteen such stages in each path (input buffers, flip-flop, the eight-stage delay that waits for the select, the transmission gate and two output inverters), most of them near minimum size with slow edges.

## Fix

The detector in the tree has no select path. Each pin clocks its own flip-flop directly, a wide inverter turns the record into a fast rising edge (qs, qp), reqxb is the NOR of the two and reqyb the NAND, and one wide inverter drives each of REQX and REQY. Each path holds four stages, so each can be sized by the kit's Vt coefficients (3.36 mV um for the nfet and 5.86 mV um for the pfet) at a small current. The arbiter now sets only SIGN.

A NOR and a NAND answer the first and the second edge with different devices, which would leave a systematic error that moves with the corner. Both gates are therefore built from the same nfet stacks of two. The record sits at the top of one stack and at the bottom of the other, an always-on nfet stands in for the other record in the NOR, and off dummies copy the branches of the other gate. The first edge of REQX then meets the devices and node states that the second edge of REQY meets. One minimum MOS load on REQX centres the remaining error of about 0.35 ps over the three corners.

A sensitivity run shifted the Vt of each device by 10 mV in turn. It showed that a Vt error moves each stage mostly through the slope of its input, and that the inverter after each record and the output inverters took the largest shares. These were widened until the predicted sigma was near 0.3 ps.

## Problems met on the way

| Problem | Cause | Fix |
|---|---|---|
| REQX and REQY stayed high from the second frame on | the 16 um qs inverter switched only near 1 V, and the 1.68 um reset pfet brought qbs to 0.95 V within the clear | reset pfet 3 um, qs nfet 1 um |
| error of -1.8 ps at T = -1 ns at ss_cold | ys was still precharging 0.73 ns after the clear when STOP came 1.5 ns after CLK fell, so the record pull-down was weak | precharge pfets of 2 um, series record device of 4 um |
| SIGN wrong at coincident edges at ss_cold | the balanced arbiter stayed metastable for 1.5 ns | minimum MOS load on gp as a tie-break |
| error from -0.3 to +1.9 ps that grew with \|T\| at ss_cold | the gate pull-ups of 0.84 um recovered slowly after the first record disturbed reqyb | gate pfets of 2 um |
| first frame 0.85 ps off the others | the middle node of a stack floated until the first record connected it to reqyb, and took its charge from there | middle nodes precharged during the clear |

## Design points

Figures are from the edge bench at tt with 8 samples where a sigma is given. Points marked scratch were run on a shortened copy of the bench deck (four to six frames, the same seeds 1 to 8), and their current is taken over a different frame from that of the bench.

| Design | Sigma, START first | Sigma, STOP first | Current | edge_skew tt, ss_cold, ff_hot |
|---|---|---|---|---|
| first landing, delay line and multiplexers | 8.55 ps | 8.89 ps | 21.6 uA | 0.37 ps at tt |
| NOR and NAND of the records, small devices (scratch) | 0.90 ps | 0.94 ps | 21.3 uA | 2.2 ps at tt (scratch) |
| as above with wide clock, inverter and output devices (scratch) | 0.31 ps | 0.40 ps | 32.9 uA | 2.2 ps at ss_cold with a SIGN error, 0.51 ps at ff_hot |
| stronger pull-ups, tie-break and REQX load | 0.49 ps | 0.40 ps | 32.2 uA | 0.83, 0.87 (scratch), 0.67 ps (scratch) |
| middle nodes precharged (in the tree) | 0.49 ps | 0.40 ps | 36.6 uA | 0.25, 0.67, 0.57 ps |

The design in the tree meets all four rows at 15.0 uA above the first landing, within the 25 uA allowed. It draws 30.9 uA at ss_cold and 50.4 uA at ff_hot.

## Coincident edges

The NOR speeds up and the NAND slows down when both records rise together, so REQY - REQX does not fall to zero with |T|. At tt it reads 19.2 ps at T = 0, 14.9 ps more than |T| at 5 ps, 11.5 ps at 10 ps, 6.1 ps at 20 ps, 2.3 ps at 30 ps and 0.4 ps at 50 ps (25 ps at T = 0 at ss_cold, 16 ps at ff_hot). REQX and REQY still rise once each, and REQY - REQX still rises with |T|. The first-landing multiplexers gave 0 ps at T = 0. Intervals within about 20 ps of zero therefore read about one step away from zero, with the sign that the arbiter settles on. This moves the zero-interval offset of the converter by about one step, while the 9 ps sigma that the first landing added to each sample's offset is gone. The offset bench at tt read +1.125 LSB without mismatch (SIGN low, as the tie-break sets it) and +0.625, +1.625, -1.500, +1.000 and +1.875 LSB on its five mismatch samples, against +1.125, -2.000, +0.625, +1.750 and +1.750 LSB with the first-landing detector. The row still holds, with 0.125 LSB to spare. The convert bench has not been run with this detector.

A variant that shares the always-on device between the two records in the NOR halved the error at T = 0 (10.6 ps) but left -1.5 ps at |T| = 50 ps and -1.0 ps at 100 ps at tt, because the first record then disturbs reqyb for longer. It is not in the tree.

## Crossed corners

The edge bench at the eight corners of `make crossed` met edge_skew at seven of them (0.20 to 0.67 ps) with no SIGN error. At ss_hot (ss, 1.62 V, 125 C) it read 1.51 ps, at T = -0.05 and +0.05 ns, against the row's 1 ps. This is the tail of the coincident-edge error above, which reaches 50 ps where the edges are slowest. The first landing read 0.29 to 0.75 ps over the eight corners. Faster qs edges (a 24 um inverter pfet) were tried once, and at ss_hot they made REQY - REQX move by up to 3 ps with |T|, so they are not in the tree.

## Loaded by the gate driver

The bench loaded REQX and REQY with two 1 um inverters while the detector was designed. The rebuilt gate driver takes each request on a 6/12 um inverter, and with that as the bench's load the edge_skew row reads 0.24 ps at tt, 0.47 ps at ff_hot and 1.69 ps at ss_cold, where the frames at T = -0.05 and +0.05 ns carry the tail of the coincident-edge error. Output PMOS twice as wide (24 um) made it 3.36 ps. The spread rows still hold with the real load (0.50 ps with START first and 0.43 ps with STOP first, 8 samples at tt). The edge_skew row is open.

## Runs that showed it

`signoff sim signoff/tdc.toml edge --corner tt --samples 8` before and after, `signoff sim signoff/tdc.toml edge --corner ss_cold --samples 0` and the same at ff_hot for each design point, `signoff sim sweeps/crossed.toml edge` at each crossed corner, `signoff sim signoff/tdc.toml offset --corner tt` with 0 and with 5 samples, and the deck that `signoff sim` wrote for each corner, rerun with ngspice on candidate netlists, including one run per device with its gate offset by 10 mV.

## Records cleared at DONE

The records are now cleared from DONE until the clear pulse after CLK falls has ended, so that the gate driver can release the rings soon after CLK falls (see the note on the late release). The precharge devices on the middle nodes of the stacks had lost to the records during the short clear pulse: at the edges of each frame the nodes behind a record sat at -0.28 V and those behind an always-on device at VDD - Vt (1.16 V at tt), read from the edge bench's waveforms. With the longer clear they reached VDD, and the coincident-edge tail at T = 50 ps grew from 0.24 to 3.24 ps at tt and from 1.69 to 7.13 ps at ss_cold, with 28 ps at T = 0. The devices are gone; at DONE both records are high, so every frame starts from the levels above.

| Variant (edge bench, one run each, no mismatch) | edge_skew tt | ss_cold | ff_hot |
|---|---|---|---|
| landed detector, clear pulse only | 0.24 ps | 1.69 ps | 0.47 ps |
| clear at DONE, PMOS precharge to VDD | 3.24 ps | 7.13 ps | no figure (bench window) |
| clear at DONE, precharge only in the pulse | 3.20 ps | 7.06 ps | not run |
| clear at DONE, NMOS precharge to VDD - Vt | 2.70 ps | 5.31 ps | not run |
| clear at DONE, no precharge | 0.32 ps | 1.67 ps | 0.49 ps |
| as above, REQX centring load 0.84 um | 0.57 ps | 1.37 ps | 0.65 ps |
| as above, REQX centring load 1.26 um (in the tree) | 0.83 ps | 1.07 ps | 0.90 ps |

The last three rows were run after the edge bench began as a frame ends (both records set and DONE high at the start), so that its first frame starts from the same state as the others; before that change the first frame read -0.90 ps at ss_cold. The centring load on REQX moves REQY - REQX down at every |T|, while the tail at T = 50 ps falls only 0.3 ps for each 0.42 um, so the largest figure at tt and ff_hot rises as that at ss_cold falls, and no width brings all three within 1 ps. These are the three recorded attempts on the edge_skew row at ss_cold since the driver's input stage became its load: a 24 um output PMOS (3.36 ps), and the centring load at 0.84 and at 1.26 um.

## Spread drawn anew

With the records cleared at DONE the START-first row read 0.89 ps over its 8 samples at tt (STOP first 0.54 ps), against 0.50 and 0.43 ps before. The samples draw each device's mismatch in the order in which the devices are listed, and the change removed eight devices and added two, so every later device drew new values. Runs of 24 samples at tt:

| Detector | START first | STOP first |
|---|---|---|
| landed detector | 0.46 ps | 0.59 ps |
| records cleared at DONE, devices in the earlier order (scratch copy: the two new devices listed last, eight off dummies in place of the precharge devices) | 0.45 ps | 0.59 ps |
| records cleared at DONE, as in the tree | 0.69 ps | 0.49 ps |

So the circuit's spread did not change; the draw did, and the design sits near the 0.6 ps limit in whichever order its draw is worse. One run for each device of the record and request paths with a 10 mV gate offset (edge bench at tt, no mismatch) gives the share of each: the START and STOP clock devices (0.29 ps per 10 mV), the record inverters' PMOS (0.37 ps), the REQX and REQY output PMOS (0.39 ps), the first-switching devices of the NOR and NAND stacks (0.15 to 0.20 ps each) and the series clock switches (0.10 ps). Weighted by the inverse square root of each device's area, no device carries more than about a tenth of the variance, so a spread well below 0.6 ps in both orders needs about twice the gate area of all of them, and with it, estimated from the detector's 38.9 uA, about 15 uA more, where the supply row has 7 uA left. The row is listed in the pending file.
