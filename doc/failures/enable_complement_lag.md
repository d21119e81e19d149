# Complementary enables 46 ps apart

## What failed

The gate driver bench showed ENXB falling 46 ps after ENX rose (and ENYB after ENY). For those 46 ps every gated stage could pull down but not up, so the moment at which a ring restarts depended on whether its next transition was a rise or a fall.

## Cause

ENXB was made from the NAND output through two inverters and ENX through one.

## Fix

The ENX path now passes through a transmission gate, which takes the place of the extra inverter, and a weak cross-coupled pair pulls the two intermediate nodes together. The lag was 0.85 ps at typical (`driver` bench, `enb_lag_ps`).

The gate driver has since been rebuilt around shared halt and run nets, and ENX and ENXB now come from a NOR and a NAND of the same depth, so the transmission gate and the cross-coupled pair are gone (see the note on the ring enables apart under mismatch). The driver bench still prints `enb_lag_ps` at every corner.

## Run that showed it

`signoff sim signoff/tdc.toml driver --corner tt`, before and after the change.
