# Drawn enables carry thirteen times the estimated wire, the footer's twice the header's

## What failed

The first extraction of the drawn ring pair gave 136 fF of wiring on ENX and 139 fF on ENY, but only 73 fF on ENXB and 74 fF on ENYB, where the schematic had estimated 10 fF on each. The resets were as heavy (rst 120 fF, RSTB 96 fF). The gate drivers were sized for about 10 fF, and the header and footer of a stage must turn on and off together at the stop and the restart, so a heavy and unequal pair of enables adds to the phase slip of every stop.

## Cause

Every enable ran on metal 3 in the band above the row and reached its gates on a metal 2 spine. The footer gates lie at the middle of the NMOS half, so each ENX and ENY spine ran about 40 um down the column, 200 nm from the VCTRL and VSS spines (56 fF to VCTRL alone on ENX). The header spines were short. In the band the four enable tracks lay 400 nm apart over the whole row, so each enable also coupled about 21 fF to its neighbours.

## Fix

Each enable and reset now has its own metal 3 track over the columns, 1.5 um beyond the gates that it drives: ring X's on the side away from the middle taps, ring Y's on the side towards them. Every enable spine is then 1.5 um long, and each track spans only the columns that it feeds. The spines share lanes where they never overlap, and the resets and enables lie in lanes whose neighbours are empty over their length. Only VCTRL and the supplies stay in the bands above and below the row. The wiring is now 30.4 fF on ENX, 29.3 fF on ENXB, 28.3 fF on ENY, 28.5 fF on ENYB, 34.8 fF on rst and 31.6 fF on RSTB.

## Run that showed it

`signoff extract signoff/gro_pair.toml`, and the capacitors of build/extracted/gro_pair.spice summed per net.
