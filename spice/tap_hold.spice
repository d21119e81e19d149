* tap buffer hold control
.subckt tap_hold DONE RSTB HOLD HOLDB VDD VSS

* hold every tap from DONE until the clear, except in reset
* In reset the taps must follow the preset ring nodes, so that the lap counters start in step.
* The hold ends at the clear, before either ring can start, so no tap edge of a running ring waits.
XMP1 HOLDB DONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ releases the footers at the clear, not timed
XMP2 HOLDB RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset only, not timed
XMN1 HOLDB DONE n1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cuts the eighteen footers soon after DONE
XMN2 n1 RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN1
XMP3 HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cuts the eighteen headers, about 85 fF with the wire
XMN3 HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases the headers at the clear, not timed

.ends tap_hold
