comparator: StrongARM with the threshold ladder, real strobe edges and the declogic load

.include ../ip/strongarm.spice
.include ../ip/refladder.spice
.include ../ip/declogic.spice

.param vin = 0.16
.param vcal = 0
.param selv = 0
.csparam vddc = {vdd}

* ---- SOURCES AND LADDER
vdd vdd 0 {vdd}
* reference and common mode through 100 ohm
vrp rps 0 {vcm+vref/2}
rrp rps refp 100
vrn rns 0 {vcm-vref/2}
rrn rns refn 100
vvcm vcms 0 {vcm}
rvcm vcms vcm 100
xlad refp refn th3 th5 0 refladder

* sub-ADC input, 1 ns edges
vip ips 0 pwl(0 {vcm} 2n {vcm} 3n {vcm+vin/2})
rip ips inp 100
vin ins 0 pwl(0 {vcm} 2n {vcm} 3n {vcm-vin/2})
rin ins inn 100
* calibration input
vcp cps 0 pwl(0 {vcm} 2n {vcm} 3n {vcm+vcal/2})
rcp cps cip 100
vcn cns 0 pwl(0 {vcm} 2n {vcm} 3n {vcm-vcal/2})
rcn cns cin 100

* select through two inverters
vsel selsrc 0 {selv*vdd}
xns1 selb selsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps1 selb selsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns2 sel selb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps2 sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strobes through clkgen-like inverters
vsbs sbsn 0 pulse({vdd} 0 10n 200p 200p 100n 200n)
vsbc sbcn 0 pulse({vdd} 0 10n 200p 200p 100n 200n)
xnsb stbs_i sbsn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsb stbs_i sbsn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncb stbc_i sbcn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcb stbc_i sbcn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- COMPARATOR AND LOADS
xcmp vdd 0 inp inn th5 th3 cip cin vcm sel selb stbs_i stbc_i q qb strongarm

* Q into declogic, QB alike
* P2 from 5 ns
vp2 p2n 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
xnp2 p2 p2n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2 p2 p2n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdec vdd 0 q 0 0 0 0 p2 smp smz smn spp spz spn dp dn declogic
xnqb qbl qb 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpqb qbl qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* select loads, ~150 fF each
xl1 smp 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xl2 smz 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xl3 smn 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xl4 spp 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xl5 spz 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xl6 spn 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

.control
set num_threads=1
set fail = 0
let vh = 0.5*vddc
set vhs = "$&vh"

* ---- DECISION, KICK-BACK AND LADDER
* 10 mV overdrive
alterparam vin = 0.16
alterparam selv = 0
reset
tran 5p 212n
let vh = $vhs
let tdec = -1
let tsel = -1
meas tran tdec trig v(stbs_i) val=$&vh rise=1 targ v(q) val=$&vh rise=1
meas tran tsel trig v(stbs_i) val=$&vh rise=1 targ v(smp) val=$&vh rise=1
* kick-back and tap settling on TH5 - TH3
let dth = v(th5) - v(th3)
let tq = -1
meas tran tq find dth at=9.9n
let tl = -1
meas tran tl find dth at=209.9n
let dmax = -1
let dmin = -1
meas tran dmax max dth from=9.9n to=30n
meas tran dmin min dth from=9.9n to=30n
let ilad = 0
meas tran ilad avg i(vrp) from=150n to=200n
if tdec < 0
  echo "ERROR: no decision at 10 mV overdrive"
  set fail = 1
end
if tsel < 0
  echo "ERROR: SMP did not rise"
  set fail = 1
end
let x = tdec*1e9
set t_dec_ns = "$&x"
let x = tsel*1e9
set t_sel_ns = "$&x"
let kick1 = abs(dmax - tq)
let kick2 = abs(dmin - tq)
let x = 1e3*kick1
if kick2 > kick1
  let x = 1e3*kick2
end
set kick_mv = "$&x"
let x = 1e6*(tl - tq)
set tap_settle_uv = "$&x"
let x = -1e6*ilad
set ladder_ua = "$&x"

* ---- THRESHOLD
* bisection, 12 short runs
set lo = 0.12
set hi = 0.18
repeat 12
  let mid = 0.5*($lo + $hi)
  set mids = "$&mid"
  alterparam vin = $mids
  reset
  tran 5p 16n
  let vh = $vhs
  let qv = -10
  meas tran qv find v(q) at=15n
  if qv < -1
    echo "ERROR: threshold run failed"
    set fail = 1
  end
  if qv > vh
    set hi = $mids
  else
    set lo = $mids
  end
end
let x = 1e3*(0.5*($lo + $hi) - 0.15)
set thr_err_mv = "$&x"

* ---- CALIBRATION PATH
* SEL high, 10 mV
alterparam vin = 0.16
alterparam vcal = 0.01
alterparam selv = 1
reset
tran 5p 20n
let vh = $vhs
let tcal = -1
meas tran tcal trig v(stbc_i) val=$&vh rise=1 targ v(q) val=$&vh rise=1
if tcal < 0
  echo "ERROR: no decision on the calibration path"
  set fail = 1
end
let x = tcal*1e9
set t_dec_cal_ns = "$&x"

if $fail > 0
  echo "comparator bench FAILED"
  quit 1
end
echo "t_dec_ns = $t_dec_ns"
echo "thr_err_mv = $thr_err_mv"
echo "t_dec_cal_ns = $t_dec_cal_ns"
echo "kick_mv = $kick_mv"
echo "tap_settle_uv = $tap_settle_uv"
echo "ladder_ua = $ladder_ua"
echo "t_sel_ns = $t_sel_ns"
.endc
.end
