* ring tap buffer
.subckt tap_buffer IN HOLD HOLDB OUT OUTN VDD VSS

* Schmitt trigger on the ring node, cut off while the taps are held
* The hysteresis keeps the buffer from ever resting mid-rail when the ring is held with IN
* frozen inside a transition, so the counter and the matrix row see the same tap. From DONE
* until the clear the stack is cut off and the keeper below holds the trigger output, so a held
* node that drifts across a threshold moves its tap only after the clear, before its ring starts
* again, and draws no current through the stack meanwhile.
XMS0 sh HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ header, 1.5 times the input pair; at 1 um the slower trigger left stale SAFF decisions at ss_cold
XMS1 sp IN sh VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stack, about 4 fF on the ring node in all
XMS2 s IN sp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMS1
XMS3 s IN sn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
XMS4 sn IN sl VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMS3
XMS7 sl HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ footer, as XMS0
XMS5 sp s VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback, sets the hysteresis
XMS6 sn s VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMS5

* keeper of the trigger output while the taps are held
* It takes the inverted trigger output from XMA1 and XMA2, so the trigger carries no more gate.
XMK1 kp a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it only holds and resolves
XMK2 s HOLDB kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while the taps track, so the keeper never fights the trigger
XMK3 s HOLD kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK2
XMK4 kn a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* true output, three inverters
XMA1 a s VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ narrow, sets the delay of OUT that the complement stage matches
XMA2 a s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMB1 b a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper towards the output stage, 2 um to save supply current
XMB2 b a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMB1
XMO1 OUT b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nine matrix inputs, four counter clock pins and 30 fF of wire
XMO2 OUT b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMO1

* early copy of the tap for the complement stage and the window timer
* Its own inverter keeps their loads off the true path. OUTN drives a complement stage on ring X
* and a flag of the gate driver's window timer on ring Y, which sits beside the buffer.
XMA3 OUTN s VDD VDD sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ with XMA1, 2 um of PMOS gate on the trigger output
XMA4 OUTN s VSS VSS sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 ad=0.168 as=0.168 pd=1.74 ps=1.74 $ with XMA2, 1 um of NMOS gate on the trigger output

.ends tap_buffer
