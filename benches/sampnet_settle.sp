* sampnet_settle bench: the input mux settling the sampling network in phi1
.include ../ip/sampnet.spice
.include ../ip/inmux.spice

* ---- SOURCES
* levels and inputs
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rvcm vcms vcm 100
vrps rps 0 {vcm+vref/2}
rrp rps refp 100
vrns rns 0 {vcm-vref/2}
rrn rns refn 100
vip ips 0 {vcm+0.15}
vin ins 0 {vcm-0.15}
rip ips inp 100
rin ins inn 100
* OTA stand-ins, 0.6 V residue
vrs1 rs1 0 {vcm-0.3}
vrs2 rs2 0 {vcm+0.3}
rrs1 rs1 resp 100
rrs2 rs2 resn 100
rxm vcm xm 1k
rxp vcm xp 1k
* phases
* The worst start: the last phi2 left C1 and C3 on the residue and C11 and C33 on the references,
* with the mux shorted. MS and P2 fall at 10 ns, and phi1 starts at 12 ns.
vp1e p1es 0 pwl(0 0 12n 0 12.2n {vdd} 102n {vdd} 102.2n 0)
vp1eb p1ebs 0 pwl(0 {vdd} 12n {vdd} 12.2n 0 102n 0 102.2n {vdd})
vp1 p1s 0 pwl(0 0 12n 0 12.2n {vdd})
vp1b p1bs 0 pwl(0 {vdd} 12n {vdd} 12.2n 0)
vp2 p2s 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vp2b p2bs 0 pwl(0 0 10n 0 10.2n {vdd})
vms mss 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rp1e p1es p1e 50
rp1eb p1ebs p1eb 50
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rms mss ms 50
rsel p2 smp 50
rsel2 p2 spn 50

* ---- NETWORK, MUX AND COMPARATOR INPUTS
xs vdd 0 sinp sinn xm xp resp resn refp refn vcm p1e p1eb p1 p1b p2 p2b smp 0 0 0 0 spn sampnet
xm vdd 0 inp inn refp refn vcm sinp sinn ms 0 inmux
* two StrongARM input pairs on each input
xcp1 0 sinp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp2 0 sinp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn1 0 sinn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn2 0 sinn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save xs.a1 xs.b1 xs.a3 xs.b3 xs.a11 xs.b11 xs.a33 xs.b33 inp inn sinp sinn
tran 20p 102n 0 20p
linearize xs.a1 xs.b1 xs.a3 xs.b3 xs.a11 xs.b11 xs.a33 xs.b33 inp inn
let n = length(v(inp)) - 1
let vi = v(inp)[n] - v(inn)[n]
let e = vector(4)
let e[0] = abs(v(xs.b1)[n] - v(xs.a1)[n] - vi)
let e[1] = abs(v(xs.b3)[n] - v(xs.a3)[n] + vi)
let e[2] = abs(v(xs.b11)[n] - v(xs.a11)[n])
let e[3] = abs(v(xs.b33)[n] - v(xs.a33)[n])
* worst held error, % of 0.3 V
let settle_err_pct = vecmax(e)/0.3*100
echo "settle_err_pct = $&settle_err_pct"
.endc
.end
