* sampnet_phi1 bench: held voltages, injection and plate-a parasitic of the sampling network
.include ../ip/sampnet.spice

* ---- SOURCES
* levels, inputs and phases
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rvcm vcms vcm 100
vrps rps 0 {vcm+vref/2}
rrp rps refp 100
vrns rns 0 {vcm-vref/2}
rrn rns refn 100
.param vin=0.3
vip ips 0 {vcm+vin/2}
vin ins 0 {vcm-vin/2}
rip ips sinp 100
rin ins sinn 100
vp1e p1es 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vp1eb p1ebs 0 pwl(0 0 100n 0 100.2n {vdd})
* P1 falls 1.5 ns after P1E, not 0.5 ns as in clkgen, so that plate b has settled back when the
* injection step on plate a is read.
vp1 p1s 0 pwl(0 {vdd} 101.5n {vdd} 101.7n 0)
vp1b p1bs 0 pwl(0 0 101.5n 0 101.7n {vdd})
rp1e p1es p1e 50
rp1eb p1ebs p1eb 50
rp1 p1s p1 50
rp1b p1bs p1b 50

* ---- NETWORK AND LOADS
xs vdd 0 sinp sinn xm xp resp resn refp refn vcm p1e p1eb p1 p1b 0 vdd 0 0 0 0 0 0 sampnet
* OTA input estimate
xlm 0 xm 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlp 0 xp 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* next-stage estimate, 1 pF a side
xcl1 resp 0 sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22
xcl2 resn 0 sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22
* static copy for the parasitic
xa vdd 0 sinp sinn xm xp resp resn refp refn vcm 0 vdd vdd 0 0 vdd 0 0 0 0 0 0 sampnet
ia1 0 xa.a1 dc 0 ac 1
ia11 0 xa.a11 dc 0 ac 1
* the two units of one capacitor alone: the MIM's own value moves with the corner's cap setting
* (+-11 %, about 60 fF), so it is measured here and not taken from the drawn area
vcref cref 0 dc 0 ac 1
xcref1 cref 0 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xcref2 cref 0 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
.control
set num_threads=1
* plate-a parasitic at 1 MHz
ac lin 1 1e6 1e6
let w = 2*3.14159265e6
let ctot1 = -1/(w*imag(v(xa.a1)))
let ctot11 = -1/(w*imag(v(xa.a11)))
let cmim = -imag(i(vcref))/w
let cpa1_ff = (ctot1 - cmim)*1e15
let cpa11_ff = (ctot11 - cmim)*1e15
echo "cpa_c1_ff = $&cpa1_ff"
echo "cpa_c11_ff = $&cpa11_ff"
save xs.a1 xs.b1 xs.a3 xs.b3 xs.a11 xs.b11 xs.a33 xs.b33
tran 10p 102n 98n
linearize xs.a1 xs.b1 xs.a3 xs.b3 xs.a11 xs.b11 xs.a33 xs.b33
* index: (t - 98 ns)/10 ps; 99.9 ns -> 190, 101.45 ns -> 345
let i0 = 190
let i1 = 345
let vc1 = v(xs.b1)[i0] - v(xs.a1)[i0]
let vc3 = v(xs.b3)[i0] - v(xs.a3)[i0]
let vc11 = v(xs.b11)[i0] - v(xs.a11)[i0]
let vc33 = v(xs.b33)[i0] - v(xs.a33)[i0]
* held voltages, end of phi1
echo "vin_mv = 300"
let vc1_mv = vc1*1e3
let vc3_mv = vc3*1e3
let vc11_mv = vc11*1e3
let vc33_mv = vc33*1e3
echo "vc1_mv = $&vc1_mv"
echo "vc3_mv = $&vc3_mv"
echo "vc11_mv = $&vc11_mv"
echo "vc33_mv = $&vc33_mv"
* injected charge on plate a
let ct = ac1.cmim + ac1.cpa1_ff*1e-15
let q1 = (v(xs.a1)[i1] - v(xs.a1)[i0])*ct*1e15
let q11 = (v(xs.a11)[i1] - v(xs.a11)[i0])*ct*1e15
let q3 = (v(xs.a3)[i1] - v(xs.a3)[i0])*ct*1e15
let q33 = (v(xs.a33)[i1] - v(xs.a33)[i0])*ct*1e15
echo "qinj_c1_fc = $&q1"
echo "qinj_c11_fc = $&q11"
echo "qinj_c3_fc = $&q3"
echo "qinj_c33_fc = $&q33"
let d1 = (q1 - q11)*1e3
let d3 = (q3 - q33)*1e3
echo "qinj_diff_c1_c11_afc = $&d1"
echo "qinj_diff_c3_c33_afc = $&d3"
.endc
.end
