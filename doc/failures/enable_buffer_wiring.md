# Local enable buffers would not fit the row, and xhead carried more wire than xfoot

## What failed

The netlist with local gate-enable buffers stopped the layout script with KeyError 'ENX', because the buffers are devices outside the stage pattern and the one column beside the row had lanes for the resets only. Stacked in that column, the buffers of both rings needed 53 um of PMOS and 46 um of NMOS slots, where a stage column has 31 um and 20 um. A first drawing with one column a path still needed 23.3 um of NMOS slots, and the buffer nets in the bands made the cell 114 um tall. Its extraction gave 58.0 fF on xhead against 44.8 fF on xfoot (29 %), and 54.1 fF against 40.6 fF on ring Y.

## Cause

The header output inverter is 52/26 um and the footer's 22/11 um. Most of an output's own wiring lies in its drain fingers, whose local interconnect and metal 1 run beside the source fingers and the gate bars, so it grows with the width of the inverter (xh2 to xhead 4.3 fF, xf2 to xfoot 2.1 fF). The footer column also stood farther from the stages, so the xfoot track crossed the header column.

## Fix

Each path stands in a column of its own, ring X's at the left end of the row and ring Y's at the right end, the header column nearer the stages. The NMOS of the buffers are drawn in fingers of at most 1.8 um, so that a path's NMOS strips (19.2 um) fit beside the stage slots. The nets inside the buffers (xh1, xf1, xh2, xf2) run on short metal 3 tracks over their two columns, so only the enables, VCTRL and the supplies remain in the bands and the cell is 87.0 um tall. Each footer inverter is drawn with as many fingers as its header twin, and the footer's output NMOS stands at the outer tap, so the xfoot spine runs as far as the xhead spine.

The wiring is now 51.8 fF on xhead against 47.1 fF on xfoot (10.0 %), and 51.0 fF against 46.1 fF on ring Y (10.6 %), so the enable_wiring_balance row (10 %) is still missed on Y. What is left is the header inverter's own drain wiring.

Putting the output spine of each buffer column in the lane nearest VSS, away from its own input, took 1.5 to 2 fF off each inner net but gave 53.0 fF against 47.9 fF on ring X (10.6 %) and 50.6 fF against 46.3 fF on ring Y (9.3 %), so it was not kept.

The nets inside the buffers carry 24 to 35 fF each (xh1 24.6, xf1 25.0, xh2 33.0, xf2 29.4 fF), which the buffers were not sized for. On the footer path that is about twice the gate load of the next inverter. The slip testbench on the extracted pair shows how much the gating depends on it:

| Drawing | xhead / xfoot (fF) | Slip at tt, X / Y (steps) | Slip at ff_hot, X / Y (steps) |
|---|---|---|---|
| footer inverters with their own finger count | 51.8 / 44.5 | 0.61 / 5.59 | 0.86 / 0.78 |
| footer inverters with the header's finger count | 51.8 / 47.1 | 1.09 / 0.36 | 0.99 / 0.90 |

The schematic gives 0.18 steps at tt and 0.48 at ff_hot. The local buffers must be sized again against these wires, or drawn as one compact block with short inner nets, before the slip can be judged on the drawn pair.

## Run that showed it

`make layout`, `signoff extract signoff/gro_pair.toml` and `python3 benches/wiring_measure.py build/extracted/gro_pair.spice`, and `signoff sim signoff/tdc.toml slip --corner tt --samples 0` (and ff_hot) on the extracted pair.
