preamp: calibration preamplifier with the upper comparator as its load, driven as in calibration
* Per side a bench source through 100 Ohm makes the residue of the calibration conversions:
* phi2: 0.6 V differential settling with tau = 3 ns from P2 rise; phi1: back to 0 with tau = 1 ns
* from 3 ns after CLK rises (RESP, RESN reset to VCM by P1, after P2 has opened).
* EN rises at 0; two idle cycles (phi2 at 100 and 300 ns, same residue); conversion A (phi2 500 to
* 600 ns, AZ high, autozero opens on A's P2E fall); conversion B (phi2 700 to 800 ns, residue
* 0.6 V + delta); the comparator (SEL high) decides on STBC at B's P2E fall (800.3 ns).
* Clock phases from bench sources with 200 ps edges through CMOS inverters: P2E and P2 rise 2 ns
* after CLK falls; P2E falls 0.3 ns and P2 1.3 ns after CLK rises; STBC = not P2E; AZ changes
* 0.5 ns after CLK falls. IB: 10 uA from VDD through a PMOS mirror (as the bias block's output).
* Prints:
*   gain_vv   (VOP - VON)(delta = +0.1 mV) - (VOP - VON)(delta = -0.1 mV), over 0.2 mV, at B's P2E fall
*   offset_uv input-referred residual offset of the preamp: -(VOP - VON)(delta = 0) / gain_vv
*             (from the output at delta = 0 divided by the gain; the comparator's own offset then
*             refers by 1/gain_vv)
*   recover_ns time after B's phi2 start (CLK fall, 700 ns) of the last sign change of VOP - VON
*             for delta = +1 mV, before B's P2E fall
*   sign_ok   1 when the comparator's Q is 1 for delta = +1 mV and 0 for delta = -1 mV
*   ioff_na   preamp supply current with EN low, drawn from VDD (positive), averaged over two
*             whole cycles (800 to 1200 ns) with the clock phases running
*   ion_ua    preamp supply current while enabled (for the record)
*   az_open_ns time from A's P2E rise (502 ns) to the opening of stage 1's autozero (az1 falls)

.include ../ip/preamp.spice
.include ../ip/strongarm.spice

.param delta = 0
.param env = 1
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
* the preamp's own supply, to measure its current
vddp vddp 0 {vdd}
vvcm vcms 0 {vcm}
rvcm vcms vcm 100

* ---- residue sources: VCM +- R/2, one EXP a conversion, through 100 Ohm ----
vrp0 rp0 0 {vcm}
vrp1 rp1 rp0 exp(0 0.3 102n 3n 203n 1n)
vrp2 rp2 rp1 exp(0 0.3 302n 3n 403n 1n)
vrp3 rp3 rp2 exp(0 0.3 502n 3n 603n 1n)
vrp4 rp4 rp3 exp(0 {0.3+delta/2} 702n 3n 803n 1n)
rrp rp4 resp 100
vrn0 rn0 0 {vcm}
vrn1 rn1 rn0 exp(0 -0.3 102n 3n 203n 1n)
vrn2 rn2 rn1 exp(0 -0.3 302n 3n 403n 1n)
vrn3 rn3 rn2 exp(0 -0.3 502n 3n 603n 1n)
vrn4 rn4 rn3 exp(0 {-0.3-delta/2} 702n 3n 803n 1n)
rrn rn4 resn 100

* ---- clock phases: sources give the complement, a CMOS inverter (Wn 2 / Wp 4) gives the phase ----
* P2E: high 102 ns to 200.3 ns, period 200 ns (rise 2 ns after CLK falls, fall 0.3 ns after CLK rises)
vp2e p2en 0 pulse({vdd} 0 102n 200p 200p 98.3n 200n)
* P2: high 102 ns to 201.3 ns
vp2 p2n 0 pulse({vdd} 0 102n 200p 200p 99.3n 200n)
* STBC = not P2E: the source is P2E itself, rising after P2E falls
vstc stcn 0 pulse(0 {vdd} 102n 200p 200p 98.3n 200n)
* AZ: high for conversion A only, 500.5 ns to 700.5 ns
vaz azn 0 pwl(0 {vdd} 500.5n {vdd} 500.7n 0 700.5n 0 700.7n {vdd})
* EN: high from 1 ns (env = 1), or never (env = 0)
ven enn 0 pwl(0 {vdd} 1n {vdd} 1.2n {vdd*(1-env)})
xnp2e p2e p2en 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2e p2e p2en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp2 p2 p2n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2 p2 p2n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnstc stbc stcn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpstc stbc stcn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnaz az azn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpaz az azn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen en enn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpen en enn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- IB: 10 uA through a PMOS mirror from VDD, as the bias block's output ----
iref pbias 0 10u
xpb1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 ib pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xpre vddp 0 resp resn vop von vcm az en p2e p2 ib preamp

* ---- load: the upper comparator with SEL high (SEL, SELB through inverters), STBS low ----
vsel selsrc 0 {vdd}
xns1 selb selsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps1 selb selsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns2 sel selb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps2 sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vstbs stbs 0 0
xcmp vdd 0 vcm vcm vcm vcm vop von vcm sel selb stbs stbc q qb strongarm

.control
set num_threads=1
set fail = 0
let vh = 0.5*vddc
set vhs = "$&vh"

* ---- runs at delta = -0.1 mV, 0, +0.1 mV: output at B's P2E fall ----
alterparam delta = -1e-4
alterparam env = 1
reset
tran 20p 806n
let vod = v(vop) - v(von)
let vo = 1e9
meas tran vo find vod at=800.3n
if vo > 1e8
  echo "ERROR: output not measured (delta = -1e-4)"
  set fail = 1
end
set vmi = "$&vo"
alterparam delta = 0
alterparam env = 1
reset
tran 20p 806n
let vod = v(vop) - v(von)
let vo = 1e9
meas tran vo find vod at=800.3n
if vo > 1e8
  echo "ERROR: output not measured (delta = 0)"
  set fail = 1
end
set vze = "$&vo"
let taz = -1
meas tran taz when v(xpre.az1)=$vhs fall=1 from=502n to=702n
if taz < 0
  echo "ERROR: stage 1's autozero never opened in A"
  set fail = 1
end
let x = 1e9*taz - 502
set az_open_ns = "$&x"
alterparam delta = 1e-4
alterparam env = 1
reset
tran 20p 806n
let vod = v(vop) - v(von)
let vo = 1e9
meas tran vo find vod at=800.3n
if vo > 1e8
  echo "ERROR: output not measured (delta = 1e-4)"
  set fail = 1
end
set vpl = "$&vo"
let ion = 0
meas tran ion avg i(vddp) from=650n to=690n
set ion_s = "$&ion"
let gain = ($vpl - $vmi)/2e-4
set gain_vv = "$&gain"
let offs = -1e6*$vze/gain
set offset_uv = "$&offs"
let x = -1e6*$ion_s
set ion_ua = "$&x"

* ---- runs at delta = +1 mV and -1 mV: recovery and the comparator's decision ----
set sign_ok = 1
foreach dd 1e-3 -1e-3
  alterparam delta = $dd
  alterparam env = 1
  reset
  tran 20p 806n
  let vod = v(vop) - v(von)
  let vh = $vhs
  let qv = -10
  meas tran qv find v(q) at=805n
  if qv < -1
    echo "ERROR: comparator output not measured"
    set fail = 1
  end
  let want = 0
  if $dd > 0
    let want = 1
  end
  if want > 0
    if qv < vh
      set sign_ok = 0
    end
  else
    if qv > vh
      set sign_ok = 0
    end
  end
  if $dd > 0
    let tr = -1
    meas tran tr when vod=0 cross=last from=700n to=800.3n
    if tr < 0
      echo "ERROR: no sign change of the output in B's phi2"
      set fail = 1
    end
    let x = 1e9*tr - 700
    set recover_ns = "$&x"
  end
end

* ---- EN low: off current of the preamp supply over whole cycles ----
* Within a cycle the supply current changes sign (the clock edges couple charge back into VDD), so
* only a whole-cycle average with its sign is the consumption. The floating nodes still settle from
* the operating point through the first cycles (8.6 nA in the second cycle at ss_cold, 1.3 nA from
* the fifth on), so the average starts at the fifth.
alterparam delta = 0
alterparam env = 0
reset
tran 50p 1200n
let ioff = 1
meas tran ioff avg i(vddp) from=800n to=1200n
if ioff > 0.5
  echo "ERROR: off current not measured"
  set fail = 1
end
let x = -1e9*ioff
set ioff_na = "$&x"

if $fail > 0
  echo "preamp bench FAILED"
  quit 1
end
echo "gain_vv = $gain_vv"
echo "offset_uv = $offset_uv"
echo "recover_ns = $recover_ns"
echo "sign_ok = $sign_ok"
echo "ioff_na = $ioff_na"
echo "ion_ua = $ion_ua"
echo "az_open_ns = $az_open_ns"
.endc
.end
