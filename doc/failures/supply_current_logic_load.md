# Supply current over the limit with the logic's pins on the core outputs

## What failed

The convert bench used to load every core output with one small inverter (PMOS 1 um, NMOS 0.65 um), and the supply row read 793.8 uA at tt in the CI run of 4421e70. The logic hangs more on the core than that. Each tap line clocks the four Johnson flip-flops of its lap counter, and the decoder captures every matrix output, SIGN and DONE in a flip-flop. With those pins on the lines (sky130_fd_sc_hd__dfrtp_1 at tt, 1.788 fF for a clock pin and 1.977 fF for a D pin) and 15 fF of wire on each tap line and 10 fF on every other output, the convert bench read 850.4 uA at tt against the 800 uA limit.

## Cause

The core met the row by less than 1 % and only with the lighter load, while part of the current went where nothing read it. The complement stage of every ring Y tap buffer drove a 21.6 um dummy gate and 15 fF of wire. Those loads were there because the complement stage hung on the node that also drives the true output, so a ring Y buffer needed the same complement load as a ring X buffer to keep the delay of its true output.

## Fix

Two changes were run at tt with the new load.

1. The dummy gates and wire capacitors on the ring Y complement outputs were removed, and the complement stage was kept for its load on the shared node. The row read 812.4 uA, still over the limit.
2. The trigger output now drives the complement stage through an inverter of its own (XMA3 and XMA4 in `spice/tap_buffer.spice`), and the pass gate and output inverter of the complement are a cell of their own (`spice/tap_complement.spice`) that only ring X carries. The tap buffer is the same cell in both rings, and its trigger still drives 2 um of PMOS and 1 um of NMOS gate, so the ring nodes see the load they saw before. The row read 789.3 uA.

The second change is kept. The true output keeps its delay at tt (321 ps from mid-swing of a 120 ps ramp on the ring node to mid-swing of OUT, against 320 ps before). The clock and data paths are matched by sizing and not by construction. An open OUTN on ring Y leaves the Miller load of XMA3 and XMA4 on the trigger different from ring X, so with equal line loads a ring X OUT rises 2.6 to 3.2 ps before a ring Y OUT. With nine SAFF inputs, the matrix wire and the logic's load on each line, the crossing of XT and XTB for a rising tap lies 5.4 ps (tt), 5.4 ps (ss_cold) and 1.6 ps (ff_hot) before the rising YT, against 9.6, 0.6 and 11.7 ps with the former buffer. A constant offset of this kind drops out of the code, and the new one varies less over the corners. On a falling tap XT now falls before XTB rises, so both lines sit below mid-rail for 46 to 78 ps, where both sat high for 35 to 40 ps before. These figures come from decks of the two buffers side by side with real SAFF loads, run in an independent review of the change and not kept.

The flip-flop's slowest case near the sampling instant is slower with the new buffer, and the overlap is the likely reason. The saff bench now loads its clock and true data lines with the logic's four clock pins and 15 fF of wire as well, as the core does. It still finds no stale decision at any corner, and its slowest case resolves in 331 ps at tt, 880 ps at ss_cold and 242 ps at ff_hot (`signoff sim` of the saff bench at the three corners). With the former buffer and the same line loads it read 267, 476 and 198 ps, so the slowest decision at ss_cold takes almost twice as long. At ss_cold the converter keeps CK of a row high for about 1.4 ns, half a lap of ring Y, so that decision still settles while its clock is high, with less margin than before. Moving the rise of XTB ahead of the fall of XT may win this back, and has not been tried.

## Runs that showed it

`signoff sim signoff/tdc.toml convert --corner tt` with the new load on the former circuit (850.4 uA), after the first change (812.4 uA) and after the second (789.3 uA), and `signoff sim signoff/tdc.toml saff --corner tt,ss_cold,ff_hot` before and after the second change, both with the logic's load on the saff bench's lines.
