* sense-amplifier flip-flop
.subckt saff CK D DB Q VDD VSS

* precharge S and R while CK is low
XMP1 s CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, recharges S well inside the low half of a lap
XMP2 r CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP1

* regenerate
XMP3 s r VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, wider adds more load than gain
XMP4 r s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP3
XMN3 s r ns VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ regeneration gain, sets the metastable tail
XMN4 r s nr VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMN3

* sense D against DB on rising CK
XMN1 ns D tail VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ integrates D against DB quickly on slow tap edges
XMN2 nr DB tail VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ as XMN1
XMN0 tail CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ matches the input pair, wider adds CK load for little speed

* hold the decision while D moves during CK high
XMN5 ns VDD nr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only keeps the low side grounded

* load D and DB as CK is loaded
* The dummies bring D and DB to 2.67 fF, the mean of 2.31 fF with CK low and 3.03 fF with CK high,
* against 2.68 fF on CK (charge over a rising edge from a tap buffer at typical, within 0.5 %), so
* that the tap buffers of both rings drive equal lines.
XMD1 VSS D VSS VSS sky130_fd_pr__nfet_01v8 w=1.14 l=0.15 ad=0.331 as=0.331 pd=2.86 ps=2.86 $ gate area that balances D against CK
XMD2 VSS DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.14 l=0.15 ad=0.331 as=0.331 pd=2.86 ps=2.86 $ as XMD1

* latch the decision into Q
XMP6 Q s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls Q up quickly while S is still falling
XMP7 Q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds Q only
XMN6 Q s q1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair, wider than minimum
XMN7 q1 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as XMN6
XMP8 qb r VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP6, keeps S and R equally loaded
XMP9 qb Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP7
XMN8 qb r q2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as XMN6
XMN9 q2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as XMN6

.ends saff
