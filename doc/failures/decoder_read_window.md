# Decoder longer than the read window

## What failed

The routed logic misses setup by tens of nanoseconds at the slow library corner (sky130_fd_sc_hd ss, 1.60 V, 100 C) with a 5 % derate. The worst paths run from the matrix, SIGN, DONE and the lap counters through the decoder into the CODE, VALID, OVR and M registers. After global routing the worst setup slack was -45.54 ns and the worst hold slack +0.118 ns. The run was stopped by the bench's 20-minute limit during detailed routing, so no routed figure exists yet.

## Cause

The decoder forms M, the difference against the last frame and the saturated code in one combinational stage between the inputs and the registers clocked by the rising edge of CLK. The inputs settle only at DONE. The later edge may arrive 4.5 ns before CLK rises, and at ss_cold it reaches REQY 0.15 ns later (`edge` bench) and DONE 3.14 ns after REQY (`driver` bench, worst of its mismatch samples). That leaves about 1.2 ns before CLK rises, and the constraint keeps 0.9 ns of it after a 0.3 ns margin.

The decoder's longest path from the synthesized netlist is about 46 ns at the slow library before placement. It holds long carry chains (the multiplications by 9 and 8, the sums modulo 2304 and the difference), the nine-row maximum, and wide fanout from the selected row. That is more than the whole 20 ns frame, so moving the read edge alone cannot close it.

## Fix

No fix is in place. The flow and its constraint keep the timing that the architecture states. Closing the logic needs a change of the decoder, for example:

- Capture the matrix, SIGN, DONE and the counter states in registers on the rising edge of CLK. Only short paths then cross the read window.
- Split the decode into register stages within the frames that follow, and shorten the arithmetic (the products by 9 and 8 as shift and add, the maximum as a tree of offsets), so that each stage fits in 20 ns at the slow library.

CODE, VALID and OVR then appear one or more frames later, and the converter benches must expect that latency.

## Run that showed it

`signoff sim signoff/tdc.toml flow --corner tt`, which runs `flow/run_flow.py` through the stock ORFS flow on sky130hd with `flow/constraint.sdc`.
