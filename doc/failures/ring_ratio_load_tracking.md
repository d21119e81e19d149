# Ring ratio drifted with temperature, process and supply

## What failed

The rings testbench gave ρ = −972 ppm at tt, −40 C and +1,238 ppm at tt, 125 C against 1 ppm at 27 C, and the limit is ±1,000 ppm at every corner and temperature.

## Cause

The load units were NMOS gates with source and drain at VCTRL (0 V). They take charge only above their threshold, so their capacitance over a swing follows the NMOS threshold and the supply. The fixed part of each node (the next inverter's gates, the drain junctions, the tap buffer and the wire) varies much less. Because the fixed part is 56 % of an X node, ρ moves by 0.069 times any relative change between the two.

## Fix

A load unit is now a small copy of the fixed part: an NMOS gate with source and drain at VCTRL, a PMOS gate of twice the width with source and drain at VDD, and an NMOS and a PMOS junction share whose source and drain both sit on the node, so that no channel current flows while a ring holds. X carries four units and Y three. The junction share trades the slow corner against the fast one. With a 0.42 um NMOS share ρ at ss, −40 C sat 1,190 ppm above ff, −40 C, and with 0.65 um it sat 850 ppm below. The chosen share (0.5 um NMOS for a 1.56 um NMOS gate) holds ρ between −345 ppm (ff_hot, −40 C) and +477 ppm (ff_hot, 125 C) over tt, ss_cold and ff_hot at −40, 27 and 125 C, with the step between 11.8 and 27.9 ps.

## Run that showed it

`signoff sim signoff/tdc.toml rings --corner tt,ss_cold,ff_hot --samples 0`, read by `benches/ring_measure.py rings`.
