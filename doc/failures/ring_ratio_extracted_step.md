# Load units sized on the extracted pair push the step past 42 ps at ss

## What failed

With the schematic's load units (1.56/3.12 um gates, 0.5/1.0 um junction shares) the extracted pair gave ρ = +29,814 ppm at tt, 27 C in the rings testbench, where the schematic holds ρ between −345 and +477 ppm over the corners. The drawn nodes carry 21.1 to 22.7 fF of wiring, and the schematic holds none.

## Cause

With four units on X and three on Y, the 9:8 ratio needs a fixed part worth five units. The wiring makes the fixed part of each node worth about 7.8 units, so every unit must grow by about 1.6 times. The slow tap interval is then nine units, which is 1.8 times the fixed part, and the step is one ninth of it. The step therefore follows the fixed capacitance of a node, whatever the unit size.

## Attempts

All widths of a unit were scaled together, the same on X and Y. Figures are from the rings testbench of the converter configuration on the extracted pair.

| Scale | Unit (CN/CP/JN/JP, um) | ρ at tt, −40/27/125 C (ppm) | Step at tt, 27 C |
|---|---|---|---|
| 1.0 | 1.56/3.12/0.5/1.0 | +30,125 / +29,814 / +29,429 | 19.3 ps |
| 1.5 | 2.34/4.68/0.75/1.5 | +5,173 / +4,862 / +4,408 | 28.7 ps |
| 1.6 | 2.5/5.0/0.8/1.6 | +1,349 / +994 / +517 | 30.4 ps |
| 1.63 | 2.54/5.08/0.81/1.63 | +407 / +47 / −438 | 30.9 ps |

At the scale of 1.63 the node wiring rose to 22.7 to 24.6 fF. ff_hot gave −921, −981 and −1,434 ppm (step 20.0 to 25.1 ps). The rings testbench could not measure ss_cold, because its 8.5 ns window holds no whole lap of so slow a ring. The pair testbench gave a step of 47.3 ps and ρ = +2,262 ppm at ss_cold, against 30.9 ps and +82 ppm at tt and 25.2 ps and −1,757 ppm at ff_hot.

Centring ρ at tt thus breaks the step limit (42 ps) at ss_cold and leaves ρ outside ±1,000 ppm at ff_hot, 125 C and at ss_cold. The widths stay as in the schematic. To keep the step at ss_cold under 42 ps with ρ centred, the fixed part of each node must come down by about 13 %, which is about 17 fF of wiring instead of 22 to 24 fF, or the stages must be faster. The spread from ss_cold to ff_hot also shows that units made only of devices do not track a fixed part that is 40 % wire. A flat share of about 5 fF of wire in each unit would be needed, and it must come with a smaller fixed part.

## Run that showed it

`signoff sim signoff/tdc.toml rings --corner tt --samples 0` (and ff_hot, ss_cold) after `make layout` for each scale, and `signoff sim signoff/gro_pair.toml pair --corner tt,ss_cold,ff_hot`.
