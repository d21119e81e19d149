# Matrix supply left floating on a long instance line

## What failed

A nine-row test of saff_matrix, with its supply on a net named `vdd`, latched nothing. Every Q sat near 0.1 V and the internal nodes of every flip-flop stayed at 0 V, although each clock line toggled. The same flip-flop instantiated on its own, on the same net, worked.

## Cause

ngspice 45 rewrites a node name into a parameter reference when the node name equals a `.param` name and the X line carries more than 100 nodes. With `.param vdd` defined (the sign-off header always defines it), the supply node `vdd` of the 110-node saff_matrix line became a new, unconnected node `{vdd}`, as `listing e` shows. A line of 100 nodes is not touched. The case of the name does not matter, so a port named `VDD` inside another subcircuit is hit in the same way, and any other parameter name (a corner parameter, for example) can be hit too.

## Fix

Never give a node on an X line of more than 100 nodes the name of a parameter. saff_matrix (110 ports) and tdc_core are the only such lines. The net that feeds them must be named otherwise (for example `vdda`), and inside tdc_core the supply port must have a local name other than `VDD` (the port order stays as it is). The lines inside saff_matrix are short and safe.

## Run that showed it

`ngspice -b` on a scratch deck that drove the nine Y lines with pulses and held the nine X lines static, with the sign-off header's models and `.param vdd=1.8`. Renaming the supply net to `vdda` made every row read 111110000 as driven. A reduced deck of resistors showed the limit between 100 and 101 nodes.
