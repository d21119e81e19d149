* gated ring pair
.subckt gro_pair ENX ENXB ENY ENYB RSTB VCTRL
+ X0 X1 X2 X3 X4 X5 X6 X7 X8
+ Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8
+ VDD VSS

* reset inverter
XMRP rst RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten small preset gates
XMRN rst RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as MRP
Cwrst rst VSS 45f $ drawn, to the presets of both rings
CwENX ENX VSS 9f
CwENXB ENXB VSS 9f
CwENY ENY VSS 10f
CwENYB ENYB VSS 10f

* Port X<p> is tap p, ring node n<2p mod 9>, so stage k drives port <5k mod 9>.
* Both rings use the same stage and differ only in the number of load units. A load unit is a
* small copy of what else loads a node: an inverter input (NMOS gate with source and drain at
* VCTRL, 0 V, and PMOS gate with source and drain at VDD), the drain junctions of an inverter,
* and in the layout three metal 2 stubs that give it the node's share of wiring. Its charge then
* moves with supply, process and temperature about as the fixed load of the node does. The
* fixed load, wiring and the tap buffer included, is worth about seven units, so two units on X
* and one on Y give the 9:8 delay ratio. The wire estimates below are the extracted values of
* the drawn pair.
* Each gating device shares an uncontacted diffusion with its input device, so the node
* between them carries only 0.105 um of diffusion per um of width. That node shares its
* charge with a held output through a weakly on input device, which is the main drift.

* ring X gate enables
* One wide inverter a path keeps the per-ring mismatch behind the shared run and halt nets small.
* The devices keep the output stage numbers of the old three-stage paths, which the layout script
* places by name.
XMXH3P xhead ENX VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ turns the headers off at the stop, about 280 fF with the wire
XMXH3N xhead ENX VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ turns the headers on at the start, wider than half MXH3P to keep up with the footers
XMXF3P xfoot ENXB VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ turns the footers on at the start, narrow so that they turn on with the headers
XMXF3N xfoot ENXB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ turns the footers off at the stop, about 140 fF with the wire
Cwxhead xhead VSS 63f $ drawn, to the nine headers
Cwxfoot xfoot VSS 59f $ drawn, to the nine footers

* ring X, two load units a node
* stage 0
XMX0PE x0p xhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ high threshold and 0.18 um, so it leaks 0.25 nA at ff, 125 C like MX0NE; a standard 0.15 um PMOS leaks microamps there
XMX0P X0 X4 x0p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ twice the NMOS for similar rise and fall
XMX0N X0 X4 x0n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ wider buys little speed once the stage loads itself
XMX0NE x0n xfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ 1.5 times MX0N so the stack costs little speed
XMX0C0N VCTRL X0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit gate, as the next stage's NMOS input; width centres the 9:8 ratio at ss_cold
XMX0C0P VDD X0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ twice MX0C0N, as the next stage's PMOS input
XMX0J0N X0 VSS X0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ junction share, off with source and drain on the node so no channel leaks; minimum width
XMX0J0P X0 VDD X0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice MX0J0N, as MX0P's drain against MX0N's
XMX0C1N VCTRL X0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX0C1P VDD X0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX0J1N X0 VSS X0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX0J1P X0 VDD X0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX0R X0 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ preset low, narrow and long to leak little
CwX0 X0 VSS 26f $ drawn wiring of the node
CwX0U0 X0 VSS 6f $ drawn stubs of one load unit
CwX0U1 X0 VSS 6f
* stage 1
XMX1PE x1p xhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX1P X5 X0 x1p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX1N X5 X0 x1n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX1NE x1n xfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX1C0N VCTRL X5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX1C0P VDD X5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX1J0N X5 VSS X5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX1J0P X5 VDD X5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX1C1N VCTRL X5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX1C1P VDD X5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX1J1N X5 VSS X5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX1J1P X5 VDD X5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX1R X5 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ preset high, as MX0R
CwX5 X5 VSS 26f
CwX5U0 X5 VSS 6f
CwX5U1 X5 VSS 6f
* stage 2
XMX2PE x2p xhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX2P X1 X5 x2p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX2N X1 X5 x2n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX2NE x2n xfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX2C0N VCTRL X1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX2C0P VDD X1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX2J0N X1 VSS X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX2J0P X1 VDD X1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX2C1N VCTRL X1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX2C1P VDD X1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX2J1N X1 VSS X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX2J1P X1 VDD X1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX2R X1 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
CwX1 X1 VSS 26f
CwX1U0 X1 VSS 6f
CwX1U1 X1 VSS 6f
* stage 3
XMX3PE x3p xhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX3P X6 X1 x3p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX3N X6 X1 x3n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX3NE x3n xfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX3C0N VCTRL X6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX3C0P VDD X6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX3J0N X6 VSS X6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX3J0P X6 VDD X6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX3C1N VCTRL X6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX3C1P VDD X6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX3J1N X6 VSS X6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX3J1P X6 VDD X6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX3R X6 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
CwX6 X6 VSS 26f
CwX6U0 X6 VSS 6f
CwX6U1 X6 VSS 6f
* stage 4
XMX4PE x4p xhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX4P X2 X6 x4p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX4N X2 X6 x4n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX4NE x4n xfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX4C0N VCTRL X2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX4C0P VDD X2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX4J0N X2 VSS X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX4J0P X2 VDD X2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX4C1N VCTRL X2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX4C1P VDD X2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX4J1N X2 VSS X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX4J1P X2 VDD X2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX4R X2 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
CwX2 X2 VSS 26f
CwX2U0 X2 VSS 6f
CwX2U1 X2 VSS 6f
* stage 5
XMX5PE x5p xhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX5P X7 X2 x5p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX5N X7 X2 x5n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX5NE x5n xfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX5C0N VCTRL X7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX5C0P VDD X7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX5J0N X7 VSS X7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX5J0P X7 VDD X7 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX5C1N VCTRL X7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX5C1P VDD X7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX5J1N X7 VSS X7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX5J1P X7 VDD X7 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX5R X7 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
CwX7 X7 VSS 26f
CwX7U0 X7 VSS 6f
CwX7U1 X7 VSS 6f
* stage 6
XMX6PE x6p xhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX6P X3 X7 x6p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX6N X3 X7 x6n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX6NE x6n xfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX6C0N VCTRL X3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX6C0P VDD X3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX6J0N X3 VSS X3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX6J0P X3 VDD X3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX6C1N VCTRL X3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX6C1P VDD X3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX6J1N X3 VSS X3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX6J1P X3 VDD X3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX6R X3 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
CwX3 X3 VSS 26f
CwX3U0 X3 VSS 6f
CwX3U1 X3 VSS 6f
* stage 7
XMX7PE x7p xhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX7P X8 X3 x7p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX7N X8 X3 x7n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX7NE x7n xfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX7C0N VCTRL X8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX7C0P VDD X8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX7J0N X8 VSS X8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX7J0P X8 VDD X8 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX7C1N VCTRL X8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX7C1P VDD X8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX7J1N X8 VSS X8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX7J1P X8 VDD X8 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX7R X8 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
CwX8 X8 VSS 26f
CwX8U0 X8 VSS 6f
CwX8U1 X8 VSS 6f
* stage 8
XMX8PE x8p xhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMX8P X4 X8 x8p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMX8N X4 X8 x8n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMX8NE x8n xfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMX8C0N VCTRL X4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX8C0P VDD X4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX8J0N X4 VSS X4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX8J0P X4 VDD X4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX8C1N VCTRL X4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMX8C1P VDD X4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMX8J1N X4 VSS X4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMX8J1P X4 VDD X4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMX8R X4 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
CwX4 X4 VSS 26f
CwX4U0 X4 VSS 6f
CwX4U1 X4 VSS 6f

* ring Y gate enables
XMYH3P yhead ENY VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as MXH3P
XMYH3N yhead ENY VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as MXH3N
XMYF3P yfoot ENYB VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as MXF3P
XMYF3N yfoot ENYB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as MXF3N
XMYF4N VSS yfoot VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 2.4 fF, makes up the shorter drawn yfoot wiring so that both rings' footers turn on together
Cwyhead yhead VSS 64f
Cwyfoot yfoot VSS 57f

* ring Y, one load unit a node
* stage 0
XMY0PE y0p yhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY0P Y0 Y4 y0p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY0N Y0 Y4 y0n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY0NE y0n yfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY0C0N VCTRL Y0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMY0C0P VDD Y0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMY0J0N Y0 VSS Y0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMY0J0P Y0 VDD Y0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMY0R Y0 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
CwY0 Y0 VSS 26f
CwY0U0 Y0 VSS 6f
* stage 1
XMY1PE y1p yhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY1P Y5 Y0 y1p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY1N Y5 Y0 y1n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY1NE y1n yfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY1C0N VCTRL Y5 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMY1C0P VDD Y5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMY1J0N Y5 VSS Y5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMY1J0P Y5 VDD Y5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMY1R Y5 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
CwY5 Y5 VSS 26f
CwY5U0 Y5 VSS 6f
* stage 2
XMY2PE y2p yhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY2P Y1 Y5 y2p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY2N Y1 Y5 y2n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY2NE y2n yfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY2C0N VCTRL Y1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMY2C0P VDD Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMY2J0N Y1 VSS Y1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMY2J0P Y1 VDD Y1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMY2R Y1 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
CwY1 Y1 VSS 26f
CwY1U0 Y1 VSS 6f
* stage 3
XMY3PE y3p yhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY3P Y6 Y1 y3p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY3N Y6 Y1 y3n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY3NE y3n yfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY3C0N VCTRL Y6 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMY3C0P VDD Y6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMY3J0N Y6 VSS Y6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMY3J0P Y6 VDD Y6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMY3R Y6 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
CwY6 Y6 VSS 26f
CwY6U0 Y6 VSS 6f
* stage 4
XMY4PE y4p yhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY4P Y2 Y6 y4p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY4N Y2 Y6 y4n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY4NE y4n yfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY4C0N VCTRL Y2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMY4C0P VDD Y2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMY4J0N Y2 VSS Y2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMY4J0P Y2 VDD Y2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMY4R Y2 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
CwY2 Y2 VSS 26f
CwY2U0 Y2 VSS 6f
* stage 5
XMY5PE y5p yhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY5P Y7 Y2 y5p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY5N Y7 Y2 y5n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY5NE y5n yfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY5C0N VCTRL Y7 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMY5C0P VDD Y7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMY5J0N Y7 VSS Y7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMY5J0P Y7 VDD Y7 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMY5R Y7 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
CwY7 Y7 VSS 26f
CwY7U0 Y7 VSS 6f
* stage 6
XMY6PE y6p yhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY6P Y3 Y7 y6p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY6N Y3 Y7 y6n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY6NE y6n yfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY6C0N VCTRL Y3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMY6C0P VDD Y3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMY6J0N Y3 VSS Y3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMY6J0P Y3 VDD Y3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMY6R Y3 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
CwY3 Y3 VSS 26f
CwY3U0 Y3 VSS 6f
* stage 7
XMY7PE y7p yhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY7P Y8 Y3 y7p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY7N Y8 Y3 y7n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY7NE y7n yfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY7C0N VCTRL Y8 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMY7C0P VDD Y8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMY7J0N Y8 VSS Y8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMY7J0P Y8 VDD Y8 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMY7R Y8 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX1R
CwY8 Y8 VSS 26f
CwY8U0 Y8 VSS 6f
* stage 8
XMY8PE y8p yhead VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.18 ad=1.68 as=4.64 pd=0.21 ps=32.58 $ as MX0PE
XMY8P Y4 Y8 y8p VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 ad=2.668 as=0.966 pd=18.98 ps=0.21 $ as MX0P
XMY8N Y4 Y8 y8n VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.334 as=0.483 pd=9.78 ps=0.21 $ as MX0N
XMY8NE y8n yfoot VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=0.735 as=2.03 pd=0.21 ps=14.58 $ as MX0NE
XMY8C0N VCTRL Y4 VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ load unit
XMY8C0P VDD Y4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ load unit
XMY8J0N Y4 VSS Y4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load unit junction
XMY8J0P Y4 VDD Y4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load unit junction
XMY8R Y4 rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MX0R
CwY4 Y4 VSS 26f
CwY4U0 Y4 VSS 6f

.ends gro_pair
