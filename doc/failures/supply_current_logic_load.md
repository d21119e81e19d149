# Supply current over the limit with the logic's pins on the core outputs

## What failed

The convert bench used to load every core output with one small inverter (PMOS 1 um, NMOS 0.65 um), and the supply row read 793.8 uA at tt in the CI run of 4421e70. The logic hangs more on the core than that. Each tap line clocks the four Johnson flip-flops of its lap counter, and the decoder captures every matrix output, SIGN and DONE in a flip-flop. With those pins on the lines (sky130_fd_sc_hd__dfrtp_1 at tt, 1.788 fF for a clock pin and 1.977 fF for a D pin) and 15 fF of wire on each tap line and 10 fF on every other output, the convert bench read 850.4 uA at tt against the 800 uA limit.

## Cause

The core met the row by less than 1 % and only with the lighter load, while part of the current went where nothing read it. The complement stage of every ring Y tap buffer drove a 21.6 um dummy gate and 15 fF of wire. Those loads were there because the complement stage hung on the node that also drives the true output, so a ring Y buffer needed the same complement load as a ring X buffer to keep the delay of its true output.

## Fix

Two changes were run at tt with the new load.

1. The dummy gates and wire capacitors on the ring Y complement outputs were removed, and the complement stage was kept for its load on the shared node. The row read 812.4 uA, still over the limit.
2. The trigger output now drives the complement stage through an inverter of its own (XMA3 and XMA4 in `spice/tap_buffer.spice`), and the pass gate and output inverter of the complement are a cell of their own (`spice/tap_complement.spice`) that only ring X carries. The tap buffer is the same cell in both rings, so the ring Y clock lines and the ring X data lines keep matched paths by construction, and the trigger still drives 2 um of PMOS and 1 um of NMOS gate, so the ring nodes see the load they saw before. The row read 789.3 uA.

The second change is kept. The true output keeps its delay at tt (321 ps from mid-swing of a 120 ps ramp on the ring node to mid-swing of OUT, against 320 ps before). For a rising tap, the crossing of OUT and OUTB of a ring X buffer now lies within 2.3 ps of the rising OUT of a ring Y buffer at tt, ss_cold and ff_hot, where it lay from -8.8 to +3.6 ps before. For a falling tap it lies 1 to 17 ps later, where it lay -12 to +34 ps before. These delays come from a deck of one old buffer and the new X and Y buffers side by side, each on its matrix line and the logic's load, run while designing and not kept.

The flip-flop bench, which drives its clock and data from tap buffers, still finds no stale decision. Its slowest case near the sampling instant now resolves in 330 ps at tt, 472 ps at ss_cold and 251 ps at ff_hot, against 246, 686 and 195 ps with the former buffer.

## Runs that showed it

`signoff sim signoff/tdc.toml convert --corner tt` with the new load on the former circuit (850.4 uA), after the first change (812.4 uA) and after the second (789.3 uA), and `signoff sim signoff/tdc.toml saff --corner tt,ss_cold,ff_hot` before and after the second change.
