# Decoder longer than the read window

## What failed

The logic misses setup at the slow library corner (sky130_fd_sc_hd ss, 1.60 V, 100 C) with a 5 % derate. In the first decoder the worst paths ran from the matrix, SIGN, DONE and the lap counters straight through the decode into the CODE, VALID, OVR and M registers, and missed by more than 42 ns. The pipelined decoder captures the matrix, SIGN, DONE and the lap counts at the rising CLK and decodes them in the next frame. It still misses, on three kinds of path.

| Path | Start | End | Clock tree, after repair | Routed |
|---|---|---|---|---|
| decode stage | `decode.y_held[32]` (lap count of Y tap 4) | `decode.code[3]`, `decode.code[6]` | −3.86 ns | −3.98 ns |
| lap count into the capture flops | `g_tap[0].y_counter.octets[0]` | `decode.y_held[6]` | −2.22 ns | −2.27 ns |
| Johnson loop of a lap counter | `g_tap[0].y_counter.johnson[3]` | `g_tap[0].y_counter.johnson[0]` | −1.4 ns | −1.39 ns |

All are at the slow corner with the slow Liberty file alone, the clock-tree figures with placement parasitics and the routed ones with the extracted SPEF. At the fast corner the lap count still misses its window by 0.10 ns. The inputs into the capture flops meet theirs (`q[80]` to `decode.q_held[80]`, +1.41 ns routed), and hold is met at both corners.

## Cause

The inputs settle only at DONE. The later edge may arrive 4.5 ns before CLK rises, and at ss_cold it reaches REQY 0.15 ns later (`edge` bench) and DONE 3.14 ns after REQY (`driver` bench, worst of its mismatch samples). That leaves about 1.2 ns before CLK rises, and the constraint keeps 0.9 ns of it after a 0.3 ns margin. The lap counts share that bound, because the taps stop with DONE.

The decode stage takes 23.4 ns at the slow library against the 20 ns frame. Its longest path runs from a held lap count through the sum 9J − 8I modulo 2304, the offset of the best row and the saturation into CODE, a chain of about 48 cells, many of them adders.

The lap count of a counter reaches the capture flop through the tap clock tree (0.84 ns), the last Johnson flop, the octet flop it clocks (0.73 ns) and the subtraction in `lap_counter` (1.9 ns), which is far longer than the 0.9 ns read window. The Johnson loops are described in the lap counter note (Lap counters slower than the tap clock at the slow library).

## Fix

No fix is in place. The flow and its constraint keep the timing that the architecture states. Closing the logic needs a change of the RTL, for example:

- Split the decode into two register stages, with the sum 9J − 8I of the newest row in the first and the best offset, the difference and the saturation in the second. CODE then appears one frame later again.
- Capture the raw Johnson and octet states at the rising CLK and form the lap count (the octet correction and the phase) after the capture flops, so that only a flop and a wire cross the read window. The ripple from the tap through the last Johnson flop into the octet flops still has to settle within it.

## Runs that showed it

| Run | RTL | Setup | Hold | Tap-domain setup | Route violations |
|---|---|---|---|---|---|
| first flow run | combinational decode | −42.5 ns before routing | +0.08 ns | not reported | stopped in detailed routing |
| second run | pipelined decode | −3.86 ns after the clock tree | +0.67 ns | −1.4 ns | routed to 0, then stopped in the reroute after antenna repair (DRT-0218) |
| third run | pipelined decode | −3.98 ns routed (fast corner −0.10 ns) | +0.169 ns routed (slow corner +0.661 ns) | −1.39 ns routed (fast corner +0.18 ns) | 0 |

Each is a `signoff sim` of the flow bench at tt (now `make flow`, `sweeps/flow.toml`), which runs `flow/run_flow.py` through the stock ORFS flow on sky130hd with `flow/constraint.sdc`. The third run took 57 CPU-minutes (31.6 minutes on two cores), of which detailed routing took 43 and global routing 8. The second and third runs used the decoder as first pipelined. The later changes to its row checks have not been through the flow yet.
