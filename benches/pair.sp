* ring pair alone, each tap loaded by its tap buffer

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

* tap buffers tracking, as while the rings run, outputs unloaded
.include $ROOT/spice/tap_buffer.spice
xloadx0 x0 0 vdd xt0 xn0 vdd 0 tap_buffer
xloadx1 x1 0 vdd xt1 xn1 vdd 0 tap_buffer
xloadx2 x2 0 vdd xt2 xn2 vdd 0 tap_buffer
xloadx3 x3 0 vdd xt3 xn3 vdd 0 tap_buffer
xloadx4 x4 0 vdd xt4 xn4 vdd 0 tap_buffer
xloadx5 x5 0 vdd xt5 xn5 vdd 0 tap_buffer
xloadx6 x6 0 vdd xt6 xn6 vdd 0 tap_buffer
xloadx7 x7 0 vdd xt7 xn7 vdd 0 tap_buffer
xloadx8 x8 0 vdd xt8 xn8 vdd 0 tap_buffer
xloady0 y0 0 vdd yt0 yn0 vdd 0 tap_buffer
xloady1 y1 0 vdd yt1 yn1 vdd 0 tap_buffer
xloady2 y2 0 vdd yt2 yn2 vdd 0 tap_buffer
xloady3 y3 0 vdd yt3 yn3 vdd 0 tap_buffer
xloady4 y4 0 vdd yt4 yn4 vdd 0 tap_buffer
xloady5 y5 0 vdd yt5 yn5 vdd 0 tap_buffer
xloady6 y6 0 vdd yt6 yn6 vdd 0 tap_buffer
xloady7 y7 0 vdd yt7 yn7 vdd 0 tap_buffer
xloady8 y8 0 vdd yt8 yn8 vdd 0 tap_buffer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu

save vdd x0 x1 x2 x3 x4 x5 x6 x7 x8 y0 y1 y2 y3 y4 y5 y6 y7 y8
tran 2p 14n
wrdata rings.txt v(vdd) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8)
.endc
.end
