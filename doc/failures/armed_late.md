# Rings armed late after CLK falls

## What failed

The armed window of the gate driver opened 1.72 ns after CLK fell at typical. An earlier edge is allowed 1.5 ns after CLK falls and reaches REQX about 0.5 ns later, so at the slow corner the first ring would have started late and the code would have lost that time.

## Cause

The clear delay used three inverters with 0.6 um channels, each loaded by a 1 um by 1 um MOS capacitor.

## Fix

The channels are 0.3 um long. The armed window opens 0.91 ns after CLK falls at typical (`driver` bench, `armed_ns`), after the 0.27 ns clear pulse of the edge-order detector and before the earliest allowed edge.

## Run that showed it

A three-frame converter run at tt that saved the armed node of the gate driver.
