* converter logic through d_cosim

.param vdd=1.8

Vdd vdd 0 {vdd}

* Stimulus
* Every tap rises once in each frame, so all 18 lap counts read 1 at the
* first CLK and 2 at the second. The matrix holds one ideal frame (M = 6),
* and the second frame is one lap of each ring later (M = 15), read with
* SIGN high, so CODE must be -9.
Vrstb rstb_source 0 pwl(0 0 1n 0 1.05n {vdd})
Rrstb rstb_source rstb 50
Vclk clk_source 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
Rclk clk_source clk 50
Vdone done_source 0 pulse(0 {vdd} 6n 50p 50p 13.95n 20n)
Rdone done_source done 50
Vsign sign_source 0 pwl(0 0 22n 0 22.05n {vdd})
Rsign sign_source sign 50
Vtap tap_source 0 pulse(0 {vdd} 3n 50p 50p 0.5n 20n)
Rtap tap_source tap 50
Cload_clk clk 0 5f
Cload_tap tap 0 5f

* Analog to logic
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
Ain [rstb clk sign done tap vdd 0] [d_rstb d_clk d_sign d_done d_tap hi lo] to_logic

* Converter logic, inputs from in[102] (Q80) down to in[0] (RSTB)
.model tdc_logic d_cosim simulation="$ROOT/build/cosim/tdc_cosim.so" delay=100p
Alogic [
+ lo hi hi hi hi lo lo lo lo
+ lo lo hi hi hi hi lo lo lo
+ lo lo hi hi hi hi hi lo lo
+ lo lo lo hi hi hi hi hi lo
+ lo lo lo lo hi hi hi hi hi
+ hi lo lo lo lo hi hi hi hi
+ hi lo lo lo lo lo hi hi hi
+ hi hi lo lo lo lo lo hi hi
+ hi hi hi lo lo lo lo lo hi
+ d_tap d_tap d_tap d_tap d_tap d_tap d_tap d_tap d_tap
+ d_tap d_tap d_tap d_tap d_tap d_tap d_tap d_tap d_tap
+ d_done d_sign d_clk d_rstb ]
+ [ d_m11 d_m10 d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ d_ovr d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 ]
+ tdc_logic

* Logic to analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
Aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_valid d_ovr
+ d_m0 d_m1 d_m2 d_m3 d_m4 d_m5 d_m6 d_m7 d_m8 d_m9 d_m10 d_m11]
+ [code0 code1 code2 code3 code4 code5 code6 code7 valid ovr
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11] to_analog

.options noinit
.csparam high={vdd}

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(valid) v(ovr) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(m7) v(m8) v(m9)
+ v(m10) v(m11)
tran 10p 60n

* Weigh the output bits
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) - 128*v(code7)) / high
let m = (v(m0) + 2*v(m1) + 4*v(m2) + 8*v(m3) + 16*v(m4) + 32*v(m5) + 64*v(m6)
+ + 128*v(m7) + 256*v(m8) + 512*v(m9) + 1024*v(m10) + 2048*v(m11)) / high
let flag_valid = v(valid) / high
let flag_ovr = v(ovr) / high

* Sample after RSTB and 5 ns after each rising CLK
* The outputs of a frame appear at the CLK after the one that reads it, so
* the first CLK registers nothing yet.
meas tran valid_0 find flag_valid at=5n
meas tran m_0 find m at=5n
meas tran valid_first find flag_valid at=15n
meas tran m_first find m at=15n
meas tran valid_1 find flag_valid at=35n
meas tran code_1 find code at=35n
meas tran ovr_1 find flag_ovr at=35n
meas tran m_1 find m at=35n
meas tran valid_2 find flag_valid at=55n
meas tran code_2 find code at=55n
meas tran ovr_2 find flag_ovr at=55n
meas tran m_2 find m at=55n

.endc

.end
