* ring gate drivers and window timer
.subckt gate_driver REQX REQY CLK RSTB ENX ENXB ENY ENYB DONE VDD VSS

* clock and reset input buffers
XMP1 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on CLK
XMN1 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP1
XMP2 clkp clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the clear delay and both gates
XMN2 clkp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP2
XMP3 rst RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on RSTB
XMN3 rst RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP3
XMP4 rstp rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one NAND3 input
XMN4 rstp rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP4

* clear delay, three slow long-channel stages and an inverter (about 0.9 ns)
XMP5 cd1 clkp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets the clear delay
XMN5 cd1 clkp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP5
XMC5 VSS cd1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MOS load of the clear delay
XMP6 cd2 cd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP5
XMN6 cd2 cd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP5
XMC6 VSS cd2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMC5
XMP7 cd3 cd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP5
XMN7 cd3 cd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP5
XMC7 VSS cd3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMC5
XMP8 clkd cd3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the delayed edge
XMN8 clkd cd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP8
XMP9 clkdb clkd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP8
XMN9 clkdb clkd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP8

* clear pulse after CLK falls, clr = !CLK & CLKd
XMP10 clrn1 clkp VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stacked pair, four times the nfet
XMP11 clr clkdb clrn1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMP10
XMN10 clr clkp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMN11 clr clkdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* armed window, armed = !CLK & !CLKd
XMP12 armn1 clkp VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMP10
XMP13 armed clkd armn1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMP10
XMN12 armed clkp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMN13 armed clkd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* DONE latch, NOR pair, set by the timer, reset by clr or rst
XMP14 dn1 clr VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stacked NOR, four times the nfet
XMP15 dn2 rst dn1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMP14
XMP16 dq doneb dn2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMP14
XMN14 dq clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMN15 dq rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMN16 dq doneb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMP17 dn3 tmr VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stacked pair, sets DONE from the timer
XMP18 doneb dq dn3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMP17
XMN17 doneb tmr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ timer side, twice the latch side
XMN18 doneb dq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMP19 dqb dq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ buffers the latch
XMN19 dqb dq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP19
XMP20 DONE dqb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the DONE pin
XMN20 DONE dqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP20

* runb = !(!DONE & armed & RSTB)
XMP21 runb doneb VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ three times minimum to drive the wide stop inverters
XMP22 runb armed VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ as XMP21
XMP23 runb rstp VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ as XMP21
XMN21 runb doneb rn1 VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ stack of three, 1.5 times the pfets
XMN22 rn1 armed rn2 VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ as XMN21
XMN23 rn2 rstp VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ as XMN21

* drive the shared stop nets, run falls and halt rises when DONE is set
* Both nets reach the last stage of each ring driver, so at the stop the rings differ only in
* those wide devices. Their edges are sharp, which keeps the threshold mismatch of the last stage small.
XMP27 rb1 runb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ first of three inverters to run, so run falls with halt at every corner
XMN27 rb1 runb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMP27
XMP28 rb2 rb1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ second inverter to run
XMN28 rb2 rb1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMP28
XMP24 run rb2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives the run inputs of both rings, shared
XMN24 run rb2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMP24
XMP25 hp runb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ first of two inverters to halt, small so halt rises in step with run
XMN25 hp runb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMP25
XMP26 halt hp VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ drives the halt inputs of both rings, shared, sharp edge
XMN26 halt hp VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as XMP26
Cwrun run VSS 5f $ run net to both drivers, about 30 um
Cwhalt halt VSS 5f $ halt net to both drivers, drawn beside run

* ring X driver, written out twice alike for X and Y
* ENX = NOR(ax, halt) and ENXB = NAND(bx, run), so REQX starts the ring through two stages
* and the shared nets stop it through one.
XMP30 rx REQX VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ first stage after REQX, wide because its mismatch dominated the start skew
XMN30 rx REQX VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XMP30
XMN31 ax VDD rx VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ pass gate in place of an inverter, aligns ENX with ENXB, wide because its mismatch showed in the start skew
XMP31 ax VSS rx VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as XMN31
XMP32 bx rx VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ second stage to the ENXB gate, as fast as the pass gate
XMN32 bx rx VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as XMP32
XMP33 ex halt VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ series pull-up, each twice the width that ENX needs alone
XMP34 ENX ax ex VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMP33
XMN33 ENX halt VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stops ring X directly from the shared halt net
XMN34 ENX ax VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds ENX low between conversions
XMP35 ENXB run VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ stops ring X directly from the shared run net
XMP36 ENXB bx VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds ENXB high between conversions
XMN35 ENXB bx fx VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pull-down, starts ring X
XMN36 fx run VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMN35

* ring Y driver
XMP40 ry REQY VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMP30
XMN40 ry REQY VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XMN30
XMN41 ay VDD ry VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as XMN31
XMP41 ay VSS ry VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as XMP31
XMP42 by ry VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as XMP32
XMN42 by ry VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as XMN32
XMP43 ey halt VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMP33
XMP44 ENY ay ey VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMP34
XMN43 ENY halt VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMN33
XMN44 ENY ay VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN34
XMP45 ENYB run VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMP35
XMP46 ENYB by VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMP36
XMN45 ENYB by fy VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMN35
XMN46 fy run VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMN36

* dummy timer input on ENX, equal to the timer's load on ENY
XMP50 tdx ENX VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copies the timer's input onto ENX
XMN50 tdx ENX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP50
XMC50 VSS tdx VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51

* window timer, eighteen fast-ring-like stages from ENY, about ten Y taps
XMP51 t1 ENY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast-ring-like stage, tracks the Y tap delay
XMN51 t1 ENY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC51 VSS t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ MOS load of a timer stage
XMP52 t2 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN52 t2 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC52 VSS t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP53 t3 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN53 t3 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC53 VSS t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP54 t4 t3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN54 t4 t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC54 VSS t4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP55 t5 t4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN55 t5 t4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC55 VSS t5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP56 t6 t5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN56 t6 t5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC56 VSS t6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP57 t7 t6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN57 t7 t6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC57 VSS t7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP58 t8 t7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN58 t8 t7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC58 VSS t8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP59 t9 t8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN59 t9 t8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC59 VSS t9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP60 t10 t9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN60 t10 t9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC60 VSS t10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP61 t11 t10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN61 t11 t10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC61 VSS t11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP62 t12 t11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN62 t12 t11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC62 VSS t12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP63 t13 t12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN63 t13 t12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC63 VSS t13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP64 t14 t13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN64 t14 t13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC64 VSS t14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP65 t15 t14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN65 t15 t14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC65 VSS t15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP66 t16 t15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN66 t16 t15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC66 VSS t16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP67 t17 t16 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMP51
XMN67 t17 t16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP51
XMC67 VSS t17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as XMC51
XMP70 tmr t17 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ last timer stage
XMN70 tmr t17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMP70
.ends gate_driver
