* free-running gated rings

* supplies, and the load bias pin tied low through its route
vdd vdd 0 {vdd}
.include $ROOT/benches/bias.spice
vctrl vctrl_source 0 {vctrl_bias}
rctrl vctrl_source vctrl 10

* reset, then both rings enabled together
vrst rstb_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
rrst rstb_source rstb 50
ven en_source 0 pwl(0 0 0.6n 0 0.65n {vdd})
renx en_source enx 50
reny en_source eny 50
venb enb_source 0 pwl(0 {vdd} 0.6n {vdd} 0.65n 0)
renxb enb_source enxb 50
renyb enb_source enyb 50

xrings enx enxb eny enyb rstb vctrl
+ x0 x1 x2 x3 x4 x5 x6 x7 x8
+ y0 y1 y2 y3 y4 y5 y6 y7 y8
+ vdd 0 gro_pair

* tap buffer hold
* with the rings stopped from outside, their enable stands in for DONE
xhold enxb rstb holdx holdxb holdy holdyb vdd 0 tap_hold
cwholdx holdx 0 15f
cwholdxb holdxb 0 15f
cwholdy holdy 0 15f
cwholdyb holdyb 0 15f

* tap buffers, complement stages on ring X only
xbufx0 x0 holdx holdxb xt0 xtn0 vdd 0 tap_buffer
xcompx0 xtn0 xtb0 vdd 0 tap_complement
xbufx1 x1 holdx holdxb xt1 xtn1 vdd 0 tap_buffer
xcompx1 xtn1 xtb1 vdd 0 tap_complement
xbufx2 x2 holdx holdxb xt2 xtn2 vdd 0 tap_buffer
xcompx2 xtn2 xtb2 vdd 0 tap_complement
xbufx3 x3 holdx holdxb xt3 xtn3 vdd 0 tap_buffer
xcompx3 xtn3 xtb3 vdd 0 tap_complement
xbufx4 x4 holdx holdxb xt4 xtn4 vdd 0 tap_buffer
xcompx4 xtn4 xtb4 vdd 0 tap_complement
xbufx5 x5 holdx holdxb xt5 xtn5 vdd 0 tap_buffer
xcompx5 xtn5 xtb5 vdd 0 tap_complement
xbufx6 x6 holdx holdxb xt6 xtn6 vdd 0 tap_buffer
xcompx6 xtn6 xtb6 vdd 0 tap_complement
xbufx7 x7 holdx holdxb xt7 xtn7 vdd 0 tap_buffer
xcompx7 xtn7 xtb7 vdd 0 tap_complement
xbufx8 x8 holdx holdxb xt8 xtn8 vdd 0 tap_buffer
xcompx8 xtn8 xtb8 vdd 0 tap_complement
xbufy0 y0 holdy holdyb yt0 ytn0 vdd 0 tap_buffer
xbufy1 y1 holdy holdyb yt1 ytn1 vdd 0 tap_buffer
xbufy2 y2 holdy holdyb yt2 ytn2 vdd 0 tap_buffer
xbufy3 y3 holdy holdyb yt3 ytn3 vdd 0 tap_buffer
xbufy4 y4 holdy holdyb yt4 ytn4 vdd 0 tap_buffer
xbufy5 y5 holdy holdyb yt5 ytn5 vdd 0 tap_buffer
xbufy6 y6 holdy holdyb yt6 ytn6 vdd 0 tap_buffer
xbufy7 y7 holdy holdyb yt7 ytn7 vdd 0 tap_buffer
xbufy8 y8 holdy holdyb yt8 ytn8 vdd 0 tap_buffer

* matrix lines, each loaded like its nine SAFF inputs and its wire
.subckt line_load A VSS
XM1 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=16.2 l=0.15 ad=4.698 as=4.698 pd=32.98 ps=32.98
Cw A VSS 15f
.ends line_load
xlinex0 xt0 0 line_load
xlinex1 xt1 0 line_load
xlinex2 xt2 0 line_load
xlinex3 xt3 0 line_load
xlinex4 xt4 0 line_load
xlinex5 xt5 0 line_load
xlinex6 xt6 0 line_load
xlinex7 xt7 0 line_load
xlinex8 xt8 0 line_load
xlinexb0 xtb0 0 line_load
xlinexb1 xtb1 0 line_load
xlinexb2 xtb2 0 line_load
xlinexb3 xtb3 0 line_load
xlinexb4 xtb4 0 line_load
xlinexb5 xtb5 0 line_load
xlinexb6 xtb6 0 line_load
xlinexb7 xtb7 0 line_load
xlinexb8 xtb8 0 line_load
xliney0 yt0 0 line_load
xliney1 yt1 0 line_load
xliney2 yt2 0 line_load
xliney3 yt3 0 line_load
xliney4 yt4 0 line_load
xliney5 yt5 0 line_load
xliney6 yt6 0 line_load
xliney7 yt7 0 line_load
xliney8 yt8 0 line_load

* lap counter inputs, one kit inverter a tap
.subckt counter_input A VDD VSS
XM1 o A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 o A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends counter_input
xcountx0 xt0 vdd 0 counter_input
xcountx1 xt1 vdd 0 counter_input
xcountx2 xt2 vdd 0 counter_input
xcountx3 xt3 vdd 0 counter_input
xcountx4 xt4 vdd 0 counter_input
xcountx5 xt5 vdd 0 counter_input
xcountx6 xt6 vdd 0 counter_input
xcountx7 xt7 vdd 0 counter_input
xcountx8 xt8 vdd 0 counter_input
xcounty0 yt0 vdd 0 counter_input
xcounty1 yt1 vdd 0 counter_input
xcounty2 yt2 vdd 0 counter_input
xcounty3 yt3 vdd 0 counter_input
xcounty4 yt4 vdd 0 counter_input
xcounty5 yt5 vdd 0 counter_input
xcounty6 yt6 vdd 0 counter_input
xcounty7 yt7 vdd 0 counter_input
xcounty8 yt8 vdd 0 counter_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

option klu
save vdd x0 x1 x2 x3 x4 x5 x6 x7 x8 y0 y1 y2 y3 y4 y5 y6 y7 y8
tran 2p 10.5n
wrdata rings.txt v(vdd) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8)
.endc
.end
