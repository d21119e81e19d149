* ring gate drivers and window timer
.subckt gate_driver REQX REQY CLK RSTB YTN0 YTN1 YTN2 YTN3 YTN4 YTN5 YTN6 YTN7 YTN8
+ ENX ENXB ENY ENYB DONE VDD VSS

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

* load ENX as the flag clear loads ENY
XMP50 tdx ENX VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as XMP51
XMN50 tdx ENX VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMP51
Cwtdx tdx VSS 12f $ as Cwfclr

* window timer
* The timer runs a fixed delay from the first Y tap that rises after ring Y starts. That tap comes
* within one Y tap of the start, and all nine have risen eight taps later, whatever phase ring Y
* was held at. A tap that is already high at the start must fall and rise again to count, so a held
* node that crossed its buffer's threshold before the start never starts the timer. The flags and
* their OR sit by the Y tap buffers, so only fclr and trig run to the driver.

* clear the flags while ENY is low
XMP51 fclr ENY VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ nine flag clears and about 100 um of wire, fast so that the flags arm before the first tap
XMN51 fclr ENY VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMP51
Cwfclr fclr VSS 12f $ to the flags by the Y tap buffers

* set a flag as each Y tap rises
* fs arms while the tap is low, and fq falls as the tap then rises and stays low until the clear.
* The tap's device sits next to fs, so the charge of fa cannot arm a flag whose tap is high.
XMF01 fa0 fclr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arms the flag after the clear
XMF02 fs0 YTN0 fa0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only while the tap is low
XMF03 fs0 fclr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the arm
XMF04 fq0 fs0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the flag clear until armed
XMF05 fq0 YTN0 fn0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the flag, about 1.5 fF on OUTN with XMF02
XMF06 fn0 fs0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only when armed
XMF11 fa1 fclr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF12 fs1 YTN1 fa1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF13 fs1 fclr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF14 fq1 fs1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF15 fq1 YTN1 fn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF16 fn1 fs1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF21 fa2 fclr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF22 fs2 YTN2 fa2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF23 fs2 fclr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF24 fq2 fs2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF25 fq2 YTN2 fn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF26 fn2 fs2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF31 fa3 fclr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF32 fs3 YTN3 fa3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF33 fs3 fclr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF34 fq3 fs3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF35 fq3 YTN3 fn3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF36 fn3 fs3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF41 fa4 fclr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF42 fs4 YTN4 fa4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF43 fs4 fclr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF44 fq4 fs4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF45 fq4 YTN4 fn4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF46 fn4 fs4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF51 fa5 fclr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF52 fs5 YTN5 fa5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF53 fs5 fclr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF54 fq5 fs5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF55 fq5 YTN5 fn5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF56 fn5 fs5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF61 fa6 fclr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF62 fs6 YTN6 fa6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF63 fs6 fclr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF64 fq6 fs6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF65 fq6 YTN6 fn6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF66 fn6 fs6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF71 fa7 fclr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF72 fs7 YTN7 fa7 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF73 fs7 fclr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF74 fq7 fs7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF75 fq7 YTN7 fn7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF76 fn7 fs7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF81 fa8 fclr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF82 fs8 YTN8 fa8 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMF01
XMF83 fs8 fclr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF84 fq8 fs8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF03
XMF85 fq8 YTN8 fn8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05
XMF86 fn8 fs8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMF05

* fall trig with the first flag
XMG01 a0 fq0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rises on the first flag
XMG02 a0 fq1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMG01
XMG03 a0 fq2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMG01
XMG04 a0 fq0 an01 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series stack, not timed
XMG05 an01 fq1 an02 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMG04
XMG06 an02 fq2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMG04
XMG11 a1 fq3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMG01
XMG12 a1 fq4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMG01
XMG13 a1 fq5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMG01
XMG14 a1 fq3 an11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMG04
XMG15 an11 fq4 an12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMG04
XMG16 an12 fq5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMG04
XMG21 a2 fq6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMG01
XMG22 a2 fq7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMG01
XMG23 a2 fq8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMG01
XMG24 a2 fq6 an21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMG04
XMG25 an21 fq7 an22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMG04
XMG26 an22 fq8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMG04
Cwtrig trig VSS 10f $ from the flags to the delay, about 80 um
XMH1 tp1 a0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series stack, resets trig at the clear, not timed
XMH2 tp2 a1 tp1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMH1
XMH3 trig a2 tp2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMH1
XMH4 trig a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ falls on the first flag, with the wire
XMH5 trig a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMH4
XMH6 trig a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMH4

* delay trig by 14 slow stages
* Their PMOS are high-threshold, so that the delay follows the rings over supply and temperature.
* The window then ends where ring Y is about 0.9 tap past its last tap at every corner but ff_hot_lv.
XMP61 t2 trig VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair, slow
XMN61 t2 trig VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMP61
XMC61 VSS t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ gate load sets the stage delay
XMP62 t3 t2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN62 t3 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC62 VSS t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP63 t4 t3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN63 t4 t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC63 VSS t4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP64 t5 t4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN64 t5 t4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC64 VSS t5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP65 t6 t5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN65 t6 t5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC65 VSS t6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP66 t7 t6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN66 t7 t6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC66 VSS t7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP67 t8 t7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN67 t8 t7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC67 VSS t8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP68 t9 t8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN68 t9 t8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC68 VSS t9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP69 t10 t9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN69 t10 t9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC69 VSS t10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ trimmed so that ring Y stops about 0.9 tap past its last tap at tt
XMP70 t11 t10 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN70 t11 t10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC70 VSS t11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMP71 t12 t11 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN71 t12 t11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC71 VSS t12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMP72 t13 t12 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN72 t13 t12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC72 VSS t13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMP73 t14 t13 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN73 t14 t13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC73 VSS t14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMP74 t15 t14 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN74 t15 t14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC74 VSS t15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMP80 tmr t15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the DONE latch
XMN80 tmr t15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMP80
.ends gate_driver
