* ring tap buffer
.subckt tap_buffer IN OUT OUTB VDD VSS

* Schmitt trigger on the ring node
* The hysteresis keeps the buffer from ever resting mid-rail when the ring is held with IN
* frozen inside a transition, so the counter and the matrix row see the same tap.
XMS1 sp IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stack, about 4 fF on the ring node in all
XMS2 s IN sp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMS1
XMS3 s IN sn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XMS4 sn IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMS3
XMS5 sp s VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback, sets the hysteresis
XMS6 sn s VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMS5

* isolate the trigger from the output loads
XMA1 a s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out of about three
XMA2 a s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMA1

* true output, two inverters
XMB1 b a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper towards the output stage
XMB2 b a VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMB1
XMO1 OUT b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nine matrix inputs, a counter and 20 fF of wire
XMO2 OUT b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMO1

* complement output, pass gate and one inverter
* The pass gate stands in for the extra inverter of the true path. It is sized so that
* OUTB falls within a few ps of OUT rising, which is the edge the matrix compares.
XMG1 g VDD a VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ aligns falling OUTB with rising OUT
XMG2 g VSS a VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMG1
XMC1 OUTB g VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMO1
XMC2 OUTB g VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMO1

.ends tap_buffer
