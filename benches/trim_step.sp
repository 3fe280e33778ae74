* trim_step: block check of trim
* Models, corner and supply come from the sign-off tool (signoff sim signoff/micresidue.toml BENCH).
* X is held at VCM through 100 ohm (it is the OTA's virtual ground in phi2); the charge the trim
* pushes into X is the integral of the current through that resistor, read for codes 16, 17, 0,
* 31 and for 16 with HS, with SP selected (this side's level REFP), and for code 31 with SN.
* Timing as in the stage: CLK falls at 20 ns; the code (and HS) changes then, from the complement
* of the code measured (every bit mux and the HS mux switch in phi1); P1 falls at 20.5 ns (y's
* release); the select (SP or SN, gated by P2) rises at 22 ns. Figures in % of K (K = C33/C1):
* trim_c16_pct (should be 0), trim_step_pct (code 17 - 16, target 0.05), trim_c0_pct (-0.8),
* trim_c31_pct (+0.75), trim_hs_pct (-0.025), trim_c31_sn_pct (code 31 with SN, normalised to
* REFN - VCM: should equal trim_c31_pct), trim_settle10_pct (the worst of codes 0, 31 and 31 with
* SN: charge still missing 10 ns after the select rises, in % of K; one unit is 0.025 %).
* Both charges are the kit's at the corner: the charge into X comes from the simulated bridge, and
* C33 is as drawn: a pair of kit capacitors of sampnet's unit (11.07 um square) and the 23.2 fF
* between its plates' nets that the core's extraction gives (ip/core_wires.spice), charged by a
* 0.1 V step in the first run. Node y carries the 6.5 fF that ip/wires.spice estimates for its
* wiring, so the step is the one the stage sees.
.include ../ip/trim.spice
.param b4=1 b3=0 b2=0 b1=0 b0=0 bh=0 selp=1
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rvcm vcms vcm 100
vrps rps 0 {vcm+vref/2}
rrp rps refp 100
vrns rns 0 {vcm-vref/2}
rrn rns refn 100
* X: the virtual ground of an ideal charge integrator on 1 pF, whose output moves by -q / 1 pF
vxs xs 0 {vcm}
eix xo 0 xs xh 1e6
cfx xh xo 1p
rfx xh xo 1e12
vp1 p1s 0 pwl(0 {vdd} 20.5n {vdd} 20.7n 0)
vp1b p1bs 0 pwl(0 0 20.5n 0 20.7n {vdd})
vsp sps 0 pwl(0 0 22n 0 22.2n {vdd*selp})
vsn sns 0 pwl(0 0 22n 0 22.2n {vdd*(1-selp)})
rp1 p1s p1 50
rp1b p1bs p1b 50
rsp sps sp 50
rsn sns sn 50
* code bits: the complement of the measured code in phi1, the measured code from CLK's fall
vt4 t4s 0 pwl(0 {vdd*(1-b4)} 20n {vdd*(1-b4)} 20.2n {vdd*b4})
vt3 t3s 0 pwl(0 {vdd*(1-b3)} 20n {vdd*(1-b3)} 20.2n {vdd*b3})
vt2 t2s 0 pwl(0 {vdd*(1-b2)} 20n {vdd*(1-b2)} 20.2n {vdd*b2})
vt1 t1s 0 pwl(0 {vdd*(1-b1)} 20n {vdd*(1-b1)} 20.2n {vdd*b1})
vt0 t0s 0 pwl(0 {vdd*(1-b0)} 20n {vdd*(1-b0)} 20.2n {vdd*b0})
vhs hss 0 pwl(0 {vdd*(1-bh)} 20n {vdd*(1-bh)} 20.2n {vdd*bh})
rt4 t4s t4 50
rt3 t3s t3 50
rt2 t2s t2 50
rt1 t1s t1 50
rt0 t0s t0 50
rhs hss hs 50
xt vdd 0 xh refp refn vcm p1 p1b sp 0 sn t4 t3 t2 t1 t0 hs trim
cwy xt.y 0 6.5f

* C33 at the corner: two kit units and the wiring between its plates, 0.1 V step at 40 ns,
* into an integrator of the same kind
vq33 q33s 0 pwl(0 0 40n 0 40.2n 0.1)
rq33 q33s q33 100
xc33a q33 x33 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xc33b q33 x33 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
cw33 q33 x33 23.2f
ei33 xo33 0 0 x33 1e6
cf33 x33 xo33 1p
rf33 x33 xo33 1e12

.control
set num_threads=1
set fail = 0
save xo xo33 refp refn vcm

* ---- code 16, and C33
tran 10p 60n
let cf = 1e-12
let va = 1e9
let v10 = 1e9
let vb = 1e9
meas tran va find v(xo) at=19n
meas tran v10 find v(xo) at=32.1n
meas tran vb find v(xo) at=59n
if va > 1e8 or v10 > 1e8 or vb > 1e8
  set fail = 1
end
let q = -cf*(vb - va)
let qlate = -cf*(vb - v10)
let v33a = 1e9
let v33b = 1e9
meas tran v33a find v(xo33) at=39n
meas tran v33b find v(xo33) at=59n
meas tran vr find v(refp) at=59n
meas tran vc find v(vcm) at=59n
if v33a > 1e8 or v33b > 1e8
  set fail = 1
end
let c33 = -cf*(v33b - v33a)/0.1
let den = c33*(vr - vc)/100

* ---- code 17
alterparam b0=1
reset
tran 10p 60n
let cf = 1e-12
let va = 1e9
let v10 = 1e9
let vb = 1e9
meas tran va find v(xo) at=19n
meas tran v10 find v(xo) at=32.1n
meas tran vb find v(xo) at=59n
if va > 1e8 or v10 > 1e8 or vb > 1e8
  set fail = 1
end
let q = -cf*(vb - va)
let qlate = -cf*(vb - v10)

* ---- code 0
alterparam b0=0
alterparam b4=0
reset
tran 10p 60n
let cf = 1e-12
let va = 1e9
let v10 = 1e9
let vb = 1e9
meas tran va find v(xo) at=19n
meas tran v10 find v(xo) at=32.1n
meas tran vb find v(xo) at=59n
if va > 1e8 or v10 > 1e8 or vb > 1e8
  set fail = 1
end
let q = -cf*(vb - va)
let qlate = -cf*(vb - v10)

* ---- code 31
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 10p 60n
let cf = 1e-12
let va = 1e9
let v10 = 1e9
let vb = 1e9
meas tran va find v(xo) at=19n
meas tran v10 find v(xo) at=32.1n
meas tran vb find v(xo) at=59n
if va > 1e8 or v10 > 1e8 or vb > 1e8
  set fail = 1
end
let q = -cf*(vb - va)
let qlate = -cf*(vb - v10)

* ---- code 31 with SN (this side's level REFN)
alterparam selp=0
reset
tran 10p 60n
let cf = 1e-12
let va = 1e9
let v10 = 1e9
let vb = 1e9
meas tran va find v(xo) at=19n
meas tran v10 find v(xo) at=32.1n
meas tran vb find v(xo) at=59n
if va > 1e8 or v10 > 1e8 or vb > 1e8
  set fail = 1
end
let q = -cf*(vb - va)
let qlate = -cf*(vb - v10)
meas tran vrn find v(refn) at=59n
meas tran vcn find v(vcm) at=59n
let denn = tran1.c33*(vrn - vcn)/100

* ---- code 16 with HS, SP
alterparam selp=1
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam bh=1
reset
tran 10p 60n
let cf = 1e-12
let va = 1e9
let v10 = 1e9
let vb = 1e9
meas tran va find v(xo) at=19n
meas tran v10 find v(xo) at=32.1n
meas tran vb find v(xo) at=59n
if va > 1e8 or v10 > 1e8 or vb > 1e8
  set fail = 1
end
let q = -cf*(vb - va)
let qlate = -cf*(vb - v10)

if $fail > 0
  echo "ERROR: trim measure failed"
  quit 1
end

* ---- figures; the results of run N live in plot tranN
let trim_c16_pct = tran1.q/tran1.den
let trim_step_pct = (tran2.q - tran1.q)/tran1.den
let trim_c0_pct = (tran3.q - tran1.q)/tran1.den
let trim_c31_pct = (tran4.q - tran1.q)/tran1.den
let trim_c31_sn_pct = (tran5.q - tran1.q)/tran5.denn
let trim_hs_pct = (tran6.q - tran1.q)/tran1.den
let smax = abs(tran3.qlate)
if abs(tran4.qlate) > smax
  let smax = abs(tran4.qlate)
end
if abs(tran5.qlate) > smax
  let smax = abs(tran5.qlate)
end
let trim_settle10_pct = smax/tran1.den
echo "trim_c16_pct = $&trim_c16_pct"
echo "trim_step_pct = $&trim_step_pct"
echo "trim_c0_pct = $&trim_c0_pct"
echo "trim_c31_pct = $&trim_c31_pct"
echo "trim_hs_pct = $&trim_hs_pct"
echo "trim_c31_sn_pct = $&trim_c31_sn_pct"
echo "trim_settle10_pct = $&trim_settle10_pct"
.endc
.end
