# Lap counters slower than the tap clock at the slow library

## What failed

The Johnson loops of the lap counters miss setup at the slow library corner (sky130_fd_sc_hd ss, 1.60 V, 100 C). The tap clocks have a 1.0 ns period, which is the fastest lap (ring Y at ff_hot and −40 C, 9 × 123.18 ps = 1.109 ns) with about 10 % of margin. The worst path in each counter runs from `johnson[3]` through the feedback inverter to `johnson[0]`.

| Netlist | Worst tap-domain setup slack |
|---|---|
| first decoder, placed, before repair | −0.84 ns |
| pipelined decoder, clock tree built, after the bounded setup repair | −1.4 ns |
| pipelined decoder, routed | −1.39 ns |

All are timed with the slow Liberty file alone, the first two with placement parasitics and the routed one with the extracted SPEF. At the fast library the loops meet the tap period (+0.18 ns routed). The sparse core of the second run lengthens the wires of `johnson[3]`, and the repair did not recover them.

## Cause

The loop cannot close with any flop of the library, even without wires or clock skew. The table gives the slack of an ideal four-flop Johnson ring (one inverter in the loop, ideal clock with 0.15 ns slew, 10 fF output load) at 1.0 ns with the 5 % derate and 0.05 ns of clock uncertainty, timed in OpenSTA with the slow Liberty file alone.

| Flop | Inverter | Slack |
|---|---|---|
| dfrtp_1 | inv_1 | −0.20 ns |
| dfrtp_2 | inv_1 | −0.17 ns |
| dfrtp_4 | inv_2 | −0.32 ns |
| dfxtp_2 (no reset, for comparison) | inv_1 | −0.11 ns |

A dfrtp_2 takes 0.75 ns from CLK to Q at this corner and needs 0.28 ns of setup, so the shortest loop is about 1.17 ns. That is longer than the fastest lap itself (1.109 ns), so removing the margin would not close it either. Every counter that advances once a lap needs such a loop, so a change of the counter's coding alone cannot recover it. In the placed design the fanout of `johnson[3]` (octet clock, phase decode, lap count) adds two buffers and about 0.6 ns more.

## Fix

No fix is in place, and the tap period is kept as the constraint states. The flow bounds its setup repair to 40 iterations so that it does not grind on these paths, and reports the tap-domain slack as its own figure (`flow.tap_setup_slack_ns`). Closing these paths needs a decision on how the tap domain is timed. The ring and the logic share one die, so the fastest lap (ff, −40 C) and the slowest logic (ss, 100 C) never occur together, but the constraint pairs them.

## Run that showed it

A `signoff sim` of the flow bench at tt (now `make flow`), whose final timing at the slow corner is in `build/flow/timing_slow.log`. The ideal loop was timed with `sta` on a four-flop netlist written for the purpose and not kept.
