# REQ interval short by 36 ps when STOP came first

## What failed

The first edge_order netlist gave REQY - REQX within 0.5 ps of |T| whenever START came first, and 34 to 38 ps short of |T| whenever STOP came first, at every interval from 0.05 to 1.0 ns.

## Cause

When STOP comes first the arbiter must move the select of both multiplexers, and the select path (arbiter, select and its complement) took 220 ps from the STOP edge. The four-stage delay in front of the multiplexers took about the same time, so the STOP record reached a transmission gate that was still turning on, and REQX came late. When START comes first the select never moves, which is why only one sign was hit. With six stages the error fell to 1.8 ps, still one-sided: the complement of the select was still settling when the data arrived and slowed the last delay stage.

## Fix

The delay in front of the multiplexers has eight stages (about 0.25 ns) and the select inverters are three times as wide (2.52/1.26 um), so the select has settled well before either record arrives, with the select wires counted. The worst error is now 0.38 ps over both signs.

## Run that showed it

The edge bench (benches/edge.sp with benches/edge_measure.py) at tt, run by hand with ngspice on a scratch copy of the deck, and a 2 ps step rerun to separate the error from the simulator's own timing noise.
