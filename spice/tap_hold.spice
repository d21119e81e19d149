* tap buffer hold control
.subckt tap_hold DONE RSTB HOLDX HOLDXB HOLDY HOLDYB VDD VSS

* hold every tap from DONE until the clear, except in reset
* In reset the taps must follow the preset ring nodes, so that the lap counters start in step.
* The hold ends at the clear, before either ring can start, so no tap edge of a running ring waits.

* hold ring X from DONE
XMP1 HOLDXB DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases the footers at the clear, not timed
XMP2 HOLDXB RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset only, not timed
XMN1 HOLDXB DONE n1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cuts the nine footers soon after DONE
XMN2 n1 RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMN1
XMP3 HOLDX HOLDXB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cuts the nine headers, about 42 fF with the wire
XMN3 HOLDX HOLDXB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the headers at the clear, not timed

* delay DONE for ring Y
* Ring Y stops at one phase of its taps, just after one of its nodes has crossed mid-rail, and that
* node's Schmitt trigger takes about one Y tap to decide. Four slow stages let its edge finish
* before ring Y's triggers are cut.
XMD1 d1 DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, slow and light
XMD2 d1 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMD1
XMD3 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMD1
XMD4 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMD1
XMD5 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMD1
XMD6 d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMD1
XMD7 dd d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMD1
XMD8 dd d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMD1

* hold ring Y from the delayed DONE, release it with DONE
XMP4 HOLDYB DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMP1
XMP5 HOLDYB RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMP2
XMP6 HOLDYB dd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
XMN4 HOLDYB DONE y1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMN1
XMN5 y1 dd y2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMN1
XMN6 y2 RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMN1
XMP7 HOLDY HOLDYB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMP3
XMN7 HOLDY HOLDYB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMN3

.ends tap_hold
