* sampnet_charge bench: end-of-phi1 charge error of the sampling network, main against counterpart
.include ../ip/sampnet.spice
.include ../ip/inmux.spice
.include ../ip/clkgen.spice

.param tper=200n

* ---- SOURCES
* levels, inputs and clock
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rvcm vcms vcm 100
vrps rps 0 {vcm+vref/2}
rrp rps refp 100
vrns rns 0 {vcm-vref/2}
rrn rns refn 100
vclk clks 0 pulse({vdd} 0 {tper/2} 200p 200p {tper/2-0.2n} {tper})
rclk clks clk 50

* input, 1 ns after CLK rises
vip ips 0 pwl(0 {vcm+0.125} 201n {vcm+0.125} 202n {vcm-0.125} 401n {vcm-0.125} 402n {vcm+0.125})
vin ins 0 pwl(0 {vcm-0.125} 201n {vcm-0.125} 202n {vcm+0.125} 401n {vcm+0.125} 402n {vcm-0.125})
rip ips inp 100
rin ins inn 100

* ideal residue in phi2
vrp rpsrc 0 pwl(0 {vcm} 100.5n {vcm} 101.5n {vcm+0.25} 200n {vcm+0.25} 201n {vcm}
+ 300.5n {vcm} 301.5n {vcm-0.25} 400n {vcm-0.25} 401n {vcm} 500.5n {vcm} 501.5n {vcm+0.25})
vrn rnsrc 0 pwl(0 {vcm} 100.5n {vcm} 101.5n {vcm-0.25} 200n {vcm-0.25} 201n {vcm}
+ 300.5n {vcm} 301.5n {vcm+0.25} 400n {vcm+0.25} 401n {vcm} 500.5n {vcm} 501.5n {vcm-0.25})
rrsp rpsrc resp 100
rrsn rnsrc resn 100

* OTA inputs held at VCM
* With the residue driven to its ideal value, each sense source supplies the charge by which that
* OTA input would be off in the stage. Its current is integrated on 1 pF (1 V = 1 pC).
vxm xm xmh 0
vxp xp xph 0
vxh xh 0 {vcm}
rxm xh xmh 10
rxp xh xph 10
fqm 0 qm vxm 1
fqp 0 qp vxp 1
cqm qm 0 1p
cqp qp 0 1p
rqm qm 0 1e15
rqp qp 0 1e15
* the two units of C1 alone, stepped by 1 V at 1 ns: C1 at the corner's cap setting, not its drawn area
vcref cref 0 pwl(0 0 1n 0 2n 1)
xcref1 cref 0 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xcref2 cref 0 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
fqr 0 qr vcref 1
cqr qr 0 1p
rqr qr 0 1e15

* ---- CLOCK, MUX AND NETWORK
xclk vdd 0 clk p1e p1eb p1 p1b p2e p2eb p2 p2b stbs stbc clkgen
xmux vdd 0 inp inn refp refn vcm sinp sinn 0 0 inmux
* D = 0 selects
rsmz p2 smz 100
rspz p2 spz 100
xsamp vdd 0 sinp sinn xm xp resp resn refp refn vcm p1e p1eb p1 p1b p2 p2b
+ 0 smz 0 0 spz 0 sampnet

* wire loads as the stage estimates them
cw_a1 xsamp.a1 0 6f
cw_a3 xsamp.a3 0 6f
cw_a11 xsamp.a11 0 6f
cw_a33 xsamp.a33 0 6f
cw_b1 xsamp.b1 0 5.8f
cw_b3 xsamp.b3 0 5.8f
cw_b11 xsamp.b11 0 5.8f
cw_b33 xsamp.b33 0 5.8f
cw_bst1 xsamp.t1 0 12f
cw_bst3 xsamp.t3 0 12f
cw_bsq1 xsamp.q1 0 12f
cw_bsq3 xsamp.q3 0 12f
cw_sinp sinp 0 20f
cw_sinn sinn 0 20f
* two StrongARM input pairs on each input
xcp1 0 sinp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp2 0 sinp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn1 0 sinn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn2 0 sinn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save qm qp qr xm xsamp.g1 xsamp.g11 xsamp.g3 xsamp.g33
tran 0.1n 605n 0 0.1n
linearize qm qp qr xm xsamp.g1 xsamp.g11 xsamp.g3 xsamp.g33

* conversions 1 and 2: CLK falls at 300 and 500 ns, rises at 400 and 600 ns. Each charge runs
* from 299 ns (steady phi1) to 399.5 ns (end of phi2), and 200 ns later. Index = t / 0.1 ns.
let qd = vector(2)
let k = 0
while k < 2
  let ia = 2990 + 2000*k
  let ib = 3995 + 2000*k
  let qd[k] = (qm[ib] - qm[ia]) - (qp[ib] - qp[ia])
  let k = k + 1
end

* residue error -dQ / C1, C1 from its copy 10 ns into the run
let c1 = abs(qr[100])*1e-12
let charge_gain_err_pct = -(qd[1] - qd[0])*1e-12/c1/1.0*100
* gates at the end of phi2
let ig = 5995
let gate_pair_mv = abs(v(xsamp.g1)[ig] - v(xsamp.g11)[ig])*1000
let g3d = abs(v(xsamp.g3)[ig] - v(xsamp.g33)[ig])*1000
if g3d > gate_pair_mv
  let gate_pair_mv = g3d
end
let gate_boost_v = v(xsamp.g1)[ig] - v(xm)[ig]
let dq0_fc = qd[0]*1e3
let dq1_fc = qd[1]*1e3
echo "info: dQ(XM) - dQ(XP) = $&dq0_fc fC (Vin -0.25), $&dq1_fc fC (Vin +0.25)"
let fig = vector(3)
let fig[0] = charge_gain_err_pct
let fig[1] = gate_pair_mv
let fig[2] = gate_boost_v
if ( fig[0] ne fig[0] | fig[1] ne fig[1] | fig[2] ne fig[2] | gate_boost_v < 0.5 )
  echo "ERROR: a figure is not finite, or the switches never turned on"
  quit 1
end
if ( c1 < 0.3e-12 | c1 > 0.7e-12 )
  echo "ERROR: C1 copy read $&c1 F, not about 0.5 pF"
  quit 1
end
echo "charge_gain_err_pct = $&charge_gain_err_pct"
echo "gate_pair_mv = $&gate_pair_mv"
echo "gate_boost_v = $&gate_boost_v"
.endc
.end
