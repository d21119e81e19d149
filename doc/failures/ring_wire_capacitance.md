# Drawn ring nodes carry four times the estimated wire

## What failed

The first extraction of the drawn ring pair gave 26 fF of wiring on every ring node and 54 fF on the node that returns from stage 8 to stage 0, where the schematic had estimated 4 fF. In the pair testbench at tt the slow tap interval rose from 154 ps (schematic without wire estimates) to 233 ps, and the ratio error moved from -0.84 % to +2.7 %.

## Cause

Every net of a stage column reached a band of tracks above the columns on a metal 2 spine, so the input and output spines ran the whole column height (about 40 um each) beside the enable spines. The hop to the next stage of the same ring spans two columns (22 um) on metal 3. The two return wires ran side by side over the whole row and coupled 14 fF between the rings.

## Fix

The hop and return tracks now lie over the taps in the middle of the column, the slots are ordered so that the input and output spines are shortest, the node spines have a free pitch on each side, and each return track lies outside its own ring's hop track. The wiring is now 15.2 to 15.8 fF a node and 37.7 fF on the return node. In the pair testbench at tt the slow tap interval is 203 ps and the ratio error +1.9 %.

The load units were sized for a 4 fF wire. They must be sized again against the extracted netlist, because the fixed part of each node grew by about 11 fF and the 9:8 ratio moved with it. The return node is 22 fF heavier than the others in both rings, which makes the taps that follow it uneven.

## Folded placement

The stage pairs now stand in the order 0, 8, 1, 7, 2, 6, 3, 5, 4 along the row, so every hop spans two stage pairs except 4 to 5 and 8 to 0, which span one. Those two hops are drawn as long as the others, with the extra length pointing to the nearer end of the row. At the two turns of the fold the hops of consecutive stages run side by side for two columns, and consecutive stages switch against each other, so the three node tracks of a ring are ordered to keep those hops off neighbouring tracks. That cut their coupling from 3.2 fF to 1.9 fF. The wiring is now 17.6 to 18.4 fF on every node of X and 16.8 to 17.9 fF on Y, with no return node. In the pair testbench at tt the nine tap intervals of a ring now lie within 0.9 % of each other, where the return node had spread them by 13 % (X) and 15 % (Y). The folded hop is about twice as long as the old one, so the mean over a ring stayed near 18 fF. About 13 fF of each node lies in the stage itself (its two spines, the drain contacts and the load gates, measured with the hop tracks cut), so a folded node, whose hop is about 36 um long, can only come under 15 fF if the stage wiring gets smaller.

## Run that showed it

`signoff sim signoff/gro_pair.toml pair --corner tt`, with and without `--schematic`, and the capacitors of build/extracted/gro_pair.spice summed per node. The tap intervals are the mean times from each tap's rising crossing at half the supply to the next tap's, over the laps after the first 2 ns of the pair testbench's rings.txt.
