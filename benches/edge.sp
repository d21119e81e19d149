* edge-order detector skew and sign

vdd vdd 0 {vdd}
vdet vdet 0 {vdd}

* 50 MHz sample clock, falling at 2 ns and every 20 ns after
vclk clk_source 0 pulse({vdd} 0 2n 50p 50p 9.95n 20n)
rclk clk_source clk 50

* START 2.5 ns after each clock fall, STOP at T = -1.0 to +1.0 ns
* Frame 9 has a second START edge before STOP, frame 10 a START edge during the clear pulse.
vstart start_source 0 pwl(0 0
+ 4.500n 0 4.550n {vdd} 8.500n {vdd} 8.550n 0
+ 24.500n 0 24.550n {vdd} 28.500n {vdd} 28.550n 0
+ 44.500n 0 44.550n {vdd} 48.500n {vdd} 48.550n 0
+ 64.500n 0 64.550n {vdd} 68.500n {vdd} 68.550n 0
+ 84.500n 0 84.550n {vdd} 88.500n {vdd} 88.550n 0
+ 104.500n 0 104.550n {vdd} 108.500n {vdd} 108.550n 0
+ 124.500n 0 124.550n {vdd} 128.500n {vdd} 128.550n 0
+ 144.500n 0 144.550n {vdd} 148.500n {vdd} 148.550n 0
+ 164.500n 0 164.550n {vdd} 168.500n {vdd} 168.550n 0
+ 184.500n 0 184.550n {vdd} 184.650n {vdd} 184.700n 0
+ 184.800n 0 184.850n {vdd} 188.500n {vdd} 188.550n 0
+ 202.300n 0 202.350n {vdd} 203.500n {vdd} 203.550n 0
+ 204.500n 0 204.550n {vdd} 208.500n {vdd} 208.550n 0)
rstart start_source start 50
vstop stop_source 0 pwl(0 0
+ 3.500n 0 3.550n {vdd} 7.500n {vdd} 7.550n 0
+ 24.000n 0 24.050n {vdd} 28.000n {vdd} 28.050n 0
+ 44.300n 0 44.350n {vdd} 48.300n {vdd} 48.350n 0
+ 64.450n 0 64.500n {vdd} 68.450n {vdd} 68.500n 0
+ 84.500n 0 84.550n {vdd} 88.500n {vdd} 88.550n 0
+ 104.550n 0 104.600n {vdd} 108.550n {vdd} 108.600n 0
+ 124.700n 0 124.750n {vdd} 128.700n {vdd} 128.750n 0
+ 145.000n 0 145.050n {vdd} 149.000n {vdd} 149.050n 0
+ 165.500n 0 165.550n {vdd} 169.500n {vdd} 169.550n 0
+ 185.000n 0 185.050n {vdd} 189.000n {vdd} 189.050n 0
+ 204.100n 0 204.150n {vdd} 208.100n {vdd} 208.150n 0)
rstop stop_source stop 50

* DONE high at the start as at the end of a frame, then 3 ns after the second edge of each frame,
* cleared 0.4 ns after the next clock fall as the gate driver does
vdone done_source 0 pwl(0 {vdd} 2.400n {vdd} 2.450n 0
+ 7.500n 0 7.550n {vdd} 22.400n {vdd} 22.450n 0
+ 27.500n 0 27.550n {vdd} 42.400n {vdd} 42.450n 0
+ 47.500n 0 47.550n {vdd} 62.400n {vdd} 62.450n 0
+ 67.500n 0 67.550n {vdd} 82.400n {vdd} 82.450n 0
+ 87.500n 0 87.550n {vdd} 102.400n {vdd} 102.450n 0
+ 107.550n 0 107.600n {vdd} 122.400n {vdd} 122.450n 0
+ 127.700n 0 127.750n {vdd} 142.400n {vdd} 142.450n 0
+ 148.000n 0 148.050n {vdd} 162.400n {vdd} 162.450n 0
+ 168.500n 0 168.550n {vdd} 182.400n {vdd} 182.450n 0
+ 188.000n 0 188.050n {vdd} 202.400n {vdd} 202.450n 0
+ 207.500n 0 207.550n {vdd} 222.400n {vdd} 222.450n 0)
rdone done_source done 50

xdut start stop clk done reqx reqy sign vdet 0 edge_order

* gate driver inputs on REQX and REQY, with their wire
XPX1 nx1 reqx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNX1 nx1 reqx 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPY1 ny1 reqy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNY1 ny1 reqy 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cwire_reqx reqx 0 4f
cwire_reqy reqy 0 4f

* logic input on SIGN
XPS sload sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNS sload sign 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* resolve sub-picosecond skews with tight tolerances, and let the step grow between edges
.option reltol=1e-5 trtol=1
.option klu

* start as a frame ends, with both records set and DONE high, so that the first frame begins from
* the same cleared state as every later one
.ic v(xdut.qbs)=0 v(xdut.qbp)=0 v(xdut.gs)={vdd} v(xdut.gp)=0 v(xdut.m)={vdd}

.control
set num_threads=1
save v(clk) v(start) v(stop) v(done) v(reqx) v(reqy) v(sign) v(xdut.rclr) i(vdet)
tran 5p 222n 0 100p
* edge_measure.py reads these columns in this order
wrdata edge_waves.txt v(clk) v(start) v(stop) v(done) v(reqx) v(reqy) v(sign) v(xdut.rclr)

* average detector current over the frame at T = +0.5 ns
meas tran detector_current avg i(vdet) from=142n to=162n
let idd_ua = -detector_current*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
