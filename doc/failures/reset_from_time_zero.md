# Lap counters not cleared by a reset held from time zero

## What failed

The first reset test in Icarus held RSTB low from time zero with CLK running and found all 12 bits of M unknown after RSTB rose.

## Cause

The lap counters clear on the falling edge of RSTB and are otherwise clocked only by their taps, which stay still during reset. A testbench variable that starts at 0 gives no falling edge, so the counters kept their unknown state. The decoder's registers cleared at the first rising CLK, because their reset is sampled there too. On silicon the clear is level-sensitive and this cannot happen.

## Fix

The reset testbench (`tests/logic/tb_reset.sv`) starts RSTB unknown, as at power-up, and drives it low 3 ns later, which gives the falling edge. No output bit is then unknown after RSTB.

## Run that showed it

`vvp` of `tests/logic/tb_reset.sv` with the first version of the testbench, before the logic bench was added to the sign-off.
