* edge-order detector
.subckt edge_order START STOP CLK DONE REQX REQY SIGN VDD VSS

* buffer CLK and DONE
XMP5 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the input pin
XMN5 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP5
XMP6 ck clkb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the clear delay and one NOR input
XMN6 ck clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP6
XMP7 doneb DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum pair, the latch is not timing critical
XMN7 doneb DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP7
XMP8 dn doneb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP7
XMN8 dn doneb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP7

* delay CLK by about 0.25 ns, inverted
XMP9 cd1 ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the clear width
XMN9 cd1 ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP9
XMP10 cd2 cd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP9
XMN10 cd2 cd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP9
XMP11 cd3 cd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP9
XMN11 cd3 cd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP9

* form the clear pulse after CLK falls, clr = NOR(ck, cd3)
XMP12 cn1 ck VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ stacked pair, four times the nfet
XMP13 clr cd3 cn1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XMP12
XMN12 clr ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMN13 clr cd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* clear the records from DONE until the clear pulse ends, rclr = clr | DONE
* REQX and REQY then fall while the rings are halted, long before the next frame, so the gate driver
* can release the rings soon after CLK falls without a request of the last frame still standing.
XMP14 rn1 dn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ stacked pair, as strong as the 0.84 um inverter it replaced
XMP16 rclrb clr rn1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XMP14
XMN14 rclrb clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMN16 rclrb dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMP15 rclr rclrb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ buffer for both flip-flops
XMN15 rclr rclrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP15

* load the records' clear with its wire to both flip-flops, about 25 um
Cwclr rclr VSS 3f

* record the first START edge, TSPC flip-flop with D tied high, clocked by the pin
* With D high the first stage of the flip-flop holds its output low, so the data pull-down of the
* second stage never conducts. Both are left out. The clear discharges ys and blocks its precharge, so
* an edge that arrives during the clear leaves no trace, and the flop arms on the next low level.
* The keeper of qbs lets go during the clear, because at slow corners XMP23 cannot overcome it.
* START drives the clock device directly, so an input buffer adds no mismatch to the timing path.
XMP20 s1 START VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharges ys within the armed time at ss_cold
XMP21 ys rclr s1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP20
XMN21 ys rclr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears ys
XMP22 ys qbs VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper of ys while START is high
XMP23 qbs ys VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ resets qbs and the wide inverter gate during the clear
XMN23 qbs START s2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ clock device, Vt sets the delay through the START slope, so wide
XMN24 s2 ys VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XMN23, only a series switch
XMP25 qbs qs VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper while armed
XMN25 qbs qs k1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper once the edge is recorded
XMN26 k1 rclrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lets go of qbs during the clear

* record the first STOP edge
XMP30 p1 STOP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP20
XMP31 yp rclr p1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP21
XMN31 yp rclr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMN21
XMP32 yp qbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP22
XMP33 qbp yp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMP23
XMN33 qbp STOP p2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMN23
XMN34 p2 yp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN24
XMP35 qbp qp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP25
XMN35 qbp qp k2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMN25
XMN36 k2 rclrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMN26

* decide which edge came first, cross-coupled NAND pair
* gs falls when START wins and gp when STOP wins. Both are high after the clear. The arbiter sets
* only SIGN, so it stays out of the timing path. A small extra load on gp settles exactly coincident
* edges as START first within 1 ns at ss_cold, where the balanced pair stayed metastable for 1.5 ns.
XMP50 gs qsa VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, the arbiter only sets SIGN
XMP51 gs gp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP50
XMN50 gs qsa a1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP50
XMN51 a1 gp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP50
XMP52 gp qpa VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP50
XMP53 gp gs VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP50
XMN52 gp qpa a2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP50
XMN53 a2 gs VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP50
XMP54 gsd gs VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copies the load of XMP55 onto gs
XMN54 gsd gs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP54
XMP55 sel gp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the SIGN latch input
XMN55 sel gp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP55
XMP56 selb sel VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP55
XMN56 selb sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP55
XMN57 VSS gp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tie-break load, resolves exactly coincident edges in time at ss_cold

* invert each record into a timing branch and an arbiter branch
XMP40 qs qbs VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, fast rise of qs into both gates, Vt sets its delay
XMN40 qs qbs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears qs only, kept small for little fight
XMP41 qsa qbs VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ arbiter branch, kept off the timing node
XMN41 qsa qbs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP41
XMP42 qp qbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMP40
XMN42 qp qbp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMN40
XMP43 qpa qbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP41
XMN43 qpa qbp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP41

* raise REQX on the first record, reqxb = NOR(qs, qp)
* Every pull-down branch is an nfet stack of two, with the record at the top in one stack and at the
* bottom in the other, and an always-on device in place of the other record. The first edge of REQX
* then meets exactly the devices and node states that the second edge of REQY meets, over every
* corner, and both orders look alike. The off dummies copy the branches of the other gate.
XMN60 x1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always on, stands for the other record of REQY
XMN61 reqxb qs x1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switching device, sized for matching
XMN62 x2 qs VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN61
XMN63 reqxb VDD x2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN60
XMN64 x3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN60
XMN65 reqxb qp x3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN61
XMN66 x4 qp VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN61
XMN67 reqxb VDD x4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN60
XMP60 reqxb qs x5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores reqxb after the clear within the armed time at ss_cold
XMP61 x5 qp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP60
XMP62 reqxb qp x6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP60
XMP63 x6 qs VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP60
XMP64 reqxb VDD x7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off dummy, copies a pull-up branch of REQY
XMP65 x7 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP64
XMP66 reqxb VSS x8 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP64
XMP67 x8 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP64
XMP68 REQX reqxb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide for matching, drives the gate driver input and its wire
XMN68 REQX reqxb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears REQX only, small for little fight
XMN69 VSS REQX VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ MOS load that centres REQY - REQX over the corners, 1.26 um brings the coincident-edge tail at ss_cold to 1.07 ps

* raise REQY on the second record, reqyb = NAND(qs, qp), the same crossed stacks
XMN70 y1 qs VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN61
XMN71 reqyb qp y1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN61
XMN72 y2 qp VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN61
XMN73 reqyb qs y2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN61
XMN74 y3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummy, copies a pull-down branch of REQX
XMN75 reqyb VSS y3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN74
XMN76 y4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN74
XMN77 reqyb VDD y4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN74
XMP70 reqyb qs y5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP60
XMP71 y5 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP60
XMP72 reqyb VSS y6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP60
XMP73 y6 qs VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP60
XMP74 reqyb qp y7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP60
XMP75 y7 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP60
XMP76 reqyb VSS y8 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP60
XMP77 y8 qp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP60
XMP78 REQY reqyb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XMP68
XMN78 REQY reqyb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMN68

* The middle nodes of the stacks are not precharged. At DONE both records are high, so a node
* behind a record is held at 0 V and a node behind an always-on device at VDD - Vt from reqxb or
* reqyb, and both records clear together, so every frame starts from the same levels. A precharge to
* VDD during the clear lengthened the coincident-edge tail to 3.2 ps at T = 50 ps at tt.

* latch SIGN while DONE is high, clear it with clr
* m follows gp (low when STOP came first) while DONE is low, and holds through the loop while DONE is high.
XMN90 m doneb selb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static latch
XMP90 m dn selb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMN90
XMN91 m dn fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMN90
XMP91 m doneb fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMN90
XMP92 sn1 m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked NOR pair
XMP93 sgn clr sn1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP92
XMN92 sgn m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMN93 sgn clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMP94 fb sgn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ feeds the loop and the output
XMN94 fb sgn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMP94
XMP95 SIGN fb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the logic input and its wire
XMN95 SIGN fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMP95

.ends edge_order

