* gated ring pair
.subckt gro_pair ENX ENXB ENY ENYB RSTB VCTRL
+ X0 X1 X2 X3 X4 X5 X6 X7 X8
+ Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8
+ VDD VSS

* reset inverter
XMRP rst RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten small preset gates
XMRN rst RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as MRP

* Port X<p> is tap p, ring node n<2p mod 9>, so stage k drives port <5k mod 9>.
* Both rings use the same stage and differ only in the number of load units. The fixed
* node capacitance (stage, next gate, tap buffer, wire) is worth about ten units, so eight
* units on X and six on Y give the 9:8 delay ratio.
* VCTRL is held at 0 V. The units then invert as early in the swing as they can, so their
* charge depends least on threshold and supply and tracks the fixed capacitance best. At
* 0.3 V the ratio moved three times as far from tt to ss, 1.62 V, -40 C.
* Each gating device shares an uncontacted diffusion with its input device, so the node
* between them carries only 0.105 um of diffusion per um of width. That node shares its
* charge with a held output through a weakly on input device, which is the main drift.

* ring X, eight load units a node
* stage 0
XMX0PE x0p ENXB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ high threshold and 0.18 um, so it leaks 0.25 nA at ff, 125 C like MX0NE; a standard 0.15 um PMOS leaks microamps there
XMX0P X0 X4 x0p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ twice the NMOS for similar rise and fall
XMX0N X0 X4 x0n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ wider buys little speed once the stage loads itself
XMX0NE x0n ENX VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ 1.5 times MX0N so the stack costs little speed
XMX0C0 VCTRL X0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit, width sets the 9:8 ratio at tt; minimum length for the largest overlap share
XMX0C1 VCTRL X0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX0C2 VCTRL X0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX0C3 VCTRL X0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX0C4 VCTRL X0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX0C5 VCTRL X0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX0C6 VCTRL X0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX0C7 VCTRL X0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX0R X0 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ preset low, narrow and long to leak little
* stage 1
XMX1PE x1p ENXB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX1P X5 X0 x1p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX1N X5 X0 x1n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX1NE x1n ENX VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX1C0 VCTRL X5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX1C1 VCTRL X5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX1C2 VCTRL X5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX1C3 VCTRL X5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX1C4 VCTRL X5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX1C5 VCTRL X5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX1C6 VCTRL X5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX1C7 VCTRL X5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX1R X5 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ preset high, as MX0R
* stage 2
XMX2PE x2p ENXB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX2P X1 X5 x2p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX2N X1 X5 x2n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX2NE x2n ENX VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX2C0 VCTRL X1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX2C1 VCTRL X1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX2C2 VCTRL X1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX2C3 VCTRL X1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX2C4 VCTRL X1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX2C5 VCTRL X1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX2C6 VCTRL X1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX2C7 VCTRL X1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX2R X1 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
* stage 3
XMX3PE x3p ENXB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX3P X6 X1 x3p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX3N X6 X1 x3n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX3NE x3n ENX VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX3C0 VCTRL X6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX3C1 VCTRL X6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX3C2 VCTRL X6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX3C3 VCTRL X6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX3C4 VCTRL X6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX3C5 VCTRL X6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX3C6 VCTRL X6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX3C7 VCTRL X6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX3R X6 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
* stage 4
XMX4PE x4p ENXB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX4P X2 X6 x4p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX4N X2 X6 x4n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX4NE x4n ENX VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX4C0 VCTRL X2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX4C1 VCTRL X2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX4C2 VCTRL X2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX4C3 VCTRL X2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX4C4 VCTRL X2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX4C5 VCTRL X2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX4C6 VCTRL X2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX4C7 VCTRL X2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX4R X2 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
* stage 5
XMX5PE x5p ENXB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX5P X7 X2 x5p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX5N X7 X2 x5n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX5NE x5n ENX VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX5C0 VCTRL X7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX5C1 VCTRL X7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX5C2 VCTRL X7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX5C3 VCTRL X7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX5C4 VCTRL X7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX5C5 VCTRL X7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX5C6 VCTRL X7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX5C7 VCTRL X7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX5R X7 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
* stage 6
XMX6PE x6p ENXB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX6P X3 X7 x6p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX6N X3 X7 x6n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX6NE x6n ENX VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX6C0 VCTRL X3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX6C1 VCTRL X3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX6C2 VCTRL X3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX6C3 VCTRL X3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX6C4 VCTRL X3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX6C5 VCTRL X3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX6C6 VCTRL X3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX6C7 VCTRL X3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX6R X3 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
* stage 7
XMX7PE x7p ENXB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX7P X8 X3 x7p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX7N X8 X3 x7n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX7NE x7n ENX VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX7C0 VCTRL X8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX7C1 VCTRL X8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX7C2 VCTRL X8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX7C3 VCTRL X8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX7C4 VCTRL X8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX7C5 VCTRL X8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX7C6 VCTRL X8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX7C7 VCTRL X8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX7R X8 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
* stage 8
XMX8PE x8p ENXB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX8P X4 X8 x8p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX8N X4 X8 x8n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX8NE x8n ENX VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX8C0 VCTRL X4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX8C1 VCTRL X4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX8C2 VCTRL X4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX8C3 VCTRL X4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX8C4 VCTRL X4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX8C5 VCTRL X4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX8C6 VCTRL X4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX8C7 VCTRL X4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMX8R X4 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R

* ring Y, six load units a node
* stage 0
XMY0PE y0p ENYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY0P Y0 Y4 y0p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY0N Y0 Y4 y0n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY0NE y0n ENY VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY0C0 VCTRL Y0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY0C1 VCTRL Y0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY0C2 VCTRL Y0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY0C3 VCTRL Y0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY0C4 VCTRL Y0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY0C5 VCTRL Y0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY0R Y0 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
* stage 1
XMY1PE y1p ENYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY1P Y5 Y0 y1p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY1N Y5 Y0 y1n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY1NE y1n ENY VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY1C0 VCTRL Y5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY1C1 VCTRL Y5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY1C2 VCTRL Y5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY1C3 VCTRL Y5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY1C4 VCTRL Y5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY1C5 VCTRL Y5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY1R Y5 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
* stage 2
XMY2PE y2p ENYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY2P Y1 Y5 y2p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY2N Y1 Y5 y2n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY2NE y2n ENY VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY2C0 VCTRL Y1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY2C1 VCTRL Y1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY2C2 VCTRL Y1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY2C3 VCTRL Y1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY2C4 VCTRL Y1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY2C5 VCTRL Y1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY2R Y1 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
* stage 3
XMY3PE y3p ENYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY3P Y6 Y1 y3p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY3N Y6 Y1 y3n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY3NE y3n ENY VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY3C0 VCTRL Y6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY3C1 VCTRL Y6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY3C2 VCTRL Y6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY3C3 VCTRL Y6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY3C4 VCTRL Y6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY3C5 VCTRL Y6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY3R Y6 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
* stage 4
XMY4PE y4p ENYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY4P Y2 Y6 y4p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY4N Y2 Y6 y4n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY4NE y4n ENY VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY4C0 VCTRL Y2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY4C1 VCTRL Y2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY4C2 VCTRL Y2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY4C3 VCTRL Y2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY4C4 VCTRL Y2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY4C5 VCTRL Y2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY4R Y2 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
* stage 5
XMY5PE y5p ENYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY5P Y7 Y2 y5p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY5N Y7 Y2 y5n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY5NE y5n ENY VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY5C0 VCTRL Y7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY5C1 VCTRL Y7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY5C2 VCTRL Y7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY5C3 VCTRL Y7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY5C4 VCTRL Y7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY5C5 VCTRL Y7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY5R Y7 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
* stage 6
XMY6PE y6p ENYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY6P Y3 Y7 y6p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY6N Y3 Y7 y6n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY6NE y6n ENY VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY6C0 VCTRL Y3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY6C1 VCTRL Y3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY6C2 VCTRL Y3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY6C3 VCTRL Y3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY6C4 VCTRL Y3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY6C5 VCTRL Y3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY6R Y3 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
* stage 7
XMY7PE y7p ENYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY7P Y8 Y3 y7p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY7N Y8 Y3 y7n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY7NE y7n ENY VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY7C0 VCTRL Y8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY7C1 VCTRL Y8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY7C2 VCTRL Y8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY7C3 VCTRL Y8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY7C4 VCTRL Y8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY7C5 VCTRL Y8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY7R Y8 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
* stage 8
XMY8PE y8p ENYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY8P Y4 Y8 y8p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY8N Y4 Y8 y8n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY8NE y8n ENY VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY8C0 VCTRL Y4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY8C1 VCTRL Y4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY8C2 VCTRL Y4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY8C3 VCTRL Y4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY8C4 VCTRL Y4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY8C5 VCTRL Y4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=2.87 l=0.15 ad=0.8323 as=0.8323 pd=6.32 ps=6.32 $ load unit
XMY8R Y4 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R

.ends gro_pair
