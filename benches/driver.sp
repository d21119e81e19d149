gate driver window and enable skew
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rsts rstb 50
vrx rxs 0 pwl(0 0 12.5n 0 12.55n {vdd} 19.9n {vdd} 19.95n 0)
rrx rxs reqx 50
vry rys 0 pwl(0 0 13.0n 0 13.05n {vdd} 19.9n {vdd} 19.95n 0)
rry rys reqy 50
xdut reqx reqy clk rstb enx enxb eny enyb done vdd 0 gate_driver
.include $ROOT/benches/bias.spice
vctrl vctrl 0 {vctrl_bias}
cwx enx 0 10f
cwxb enxb 0 10f
cwy eny 0 10f
cwyb enyb 0 10f
xrings enx enxb eny enyb rstb vctrl x0 x1 x2 x3 x4 x5 x6 x7 x8 y0 y1 y2 y3 y4 y5 y6 y7 y8 vdd 0 gro_pair
.control
set num_threads=1
tran 2p 24n
meas tran tx_on when v(enx)=0.9 rise=1
meas tran ty_on when v(eny)=0.9 rise=1
meas tran tx_off when v(enx)=0.9 fall=1
meas tran ty_off when v(eny)=0.9 fall=1
meas tran txb_on when v(enxb)=0.9 fall=1
meas tran tyb_on when v(enyb)=0.9 fall=1
meas tran tdone when v(done)=0.9 rise=1
meas tran tarmed when v(xdut.armed)=0.9 rise=1
let window_ns = (ty_off - ty_on)*1e9
* round to 1 fs, the X and Y paths are alike and a bare difference can print as -1e-12
let start_skew_ps = floor(((tx_on - 12.525e-9) - (ty_on - 13.025e-9))*1e15 + 0.5)/1000
let stop_skew_ps = floor((tx_off - ty_off)*1e15 + 0.5)/1000
let enb_lag_ps = (tyb_on - ty_on)*1e12
let armed_ns = (tarmed - 10.025e-9)*1e9
echo "window_ns = $&window_ns"
echo "start_skew_ps = $&start_skew_ps"
echo "stop_skew_ps = $&stop_skew_ps"
echo "enb_lag_ps = $&enb_lag_ps"
echo "armed_ns = $&armed_ns"
.endc
.end
