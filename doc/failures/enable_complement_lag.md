# Complementary enables 46 ps apart

## What failed

The gate driver bench showed ENXB falling 46 ps after ENX rose (and ENYB after ENY). For those 46 ps every gated stage could pull down but not up, so the moment at which a ring restarts depended on whether its next transition was a rise or a fall.

## Cause

ENXB was made from the NAND output through two inverters and ENX through one.

## Fix

The ENX path now passes through a transmission gate, which takes the place of the extra inverter, and a weak cross-coupled pair pulls the two intermediate nodes together. The lag is 0.85 ps at typical (`driver` bench, `enb_lag_ps`).

## Run that showed it

`signoff sim signoff/tdc.toml driver --corner tt`, before and after the change.
