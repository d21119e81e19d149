* ring tap buffer
.subckt tap_buffer IN OUT OUTN VDD VSS

* Schmitt trigger on the ring node
* The hysteresis keeps the buffer from ever resting mid-rail when the ring is held with IN
* frozen inside a transition, so the counter and the matrix row see the same tap.
XMS1 sp IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stack, about 4 fF on the ring node in all
XMS2 s IN sp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMS1
XMS3 s IN sn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XMS4 sn IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMS3
XMS5 sp s VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback, sets the hysteresis
XMS6 sn s VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMS5

* true output, three inverters
XMA1 a s VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ narrow, sets the delay of OUT that the complement stage matches
XMA2 a s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMB1 b a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper towards the output stage
XMB2 b a VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMB1
XMO1 OUT b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nine matrix inputs, four counter clock pins and 30 fF of wire
XMO2 OUT b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMO1

* inverted tap for the complement stage
* Its own inverter keeps the complement stage off the true path. A ring Y buffer leaves OUTN
* open, and differs from a ring X buffer only by this inverter's Miller load on the trigger.
XMA3 OUTN s VDD VDD sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ with XMA1, 2 um of PMOS gate on the trigger output
XMA4 OUTN s VSS VSS sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 ad=0.168 as=0.168 pd=1.74 ps=1.74 $ with XMA2, 1 um of NMOS gate on the trigger output

.ends tap_buffer
