* ring pair alone, each tap loaded like its tap buffer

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

* input stage of the tap buffer, the Schmitt trigger and the two inverters on its output
.subckt tap_load IN VDD VSS
XMS1 sp IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 s IN sp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 s IN sn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4 sn IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5 sp s VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6 sn s VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1 a s VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMA2 a s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3 n s VDD VDD sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48
XMA4 n s VSS VSS sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 ad=0.168 as=0.168 pd=1.74 ps=1.74
.ends tap_load
xloadx0 x0 vdd 0 tap_load
xloadx1 x1 vdd 0 tap_load
xloadx2 x2 vdd 0 tap_load
xloadx3 x3 vdd 0 tap_load
xloadx4 x4 vdd 0 tap_load
xloadx5 x5 vdd 0 tap_load
xloadx6 x6 vdd 0 tap_load
xloadx7 x7 vdd 0 tap_load
xloadx8 x8 vdd 0 tap_load
xloady0 y0 vdd 0 tap_load
xloady1 y1 vdd 0 tap_load
xloady2 y2 vdd 0 tap_load
xloady3 y3 vdd 0 tap_load
xloady4 y4 vdd 0 tap_load
xloady5 y5 vdd 0 tap_load
xloady6 y6 vdd 0 tap_load
xloady7 y7 vdd 0 tap_load
xloady8 y8 vdd 0 tap_load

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
