* ring gate drivers and window timer
.subckt gate_driver REQX REQY CLK RSTB ENX ENXB ENY ENYB DONE VDD VSS

* clock and reset input buffers
XMP1 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN1 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 clkp clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN2 clkp clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP3 rst RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN3 rst RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP4 rstp rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN4 rstp rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clear delay, three slow long-channel stages and an inverter (about 0.9 ns)
XMP5 cd1 clkp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN5 cd1 clkp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC5 VSS cd1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 cd2 cd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN6 cd2 cd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC6 VSS cd2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 cd3 cd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN7 cd3 cd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC7 VSS cd3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8 clkd cd3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN8 clkd cd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP9 clkdb clkd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN9 clkdb clkd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clear pulse after CLK falls, clr = !CLK & CLKd
XMP10 clrn1 clkp VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP11 clr clkdb clrn1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN10 clr clkp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN11 clr clkdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* armed while CLK is low; the rings start once the clear has reset DONE
* The edge-order detector clears its requests from DONE on, so none stands when CLK falls.
XMP12 armed clkp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN12 armed clkp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DONE latch, NOR pair, set by the timer or by rst, reset by clr
* DONE stands from the reset to the first clear, so the edge-order detector clears any request
* that came up with the supply before the rings are first released.
XMP14 dn1 clr VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP16 dq doneb dn1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN14 dq clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN16 dq doneb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP17 dn3 tmr VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP15 dn4 rst dn3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP18 doneb dq dn4 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN17 doneb tmr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN15 doneb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN18 doneb dq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP19 dqb dq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN19 dqb dq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP20 DONE dqb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN20 DONE dqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* run and halt, one pair of nets shared by both rings so that they stop together
XMP21 runb doneb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the only input that moves at the stop
XMP22 runb armed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arms and forces off, not timed
XMP23 runb rstp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as MP22
XMN21 runb doneb rn1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ starts run after the clear, not timed
XMN22 rn1 armed rn2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as MN21
XMN23 rn2 rstp VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as MN21
XMP24 hb runb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rises after the clear, not timed
XMN24 hb runb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast fall, so that halt catches up with run
XMP25 halt hb VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fast halt edge into both drivers, so that the threshold spread of the gated devices costs little time
XMN25 halt hb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ releases the rings after the clear, not timed
XMP26 run runb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as MN25
XMN26 run runb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ run falls with halt rising, footers and headers turn off within a few ps
Cwrun run VSS 5f $ run net to both drivers, about 30 um
Cwhalt halt VSS 5f $ halt net to both drivers, about 30 um

* ring X driver, ENX = !(rxb | halt) and ENXB = !(rx & run), written out twice alike for X and Y
XMP30 rxb REQX VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clears rxb with the request, not timed
XMN30 rxb REQX VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, its threshold spread sets most of the start spread
XMP31 rx rxb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one stage of delay on the footer path, balanced by the slower PMOS stack of ENX
XMN31 rx rxb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clears rx with the request, not timed
XMP32 px halt VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ in series with MP33, wide because the pair charges the header buffer input
XMP33 ENX rxb px VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ pulls ENX up at the start
XMN32 ENX halt VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ pulls ENX down at the stop from the shared halt net
XMN33 ENX rxb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds ENX low before the request, not timed
XMP34 ENXB run VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ pulls ENXB up at the stop from the shared run net
XMP35 ENXB rx VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds ENXB high before the request, not timed
XMN34 ENXB rx nx VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pulls ENXB down at the start, in series with MN35
XMN35 nx run VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as MN34

* ring Y driver
XMP40 ryb REQY VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as MP30
XMN40 ryb REQY VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as MN30
XMP41 ry ryb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as MP31
XMN41 ry ryb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as MN31
XMP42 py halt VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as MP32
XMP43 ENY ryb py VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as MP33
XMN42 ENY halt VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as MN32
XMN43 ENY ryb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as MN33
XMP44 ENYB run VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as MP34
XMP45 ENYB ry VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as MP35
XMN44 ENYB ry ny VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as MN34
XMN45 ny run VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as MN35

* dummy timer input on ENX, equal to the timer's load on ENY
XMP50 tdx ENX VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN50 tdx ENX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC50 VSS tdx VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78

* window timer, twenty-two slow inverting stages from ENY
XMP51 t1 ENY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN51 t1 ENY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC51 VSS t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP52 t2 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN52 t2 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC52 VSS t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP53 t3 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN53 t3 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC53 VSS t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP54 t4 t3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN54 t4 t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC54 VSS t4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP55 t5 t4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN55 t5 t4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC55 VSS t5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP56 t6 t5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN56 t6 t5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC56 VSS t6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP57 t7 t6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN57 t7 t6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC57 VSS t7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP58 t8 t7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN58 t8 t7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC58 VSS t8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP59 t9 t8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN59 t9 t8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC59 VSS t9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP60 t10 t9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN60 t10 t9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC60 VSS t10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP61 t11 t10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN61 t11 t10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC61 VSS t11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP62 t12 t11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN62 t12 t11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC62 VSS t12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP63 t13 t12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN63 t13 t12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC63 VSS t13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP64 t14 t13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN64 t14 t13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC64 VSS t14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
* The last seven stages carry twice the load, so that the window holds ten Y taps of the drawn
* ring, whose wiring makes it slower than its schematic, at every corner.
XMP66 t16 t14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN66 t16 t14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC66 VSS t16 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMP67 t17 t16 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN67 t17 t16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC67 VSS t17 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMP68 t18 t17 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN68 t18 t17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC68 VSS t18 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMP69 t19 t18 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN69 t19 t18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC69 VSS t19 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMP70 t20 t19 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN70 t20 t19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC70 VSS t20 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMP71 t21 t20 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN71 t21 t20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC71 VSS t21 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMP72 t22 t21 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN72 t22 t21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC72 VSS t22 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
XMP80 tmr t22 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN80 tmr t22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends gate_driver
