* ring start-up after a supply ramp

* supply ramp, reset held low until after the ramp, both rings enabled after the release
vdd vdd 0 pwl(0 0 20n {vdd})
.include $ROOT/benches/bias.spice
vctrl vctrl_source 0 {vctrl_bias}
rctrl vctrl_source vctrl 10
vrst rstb_source 0 pwl(0 0 25n 0 25.05n {vdd})
rrst rstb_source rstb 50
ven en_source 0 pwl(0 0 26n 0 26.05n {vdd})
renx en_source enx 50
reny en_source eny 50
venb enb_source 0 pwl(0 0 20n {vdd} 26n {vdd} 26.05n 0)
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

* tap buffers, each line loaded like nine matrix inputs and its wire
.subckt line_load A VSS
XM1 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=16.2 l=0.15 ad=4.698 as=4.698 pd=32.98 ps=32.98
Cw A VSS 15f
.ends line_load
xbufx0 x0 holdx holdxb xt0 xtn0 vdd 0 tap_buffer
xcompx0 xtn0 xtb0 vdd 0 tap_complement
xloadx0 xt0 0 line_load
xloadbx0 xtb0 0 line_load
xbufx1 x1 holdx holdxb xt1 xtn1 vdd 0 tap_buffer
xcompx1 xtn1 xtb1 vdd 0 tap_complement
xloadx1 xt1 0 line_load
xloadbx1 xtb1 0 line_load
xbufx2 x2 holdx holdxb xt2 xtn2 vdd 0 tap_buffer
xcompx2 xtn2 xtb2 vdd 0 tap_complement
xloadx2 xt2 0 line_load
xloadbx2 xtb2 0 line_load
xbufx3 x3 holdx holdxb xt3 xtn3 vdd 0 tap_buffer
xcompx3 xtn3 xtb3 vdd 0 tap_complement
xloadx3 xt3 0 line_load
xloadbx3 xtb3 0 line_load
xbufx4 x4 holdx holdxb xt4 xtn4 vdd 0 tap_buffer
xcompx4 xtn4 xtb4 vdd 0 tap_complement
xloadx4 xt4 0 line_load
xloadbx4 xtb4 0 line_load
xbufx5 x5 holdx holdxb xt5 xtn5 vdd 0 tap_buffer
xcompx5 xtn5 xtb5 vdd 0 tap_complement
xloadx5 xt5 0 line_load
xloadbx5 xtb5 0 line_load
xbufx6 x6 holdx holdxb xt6 xtn6 vdd 0 tap_buffer
xcompx6 xtn6 xtb6 vdd 0 tap_complement
xloadx6 xt6 0 line_load
xloadbx6 xtb6 0 line_load
xbufx7 x7 holdx holdxb xt7 xtn7 vdd 0 tap_buffer
xcompx7 xtn7 xtb7 vdd 0 tap_complement
xloadx7 xt7 0 line_load
xloadbx7 xtb7 0 line_load
xbufx8 x8 holdx holdxb xt8 xtn8 vdd 0 tap_buffer
xcompx8 xtn8 xtb8 vdd 0 tap_complement
xloadx8 xt8 0 line_load
xloadbx8 xtb8 0 line_load
xbufy0 y0 holdy holdyb yt0 ytn0 vdd 0 tap_buffer
xloady0 yt0 0 line_load
xbufy1 y1 holdy holdyb yt1 ytn1 vdd 0 tap_buffer
xloady1 yt1 0 line_load
xbufy2 y2 holdy holdyb yt2 ytn2 vdd 0 tap_buffer
xloady2 yt2 0 line_load
xbufy3 y3 holdy holdyb yt3 ytn3 vdd 0 tap_buffer
xloady3 yt3 0 line_load
xbufy4 y4 holdy holdyb yt4 ytn4 vdd 0 tap_buffer
xloady4 yt4 0 line_load
xbufy5 y5 holdy holdyb yt5 ytn5 vdd 0 tap_buffer
xloady5 yt5 0 line_load
xbufy6 y6 holdy holdyb yt6 ytn6 vdd 0 tap_buffer
xloady6 yt6 0 line_load
xbufy7 y7 holdy holdyb yt7 ytn7 vdd 0 tap_buffer
xloady7 yt7 0 line_load
xbufy8 y8 holdy holdyb yt8 ytn8 vdd 0 tap_buffer
xloady8 yt8 0 line_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu

save vdd rstb x0 x1 x2 x3 x4 x5 x6 x7 x8 y0 y1 y2 y3 y4 y5 y6 y7 y8
tran 5p 33n
wrdata startup.txt v(vdd) v(rstb) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8)
.endc
.end
