* ring phase slip over a stop and restart

* supplies and load bias
vdd vdd 0 {vdd}
.include $ROOT/benches/bias.spice
vctrl vctrl_source 0 {vctrl_bias}
rctrl vctrl_source vctrl 10

* clock at 50 MHz, reset released before the first frame
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)
rclk clk_source clk 50
vrst rstb_source 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rstb_source rstb 50

* requests, eight frames
* DONE stops both rings, as in the converter, and ring X starts 40 ps earlier in every frame.
* Ring Y runs the window, which is not a whole number of its taps. The residue carries from frame
* to frame, so the held phases of both rings step through the tap interval in uneven steps.
vrx rxs 0 pwl(
+ 0 0 12.50n 0 12.55n {vdd} 19.90n {vdd}
+ 19.95n 0 32.46n 0 32.51n {vdd} 39.90n {vdd}
+ 39.95n 0 52.42n 0 52.47n {vdd} 59.90n {vdd}
+ 59.95n 0 72.38n 0 72.43n {vdd} 79.90n {vdd}
+ 79.95n 0 92.34n 0 92.39n {vdd} 99.90n {vdd}
+ 99.95n 0 112.30n 0 112.35n {vdd} 119.90n {vdd}
+ 119.95n 0 132.26n 0 132.31n {vdd} 139.90n {vdd}
+ 139.95n 0 152.22n 0 152.27n {vdd} 159.90n {vdd}
+ 159.95n 0
+ )
rrx rxs reqx 50
vry rys 0 pwl(
+ 0 0 12.50n 0 12.55n {vdd} 19.90n {vdd}
+ 19.95n 0 32.50n 0 32.55n {vdd} 39.90n {vdd}
+ 39.95n 0 52.50n 0 52.55n {vdd} 59.90n {vdd}
+ 59.95n 0 72.50n 0 72.55n {vdd} 79.90n {vdd}
+ 79.95n 0 92.50n 0 92.55n {vdd} 99.90n {vdd}
+ 99.95n 0 112.50n 0 112.55n {vdd} 119.90n {vdd}
+ 119.95n 0 132.50n 0 132.55n {vdd} 139.90n {vdd}
+ 139.95n 0 152.50n 0 152.55n {vdd} 159.90n {vdd}
+ 159.95n 0
+ )
rry rys reqy 50
cwreqx reqx 0 4f
cwreqy reqy 0 4f

* drivers and rings as in the core, except for what starts the window timer
* In the core the timer runs from the first Y tap that rises after ring Y starts, so ring Y stops
* at one phase of its taps in every frame. Here a sine through 50 ohm stands in for the nine Y taps
* at the timer's flags, 21 periods in 20.05 ns, so the timer starts at its first rise after ring Y
* starts, which comes 50 ps later in each 20 ns frame (90 ps later after REQX), and the held phases
* of both rings step through their tap intervals. A sine has no breakpoints. A pulse edge while
* the rings were held stopped the transient in the second frame (timestep too small), with the
* former gate driver too. The driver runs 20 mV low in every other frame, which moves the stop a
* little more.
vtrig ftrig_source 0 sin({vdd/2} {vdd/2} 1.0473815461g 0 0 0)
rtrig ftrig_source ftrig 50
vdrv vdrv 0 pwl(0 {vdd}
+ 25n {vdd} 25.05n {vdd-0.02} 45n {vdd-0.02} 45.05n {vdd}
+ 65n {vdd} 65.05n {vdd-0.02} 85n {vdd-0.02} 85.05n {vdd}
+ 105n {vdd} 105.05n {vdd-0.02} 125n {vdd-0.02} 125.05n {vdd}
+ 145n {vdd} 145.05n {vdd-0.02})
xdriver reqx reqy clk rstb ftrig ftrig ftrig ftrig ftrig ftrig ftrig ftrig ftrig enx enxb eny enyb done vdrv 0 gate_driver
cwenx enx 0 10f
cwenxb enxb 0 10f
cweny eny 0 10f
cwenyb enyb 0 10f
cwdone done 0 8f
xrings enx enxb eny enyb rstb vctrl
+ x0 x1 x2 x3 x4 x5 x6 x7 x8
+ y0 y1 y2 y3 y4 y5 y6 y7 y8
+ vdd 0 gro_pair

* tap buffer hold
xhold done rstb holdx holdxb holdy holdyb vdd 0 tap_hold
cwholdx holdx 0 15f
cwholdxb holdxb 0 15f
cwholdy holdy 0 15f
cwholdyb holdyb 0 15f

* tap buffers, each matrix line loaded like its nine SAFF inputs and its wire
.subckt line_load A VSS
XM1 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=16.2 l=0.15 ad=4.698 as=4.698 pd=32.98 ps=32.98
Cw A VSS 15f
.ends line_load
xbufx0 x0 holdx holdxb xt0 xtn0 vdd 0 tap_buffer
xcompx0 xtn0 xtb0 vdd 0 tap_complement
xlinex0 xt0 0 line_load
xlinebx0 xtb0 0 line_load
xbufx1 x1 holdx holdxb xt1 xtn1 vdd 0 tap_buffer
xcompx1 xtn1 xtb1 vdd 0 tap_complement
xlinex1 xt1 0 line_load
xlinebx1 xtb1 0 line_load
xbufx2 x2 holdx holdxb xt2 xtn2 vdd 0 tap_buffer
xcompx2 xtn2 xtb2 vdd 0 tap_complement
xlinex2 xt2 0 line_load
xlinebx2 xtb2 0 line_load
xbufx3 x3 holdx holdxb xt3 xtn3 vdd 0 tap_buffer
xcompx3 xtn3 xtb3 vdd 0 tap_complement
xlinex3 xt3 0 line_load
xlinebx3 xtb3 0 line_load
xbufx4 x4 holdx holdxb xt4 xtn4 vdd 0 tap_buffer
xcompx4 xtn4 xtb4 vdd 0 tap_complement
xlinex4 xt4 0 line_load
xlinebx4 xtb4 0 line_load
xbufx5 x5 holdx holdxb xt5 xtn5 vdd 0 tap_buffer
xcompx5 xtn5 xtb5 vdd 0 tap_complement
xlinex5 xt5 0 line_load
xlinebx5 xtb5 0 line_load
xbufx6 x6 holdx holdxb xt6 xtn6 vdd 0 tap_buffer
xcompx6 xtn6 xtb6 vdd 0 tap_complement
xlinex6 xt6 0 line_load
xlinebx6 xtb6 0 line_load
xbufx7 x7 holdx holdxb xt7 xtn7 vdd 0 tap_buffer
xcompx7 xtn7 xtb7 vdd 0 tap_complement
xlinex7 xt7 0 line_load
xlinebx7 xtb7 0 line_load
xbufx8 x8 holdx holdxb xt8 xtn8 vdd 0 tap_buffer
xcompx8 xtn8 xtb8 vdd 0 tap_complement
xlinex8 xt8 0 line_load
xlinebx8 xtb8 0 line_load
xbufy0 y0 holdy holdyb yt0 ytn0 vdd 0 tap_buffer
xliney0 yt0 0 line_load
xbufy1 y1 holdy holdyb yt1 ytn1 vdd 0 tap_buffer
xliney1 yt1 0 line_load
xbufy2 y2 holdy holdyb yt2 ytn2 vdd 0 tap_buffer
xliney2 yt2 0 line_load
xbufy3 y3 holdy holdyb yt3 ytn3 vdd 0 tap_buffer
xliney3 yt3 0 line_load
xbufy4 y4 holdy holdyb yt4 ytn4 vdd 0 tap_buffer
xliney4 yt4 0 line_load
xbufy5 y5 holdy holdyb yt5 ytn5 vdd 0 tap_buffer
xliney5 yt5 0 line_load
xbufy6 y6 holdy holdyb yt6 ytn6 vdd 0 tap_buffer
xliney6 yt6 0 line_load
xbufy7 y7 holdy holdyb yt7 ytn7 vdd 0 tap_buffer
xliney7 yt7 0 line_load
xbufy8 y8 holdy holdyb yt8 ytn8 vdd 0 tap_buffer
xliney8 yt8 0 line_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu

* let the step grow while the rings hold
save vdd enx eny x0 x1 x2 x3 x4 x5 x6 x7 x8 y0 y1 y2 y3 y4 y5 y6 y7 y8
tran 2p 170n 0 10p
wrdata slip.txt v(vdd) v(enx) v(eny) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8)
.endc
.end
