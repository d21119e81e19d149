* tap complement stage
.subckt tap_complement IN OUTB VDD VSS

* pass gate and one inverter from the inverted tap
* The pass gate stands in for the extra inverter of the true path, so that XTB switches about
* when XT does. A constant offset between the two drops out of the code.
XMG1 g VDD IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the crossing of the rising tap, narrow because its diffusion switches with every tap
XMG2 g VSS IN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMG1
XMC1 OUTB g VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the true output stage, nine DB inputs and 15 fF of wire
XMC2 OUTB g VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMC1

.ends tap_complement
