# Ring ratio of the drawn pair moves with temperature

## What failed

On the extracted pair the ratio error ρ spreads from −1,067 to +2,228 ppm over the three corners at −40, 27 and 125 C, against ±1,000 ppm for the rho row. The schematic with its former 4 fF wire estimates held −345 to +477 ppm.

| Corner | −40 C | 27 C | 125 C |
|---|---|---|---|
| ss_cold | −1,067 | −287 | +1,047 |
| tt | −552 | +813 | +2,228 |
| ff_hot | −1,047 | +356 | +1,626 |

Figures from `signoff sim signoff/tdc.toml rings --corner ss_cold,ff_hot,tt --samples 0` on the extracted pair with the present units (two on X, one on Y, gates 0.53/1.06 um, junction shares 0.42/0.84 um, three stubs).

## Cause

The drawn node carries about 26 fF of wiring besides the stubs of its units, a third of it coupling to other ring nodes, so wiring is about 40 % of the fixed load. A unit made of devices alone loses its share at ss and gains it at ff. Metal stubs in each unit take out most of that process spread, but the ratio still rises by about 2,000 to 2,900 ppm from −40 to 125 C at every corner. Neither the junction share nor VCTRL changed that trend, and more gate in the unit brings back the process spread. The units are therefore centred at ss_cold, where the resolution is judged, and the trend is left at tt and ff_hot.

## Attempts

1. Units of the schematic scaled by 1.5 to 1.63 with four on X and three on Y (the note on the extracted step): ρ centred at tt, but 47 ps of step at ss_cold and −1,434 to +2,262 ppm.
2. Two units on X and one on Y, with one to four metal 2 stubs in each unit beside the output spine. Over gate widths 0.55 to 1.56 um the spread between ss_cold and ff_hot at −40 C fell from 6,483 ppm (one stub as long as the output spine, gate 1.56 um) to 150 ppm (three stubs, gate 0.55 um), while the rise with temperature grew from −470 to +2,870 ppm at tt. In the first runs of this attempt the junction shares were tied to the supplies by a fault in the editing script, so those runs had units of gate and wire only.
3. With three stubs, the junction share tripled (0.5 to 1.5 um NMOS) and VCTRL at 0.3 V in place of 0 V. Each moved ρ as a whole (−22,000 and −400 ppm) and left the temperature trend within 300 ppm of where it was.

## What would close it

The temperature trend comes from the fixed part of the node, which the unit cannot copy with a capacitor of any kind tried here. A layout with less wiring on each node (shorter output and input spines, the header stack folded) would shrink the part that does not follow the devices. The rho row stays open with these figures.
