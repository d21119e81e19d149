gate driver window and enable skew

* Gating thresholds of the ring pair, where a header or footer passes 10 % of a stage's current
* with the input device on and the output at mid-rail. They come from a DC sweep of one gated
* stage of spice/gro_pair.spice at each corner (footer nfet 7/0.15, header pfet_01v8_hvt 16/0.18)
* and must be renewed whenever that gating changes. The corner is told apart by its supply.
.param footer_tt=0.81 header_tt=0.73
.param footer_ss=0.87 header_ss=0.44
.param footer_ff=0.73 header_ff=1.09
.param footer_level={vdd < 1.7 ? footer_ss : (vdd > 1.9 ? footer_ff : footer_tt)}
.param header_level={vdd < 1.7 ? header_ss : (vdd > 1.9 ? header_ff : header_tt)}

* CLK falls at 10 ns. REQX comes 1.5 ns later, the earliest that the timing rule allows, so the
* start skew also shows a release of the rings that is still under way; REQY 0.5 ns after REQX.
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rsts rstb 50
vrx rxs 0 pwl(0 0 11.5n 0 11.55n {vdd} 19.9n {vdd} 19.95n 0)
rrx rxs reqx 50
vry rys 0 pwl(0 0 12.0n 0 12.05n {vdd} 19.9n {vdd} 19.95n 0)
rry rys reqy 50
xdut reqx reqy clk rstb ytn0 ytn1 ytn2 ytn3 ytn4 ytn5 ytn6 ytn7 ytn8 enx enxb eny enyb done vdrv 0 gate_driver
.include $ROOT/benches/bias.spice
vctrl vctrl 0 {vctrl_bias}
cwx enx 0 10f
cwxb enxb 0 10f
cwy eny 0 10f
cwyb enyb 0 10f
xrings enx enxb eny enyb rstb vctrl x0 x1 x2 x3 x4 x5 x6 x7 x8 y0 y1 y2 y3 y4 y5 y6 y7 y8 vdd 0 gro_pair

* tap buffer hold on DONE, ring X's side loaded like its nine tap buffers and their wire
xhold done rstb holdx holdxb holdy holdyb vdd 0 tap_hold
choldx holdx 0 42f
choldxb holdxb 0 31f
cwholdy holdy 0 15f
cwholdyb holdyb 0 15f

* Y tap buffers, which clock the window timer's flags, each line loaded like its nine SAFF clock
* inputs and its wire (ring X carries no buffers here, so its loads differ from the core)
.subckt line_load A VSS
XM1 VSS A VSS VSS sky130_fd_pr__nfet_01v8 w=16.2 l=0.15 ad=4.698 as=4.698 pd=32.98 ps=32.98
Cw A VSS 15f
.ends line_load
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

* hand the threshold levels to the measures
vfooter footer_ref 0 {footer_level}
vheader header_ref 0 {header_level}

* resolve sub-picosecond skews with tight tolerances, and let the step grow while nothing moves
.option klu reltol=1e-4 trtol=1
.control
set num_threads=1
save v(enx) v(enxb) v(eny) v(enyb) v(xrings.xfoot) v(xrings.xhead) v(xrings.yfoot) v(xrings.yhead) v(done) v(xdut.armed) v(xdut.clr) v(footer_ref) v(header_ref) i(vdrv) v(y0) v(y4)
tran 2p 24n 0 20p

* edges at mid-rail
meas tran tx_on when v(enx)=0.9 rise=1
meas tran ty_on when v(eny)=0.9 rise=1
meas tran tx_off when v(enx)=0.9 fall=1
meas tran ty_off when v(eny)=0.9 fall=1
meas tran txb_on when v(enxb)=0.9 fall=1
meas tran tyb_on when v(enyb)=0.9 fall=1
meas tran tdone when v(done)=0.9 rise=1 from=11n
meas tran tarmed when v(xdut.armed)=0.9 rise=1
meas tran tclr_on when v(xdut.clr)=0.9 rise=1 from=9n
meas tran tclr_off when v(xdut.clr)=0.9 fall=1 from=9n

* edges at the footers' and headers' own gates and thresholds, behind the rings' local buffers
meas tran tfx_on when v(xrings.xfoot)=v(footer_ref) rise=1
meas tran tfy_on when v(xrings.yfoot)=v(footer_ref) rise=1
meas tran tfx_off when v(xrings.xfoot)=v(footer_ref) fall=1
meas tran tfy_off when v(xrings.yfoot)=v(footer_ref) fall=1
meas tran thx_on when v(xrings.xhead)=v(header_ref) fall=1
meas tran thy_on when v(xrings.yhead)=v(header_ref) fall=1
meas tran thx_off when v(xrings.xhead)=v(header_ref) rise=1
meas tran thy_off when v(xrings.yhead)=v(header_ref) rise=1

* first lap of ring Y, from its reset wavefront, for the window in Y taps
meas tran ty0 when v(y0)=0.9 rise=1 from=12n
meas tran ty4 when v(y4)=0.9 rise=1 from=12n

* average driver current over one 20 ns frame, ring enables included
meas tran drive_current avg i(vdrv) from=4n to=24n

* take each ring's start at the later and its stop at the earlier of its footers and headers
let tsx_on = (tfx_on + thx_on + abs(tfx_on - thx_on))/2
let tsy_on = (tfy_on + thy_on + abs(tfy_on - thy_on))/2
let tsx_off = (tfx_off + thx_off - abs(tfx_off - thx_off))/2
let tsy_off = (tfy_off + thy_off - abs(tfy_off - thy_off))/2

* Round to 1 fs: the X and Y paths are alike and a bare difference can print as -1e-12.
let window_ns = (ty_off - ty_on)*1e9
let start_skew_ps = floor(((tsx_on - 11.525e-9) - (tsy_on - 12.025e-9))*1e15 + 0.5)/1000
let stop_skew_ps = floor((tsx_off - tsy_off)*1e15 + 0.5)/1000
let start_midrail_skew_ps = floor(((tx_on - 11.525e-9) - (ty_on - 12.025e-9))*1e15 + 0.5)/1000
let stop_midrail_skew_ps = floor((tx_off - ty_off)*1e15 + 0.5)/1000
let start_footer_skew_ps = floor(((tfx_on - 11.525e-9) - (tfy_on - 12.025e-9))*1e15 + 0.5)/1000
let start_header_skew_ps = floor(((thx_on - 11.525e-9) - (thy_on - 12.025e-9))*1e15 + 0.5)/1000
let stop_footer_skew_ps = floor((tfx_off - tfy_off)*1e15 + 0.5)/1000
let stop_header_skew_ps = floor((thx_off - thy_off)*1e15 + 0.5)/1000
let enb_lag_ps = (tyb_on - ty_on)*1e12
let header_lag_ps = (thy_on - tfy_on)*1e12
let header_stop_lead_ps = (tfy_off - thy_off)*1e12
let armed_ns = (tarmed - 10.025e-9)*1e9
let clear_ns = (tclr_off - tclr_on)*1e9
let done_to_stop_ps = (ty_off - tdone)*1e12
let idd_ua = -drive_current*1e6
let window_taps = 1 + (tsy_off - ty0)*4/(ty4 - ty0)
echo "window_ns = $&window_ns"
echo "window_taps = $&window_taps"
echo "start_skew_ps = $&start_skew_ps"
echo "stop_skew_ps = $&stop_skew_ps"
echo "start_midrail_skew_ps = $&start_midrail_skew_ps"
echo "stop_midrail_skew_ps = $&stop_midrail_skew_ps"
echo "start_footer_skew_ps = $&start_footer_skew_ps"
echo "start_header_skew_ps = $&start_header_skew_ps"
echo "stop_footer_skew_ps = $&stop_footer_skew_ps"
echo "stop_header_skew_ps = $&stop_header_skew_ps"
echo "enb_lag_ps = $&enb_lag_ps"
echo "header_lag_ps = $&header_lag_ps"
echo "header_stop_lead_ps = $&header_stop_lead_ps"
echo "armed_ns = $&armed_ns"
echo "clear_ns = $&clear_ns"
echo "done_to_stop_ps = $&done_to_stop_ps"
echo "idd_ua = $&idd_ua"
.endc
.end
