* sense-amplifier flip-flop decisions

.param lap=1.296n t0=1n edge=50p
.param probe_r=0 probe_f=0
.csparam lap={lap}
.csparam t0={t0}
.csparam vddc={vdd}

vdd vdd 0 {vdd}
vddq vddq 0 {vdd}

* clock from one tap buffer, one rising edge a lap, high half the lap
* Each line carries eight more flip-flops (2.7 fF each) and 15 fF of wire. The clock and the true
* data line also carry the lap counter's four clock pins (1.788 fF each) and 15 fF of wire to the logic.
vck cks 0 pulse(0 {vdd} {t0} {edge} {edge} {lap/2-edge} {lap})
rck cks ckin 50
xck ckin 0 vdd ckline ckn vdd 0 tap_buffer
cline_ck ckline 0 59.15f

* data and complement from another tap buffer, lap k having its rising clock at t0+k*lap
* Laps 2 and 4 probe the sampling instant. Laps 6 to 17 raise D 20, 5 and 1 ps before and after it,
* and laps 18 to 29 lower D the same way. Lap 30 latches a 1 and laps 31 to 46 hold D low for 20 ns.
* Laps 46 to 49 move D once with the clock low and once with it high, for the input charge.
vd ds 0 pwl(0 0
+ {t0+2*lap+probe_r} 0 {t0+2*lap+probe_r+edge} {vdd}
+ {t0+4*lap+probe_f} {vdd} {t0+4*lap+probe_f+edge} 0
+ {t0+6*lap+probe_r-20p} 0 {t0+6*lap+probe_r-20p+edge} {vdd}
+ {t0+6*lap+0.75*lap} {vdd} {t0+6*lap+0.75*lap+edge} 0
+ {t0+8*lap+probe_r-5p} 0 {t0+8*lap+probe_r-5p+edge} {vdd}
+ {t0+8*lap+0.75*lap} {vdd} {t0+8*lap+0.75*lap+edge} 0
+ {t0+10*lap+probe_r-1p} 0 {t0+10*lap+probe_r-1p+edge} {vdd}
+ {t0+10*lap+0.75*lap} {vdd} {t0+10*lap+0.75*lap+edge} 0
+ {t0+12*lap+probe_r+1p} 0 {t0+12*lap+probe_r+1p+edge} {vdd}
+ {t0+12*lap+0.75*lap} {vdd} {t0+12*lap+0.75*lap+edge} 0
+ {t0+14*lap+probe_r+5p} 0 {t0+14*lap+probe_r+5p+edge} {vdd}
+ {t0+14*lap+0.75*lap} {vdd} {t0+14*lap+0.75*lap+edge} 0
+ {t0+16*lap+probe_r+20p} 0 {t0+16*lap+probe_r+20p+edge} {vdd}
+ {t0+16*lap+0.75*lap} {vdd} {t0+16*lap+0.75*lap+edge} 0
+ {t0+17*lap+0.75*lap} 0 {t0+17*lap+0.75*lap+edge} {vdd}
+ {t0+19*lap+probe_f-20p} {vdd} {t0+19*lap+probe_f-20p+edge} 0
+ {t0+19*lap+0.75*lap} 0 {t0+19*lap+0.75*lap+edge} {vdd}
+ {t0+21*lap+probe_f-5p} {vdd} {t0+21*lap+probe_f-5p+edge} 0
+ {t0+21*lap+0.75*lap} 0 {t0+21*lap+0.75*lap+edge} {vdd}
+ {t0+23*lap+probe_f-1p} {vdd} {t0+23*lap+probe_f-1p+edge} 0
+ {t0+23*lap+0.75*lap} 0 {t0+23*lap+0.75*lap+edge} {vdd}
+ {t0+25*lap+probe_f+1p} {vdd} {t0+25*lap+probe_f+1p+edge} 0
+ {t0+25*lap+0.75*lap} 0 {t0+25*lap+0.75*lap+edge} {vdd}
+ {t0+27*lap+probe_f+5p} {vdd} {t0+27*lap+probe_f+5p+edge} 0
+ {t0+27*lap+0.75*lap} 0 {t0+27*lap+0.75*lap+edge} {vdd}
+ {t0+29*lap+probe_f+20p} {vdd} {t0+29*lap+probe_f+20p+edge} 0
+ {t0+29*lap+0.75*lap} 0 {t0+29*lap+0.75*lap+edge} {vdd}
+ {t0+30*lap+0.75*lap} {vdd} {t0+30*lap+0.75*lap+edge} 0
+ {t0+46*lap+0.75*lap} 0 {t0+46*lap+0.75*lap+edge} {vdd}
+ {t0+47*lap+0.25*lap} {vdd} {t0+47*lap+0.25*lap+edge} 0
+ {t0+48*lap+0.25*lap} 0 {t0+48*lap+0.25*lap+edge} {vdd})
rd ds din 50
xd din 0 vdd dline dn vdd 0 tap_buffer
xdc dn dbline vdd 0 tap_complement
cline_d dline 0 59.15f
cline_db dbline 0 37f

* flip-flop with ammeters on its inputs and its own supply
vick ckline ck 0
vid dline d 0
vidb dbline db 0
xdut ck d db q vddq 0 saff

* logic input on Q
XPL qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNL qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ic v(xdut.s)={vdd} v(xdut.r)={vdd} v(q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save v(q) v(ck) v(d) i(vick) i(vid) i(vidb) i(vddq)

* find the data edge that the flip-flop sees at its clock edge, by bisection
set lo = -150e-12
set hi = 150e-12
repeat 16
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam probe_r = $mid
  reset
  let tstop = t0 + 2.9*lap
  tran 10p $&tstop
  let qprobe = -1
  meas tran qprobe find v(q) at=$&tstop > /dev/null
  if qprobe > vddc/2
    set lo = $mid
  else
    set hi = $mid
  end
  destroy all
end
let probe = ($lo + $hi)/2
set probe_rise = "$&probe"
alterparam probe_r = $probe_rise

set lo = -150e-12
set hi = 150e-12
repeat 16
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam probe_f = $mid
  reset
  let tstop = t0 + 4.9*lap
  tran 10p $&tstop
  let qprobe = -1
  meas tran qprobe find v(q) at=$&tstop > /dev/null
  if qprobe < vddc/2
    set lo = $mid
  else
    set hi = $mid
  end
  destroy all
end
let probe = ($lo + $hi)/2
set probe_fall = "$&probe"
alterparam probe_f = $probe_fall
reset

* run every case
let tstop = t0 + 50*lap
tran 10p $&tstop

* clock edges at the flip-flop
* A failed measure keeps its old value, so each one is preset to a value that fails its check.
let tcks = vector(50)
let k = 0
while k < 50
  let tck0 = t0 + k*lap
  let tck1 = t0 + (k + 0.5)*lap
  let tck = 0
  meas tran tck when v(ck)=vddc/2 rise=1 from=$&tck0 to=$&tck1 > /dev/null
  let tcks[k] = tck
  let k = k + 1
end

* expected Q after each lap's clock edge
* 9 marks the probes and the cases 1 ps from the sampling instant, which may take either rail.
compose expect values 9 0 9 1 9 0 1 0 1 0 9 0 9 0 0 0 0 0 1 0 1 0 1 9 1 9 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1
compose offset_case values 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose held values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0

* check every decision just before the clock falls, and every undecided one before the next clock edge
let stale = 0
let k = 1
while k < 50
  let tck = tcks[k]
  let qnow = -vddc
  if expect[k] < 2
    let tq = tck + 0.45*lap
    meas tran qnow find v(q) at=$&tq > /dev/null
    if abs(qnow - expect[k]*vddc) > 0.1*vddc
      let stale = stale + 1
    end
  else
    let tq = tck + 0.95*lap
    meas tran qnow find v(q) at=$&tq > /dev/null
    if min(abs(qnow), abs(qnow - vddc)) > 0.1*vddc
      let stale = stale + 1
    end
  end
  if held[k] > 0
    let tq = tck + 0.45*lap
    let qlow = -vddc
    let qhigh = -vddc
    meas tran qlow min v(q) from=$&tck to=$&tq > /dev/null
    meas tran qhigh max v(q) from=$&tck to=$&tq > /dev/null
    if max(abs(qlow - expect[k]*vddc), abs(qhigh - expect[k]*vddc)) > 0.1*vddc
      let stale = stale + 1
    end
  end
  let k = k + 1
end

* time Q into its final rail in every case near the sampling instant
* Q is settled when it has last entered the band within 10 % of the rail it ends on.
let resolve = 0
let k = 1
while k < 50
  if offset_case[k] > 0
    let tck = tcks[k]
    let tend = tck + 0.95*lap
    let qend = vddc/2
    let qlow = vddc/2
    let qhigh = vddc/2
    meas tran qend find v(q) at=$&tend > /dev/null
    meas tran qlow min v(q) from=$&tck to=$&tend > /dev/null
    meas tran qhigh max v(q) from=$&tck to=$&tend > /dev/null
    let tq = tck + 1
    if qend gt vddc/2
      if qlow gt 0.9*vddc
        let tq = tck
      else
        meas tran tq when v(q)=0.9*vddc rise=last from=$&tck to=$&tend > /dev/null
      end
    else
      if qhigh lt 0.1*vddc
        let tq = tck
      else
        meas tran tq when v(q)=0.1*vddc fall=last from=$&tck to=$&tend > /dev/null
      end
    end
    let resolve = max(resolve, tq - tck)
  end
  let k = k + 1
end

* Q must stay low for 20 ns once the stale 1 is replaced
let thold0 = tcks[31] + 300e-12
let thold1 = tcks[47]
let qhold = vddc
meas tran qhold max v(q) from=$&thold0 to=$&thold1 > /dev/null
if qhold > 0.1*vddc
  let stale = stale + 1
end

* sampling instant against the clock edge
let aperture = vector(2)
let k = 0
foreach lapno 2 4
  let tck = tcks[$lapno]
  let tck0 = tck - 0.2*lap
  let tck1 = tck + 0.2*lap
  let td = 1
  meas tran td when v(d)=vddc/2 cross=1 from=$&tck0 to=$&tck1 > /dev/null
  let aperture[k] = td - tck
  let k = k + 1
end

* energy of one clock lap, with and without a change of Q
let te0 = tcks[31] - 0.2*lap
let te1 = tcks[31] + 0.8*lap
let qsupply = 0
meas tran qsupply integ i(vddq) from=$&te0 to=$&te1 > /dev/null
let energy_change = -qsupply*vddc
let te0 = tcks[40] - 0.2*lap
let te1 = tcks[40] + 0.8*lap
let qsupply = 0
meas tran qsupply integ i(vddq) from=$&te0 to=$&te1 > /dev/null
let energy_same = -qsupply*vddc

* input charge over one rising edge (D with the clock low, then high; DB likewise)
let tc0 = tcks[40] - 150e-12
let tc1 = tcks[40] + 250e-12
let qck = 0
meas tran qck integ i(vick) from=$&tc0 to=$&tc1 > /dev/null
let charges = vector(4)
let k = 0
foreach edgelap 46.75 48.25 30.75 47.25
  let tc0 = t0 + $edgelap*lap
  let tc1 = t0 + ($edgelap + 0.9)*lap
  let tpin = 0
  let qin = 0
  if k < 2
    meas tran tpin when v(d)=vddc/2 rise=1 from=$&tc0 to=$&tc1 > /dev/null
  else
    meas tran tpin when v(d)=vddc/2 fall=1 from=$&tc0 to=$&tc1 > /dev/null
  end
  let tc0 = tpin - 150e-12
  let tc1 = tpin + 250e-12
  if k < 2
    meas tran qin integ i(vid) from=$&tc0 to=$&tc1 > /dev/null
  else
    meas tran qin integ i(vidb) from=$&tc0 to=$&tc1 > /dev/null
  end
  let charges[k] = qin
  let k = k + 1
end

let stale_decisions = stale
let resolve_ps = resolve*1e12
let aperture_rise_ps = aperture[0]*1e12
let aperture_fall_ps = aperture[1]*1e12
let energy_fj = max(energy_change, energy_same)*1e15
let ck_cap_ff = qck/vddc*1e15
let d_cap_ff = (charges[0] + charges[1])/2/vddc*1e15
let db_cap_ff = (charges[2] + charges[3])/2/vddc*1e15
echo "stale_decisions = $&stale_decisions"
echo "resolve_ps = $&resolve_ps"
echo "aperture_rise_ps = $&aperture_rise_ps"
echo "aperture_fall_ps = $&aperture_fall_ps"
echo "energy_fj = $&energy_fj"
echo "ck_cap_ff = $&ck_cap_ff"
echo "d_cap_ff = $&d_cap_ff"
echo "db_cap_ff = $&db_cap_ff"
.endc
.end
