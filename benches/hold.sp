* held ring phase across a long gated-off interval

.param stop=5.4n hold=1n

* supplies and load bias
vdd vdd 0 {vdd}
.include $ROOT/benches/bias.spice
vctrl vctrl_source 0 {vctrl_bias}
rctrl vctrl_source vctrl 10

* reset, run, stop both rings together, hold, restart
vrst rstb_source 0 pwl(0 0 0.3n 0 0.35n {vdd})
rrst rstb_source rstb 50
ven en_source 0 pwl(0 0 0.4n 0 0.45n {vdd} {stop} {vdd} {stop+50p} 0 {stop+hold} 0 {stop+hold+50p} {vdd})
renx en_source enx 50
reny en_source eny 50
venb enb_source 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0 {stop} 0 {stop+50p} {vdd} {stop+hold} {vdd} {stop+hold+50p} 0)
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

* tap buffers load the ring nodes, their outputs carry the line wire only
xbufx0 x0 holdx holdxb xt0 xtn0 vdd 0 tap_buffer
xcompx0 xtn0 xtb0 vdd 0 tap_complement
cwxt0 xt0 0 15f
cwxtb0 xtb0 0 15f
xbufx1 x1 holdx holdxb xt1 xtn1 vdd 0 tap_buffer
xcompx1 xtn1 xtb1 vdd 0 tap_complement
cwxt1 xt1 0 15f
cwxtb1 xtb1 0 15f
xbufx2 x2 holdx holdxb xt2 xtn2 vdd 0 tap_buffer
xcompx2 xtn2 xtb2 vdd 0 tap_complement
cwxt2 xt2 0 15f
cwxtb2 xtb2 0 15f
xbufx3 x3 holdx holdxb xt3 xtn3 vdd 0 tap_buffer
xcompx3 xtn3 xtb3 vdd 0 tap_complement
cwxt3 xt3 0 15f
cwxtb3 xtb3 0 15f
xbufx4 x4 holdx holdxb xt4 xtn4 vdd 0 tap_buffer
xcompx4 xtn4 xtb4 vdd 0 tap_complement
cwxt4 xt4 0 15f
cwxtb4 xtb4 0 15f
xbufx5 x5 holdx holdxb xt5 xtn5 vdd 0 tap_buffer
xcompx5 xtn5 xtb5 vdd 0 tap_complement
cwxt5 xt5 0 15f
cwxtb5 xtb5 0 15f
xbufx6 x6 holdx holdxb xt6 xtn6 vdd 0 tap_buffer
xcompx6 xtn6 xtb6 vdd 0 tap_complement
cwxt6 xt6 0 15f
cwxtb6 xtb6 0 15f
xbufx7 x7 holdx holdxb xt7 xtn7 vdd 0 tap_buffer
xcompx7 xtn7 xtb7 vdd 0 tap_complement
cwxt7 xt7 0 15f
cwxtb7 xtb7 0 15f
xbufx8 x8 holdx holdxb xt8 xtn8 vdd 0 tap_buffer
xcompx8 xtn8 xtb8 vdd 0 tap_complement
cwxt8 xt8 0 15f
cwxtb8 xtb8 0 15f
xbufy0 y0 holdy holdyb yt0 ytn0 vdd 0 tap_buffer
cwyt0 yt0 0 15f
xbufy1 y1 holdy holdyb yt1 ytn1 vdd 0 tap_buffer
cwyt1 yt1 0 15f
xbufy2 y2 holdy holdyb yt2 ytn2 vdd 0 tap_buffer
cwyt2 yt2 0 15f
xbufy3 y3 holdy holdyb yt3 ytn3 vdd 0 tap_buffer
cwyt3 yt3 0 15f
xbufy4 y4 holdy holdyb yt4 ytn4 vdd 0 tap_buffer
cwyt4 yt4 0 15f
xbufy5 y5 holdy holdyb yt5 ytn5 vdd 0 tap_buffer
cwyt5 yt5 0 15f
xbufy6 y6 holdy holdyb yt6 ytn6 vdd 0 tap_buffer
cwyt6 yt6 0 15f
xbufy7 y7 holdy holdyb yt7 ytn7 vdd 0 tap_buffer
cwyt7 yt7 0 15f
xbufy8 y8 holdy holdyb yt8 ytn8 vdd 0 tap_buffer
cwyt8 yt8 0 15f

* one more tap buffer, swept slowly up and down, loaded like a matrix line
vsweep sweep_source 0 0
rsweep sweep_source sweep 50
xswept sweep 0 vdd swept swept_n vdd 0 tap_buffer
xsweptc swept_n swept_b vdd 0 tap_complement
cwswept swept 0 35f
cwswept_b swept_b 0 35f
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu

* OUT and OUTB must sit at a rail for every frozen input, sweeping up and then down
dc vsweep 0 $&supply 5m
let up = vecmax(0.5 * ($&supply - abs(2 * v(swept) - $&supply)))
let upb = vecmax(0.5 * ($&supply - abs(2 * v(swept_b) - $&supply)))
dc vsweep $&supply 0 -5m
let down = vecmax(0.5 * ($&supply - abs(2 * v(swept) - $&supply)))
let downb = vecmax(0.5 * ($&supply - abs(2 * v(swept_b) - $&supply)))
let rising = 0.5 * (dc1.up + dc1.upb + abs(dc1.up - dc1.upb))
let falling = 0.5 * (down + downb + abs(down - downb))
let buffer_midrail_mv = 500 * (rising + falling + abs(rising - falling))
echo "buffer_midrail_mv = $&buffer_midrail_mv"

save vdd enx x0 x1 x2 x3 x4 x5 x6 x7 x8 y0 y1 y2 y3 y4 y5 y6 y7 y8

* Every stop runs twice, held 1 ns and 21 ns, so the two differ by 20 ns of hold and the short
* hold outlasts the enable buffers of the drawn pair (about 0.3 ns). The four stops are 45 ps
* apart, about half an inverter of X at ff, so they catch nodes at different points of their edges.
alterparam stop=5400p
alterparam hold=1n
reset
tran 5p 10.200n
wrdata hold_0_short.txt v(vdd) v(enx) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8)
destroy all
alterparam stop=5400p
alterparam hold=21n
reset
tran 5p 30.200n
wrdata hold_0_long.txt v(vdd) v(enx) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8)
destroy all
alterparam stop=5445p
alterparam hold=1n
reset
tran 5p 10.245n
wrdata hold_1_short.txt v(vdd) v(enx) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8)
destroy all
alterparam stop=5445p
alterparam hold=21n
reset
tran 5p 30.245n
wrdata hold_1_long.txt v(vdd) v(enx) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8)
destroy all
alterparam stop=5490p
alterparam hold=1n
reset
tran 5p 10.290n
wrdata hold_2_short.txt v(vdd) v(enx) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8)
destroy all
alterparam stop=5490p
alterparam hold=21n
reset
tran 5p 30.290n
wrdata hold_2_long.txt v(vdd) v(enx) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8)
destroy all
alterparam stop=5535p
alterparam hold=1n
reset
tran 5p 10.335n
wrdata hold_3_short.txt v(vdd) v(enx) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8)
destroy all
alterparam stop=5535p
alterparam hold=21n
reset
tran 5p 30.335n
wrdata hold_3_long.txt v(vdd) v(enx) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8)
destroy all
.endc
.end
