* free-running gated rings with the sampling matrix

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

* sampling matrix
* Its supply net must not share a name with a parameter, because ngspice rewrites such a
* node on an instance line of more than 100 nodes.
vddm vddm 0 {vdd}
.include $ROOT/spice/saff_matrix.spice
xmatrix yt0 yt1 yt2 yt3 yt4 yt5 yt6 yt7 yt8
+ xt0 xt1 xt2 xt3 xt4 xt5 xt6 xt7 xt8
+ xtb0 xtb1 xtb2 xtb3 xtb4 xtb5 xtb6 xtb7 xtb8
+ q0 q1 q2 q3 q4 q5 q6 q7 q8
+ q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 q22 q23 q24 q25 q26
+ q27 q28 q29 q30 q31 q32 q33 q34 q35
+ q36 q37 q38 q39 q40 q41 q42 q43 q44
+ q45 q46 q47 q48 q49 q50 q51 q52 q53
+ q54 q55 q56 q57 q58 q59 q60 q61 q62
+ q63 q64 q65 q66 q67 q68 q69 q70 q71
+ q72 q73 q74 q75 q76 q77 q78 q79 q80
+ vddm 0 saff_matrix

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
