* switch bench: on-resistance and off-leakage of the sampling network's and input mux's switches
.include ../ip/sampnet.spice
.include ../ip/inmux.spice

* ---- LEVELS THROUGH 100 OHM
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rvcm vcms vcm 100
vrps rps 0 {vcm+vref/2}
rrp rps refp 100
vrns rns 0 {vcm-vref/2}
rrn rns refn 100

* inputs in phi1, OTA side in phi2
* At XM = 0.6 V the bootstrapped gate's Vgs exceeds VDD, here alone: in the stage X stays within
* 0.75 to 1.11 V in phi2.
vsig sigs 0 pwl(0 0.6 30n 0.6 31n 0.9 60n 0.9 61n 1.2 225n 1.2)
rinp sigs inp 100
rinn sigs inn 100
vxs xs_ 0 pwl(0 {vcm} 93n {vcm} 94n 0.6 125n 0.6 126n 0.9 158n 0.9 159n 1.2 190n 1.2 191n {vcm} 225n {vcm})
rxm xs_ xm 100
rxp xs_ xp 100
rrsp xs_ resp 100
rrsn xs_ resn 100

* ---- PHASES AND SELECTS
* 200 ps edges through 50 ohm
* SMP, SPN, then SMZ, SPZ
vp1e p1es 0 pwl(0 {vdd} 90n {vdd} 90.2n 0)
vp1eb p1ebs 0 pwl(0 0 90n 0 90.2n {vdd})
vp1 p1s 0 pwl(0 {vdd} 90.5n {vdd} 90.7n 0)
vp1b p1bs 0 pwl(0 0 90.5n 0 90.7n {vdd})
vp2 p2s 0 pwl(0 0 92n 0 92.2n {vdd})
vp2b p2bs 0 pwl(0 {vdd} 92n {vdd} 92.2n 0)
vsa sas 0 pwl(0 0 93n 0 93.2n {vdd} 190n {vdd} 190.2n 0)
vsz szs 0 pwl(0 0 191n 0 191.2n {vdd})
rp1e p1es p1e 50
rp1eb p1ebs p1eb 50
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rsmp sas smp 50
rspn sas spn 50
rsmz szs smz 50
rspz szs spz 50

* ---- SWITCHES UNDER TEST
xs vdd 0 sinp sinn xm xp resp resn refp refn vcm p1e p1eb p1 p1b p2 p2b
+ smp smz 0 0 spz spn sampnet
xm vdd 0 inp inn refp refn vcm sinp sinn 0 0 inmux

* 10 uA test currents
* R = (V(plate) - V(far side)) / I, with both sides probed, so the bench's source resistance drops
* out.
ia1 0 xs.a1 dc 10u
ib1 0 xs.b1 dc 10u
ib11 0 xs.b11 dc 10u
ib33 0 xs.b33 dc 10u

* ---- LEAKAGE
* all phases low, a11 at VCM
vlk1 lsinn 0 0.6
vlk2 lxp 0 1.2
vprobe lvcm xl.a11 0
vlvcm lvcm 0 {vcm}
xl vdd 0 lvcm lsinn lvcm lxp lvcm lvcm refp refn lvcm 0 vdd 0 vdd 0 vdd
+ 0 0 0 0 0 0 sampnet

.control
set num_threads=1
op
let il1 = abs(i(vprobe))
alter vlk1 dc = 1.2
alter vlk2 dc = 0.6
op
let il2 = abs(i(vprobe))
let ileak_pa = op1.il1*1e12
if il2 > op1.il1
  let ileak_pa = il2*1e12
end
echo "ileak_pa = $&ileak_pa"
save xs.a1 xs.b1 xs.b11 xs.b33 sinp sinn inp inn xm resp refp refn vcm
tran 0.1n 225n
let it = 10e-6
let va1_p1_06 = -99
meas tran va1_p1_06 find v(xs.a1) at=28n
let vsinn_p1_06 = -99
meas tran vsinn_p1_06 find v(sinn) at=28n
let vinn_p1_06 = -99
meas tran vinn_p1_06 find v(inn) at=28n
let vb1_p1_06 = -99
meas tran vb1_p1_06 find v(xs.b1) at=28n
let vsinp_p1_06 = -99
meas tran vsinp_p1_06 find v(sinp) at=28n
let vinp_p1_06 = -99
meas tran vinp_p1_06 find v(inp) at=28n
let va1_p2_06 = -99
meas tran va1_p2_06 find v(xs.a1) at=123n
let vxm_p2_06 = -99
meas tran vxm_p2_06 find v(xm) at=123n
let vb1_p2_06 = -99
meas tran vb1_p2_06 find v(xs.b1) at=123n
let vresp_p2_06 = -99
meas tran vresp_p2_06 find v(resp) at=123n
let va1_p1_09 = -99
meas tran va1_p1_09 find v(xs.a1) at=58n
let vsinn_p1_09 = -99
meas tran vsinn_p1_09 find v(sinn) at=58n
let vinn_p1_09 = -99
meas tran vinn_p1_09 find v(inn) at=58n
let vb1_p1_09 = -99
meas tran vb1_p1_09 find v(xs.b1) at=58n
let vsinp_p1_09 = -99
meas tran vsinp_p1_09 find v(sinp) at=58n
let vinp_p1_09 = -99
meas tran vinp_p1_09 find v(inp) at=58n
let va1_p2_09 = -99
meas tran va1_p2_09 find v(xs.a1) at=156n
let vxm_p2_09 = -99
meas tran vxm_p2_09 find v(xm) at=156n
let vb1_p2_09 = -99
meas tran vb1_p2_09 find v(xs.b1) at=156n
let vresp_p2_09 = -99
meas tran vresp_p2_09 find v(resp) at=156n
let va1_p1_12 = -99
meas tran va1_p1_12 find v(xs.a1) at=88n
let vsinn_p1_12 = -99
meas tran vsinn_p1_12 find v(sinn) at=88n
let vinn_p1_12 = -99
meas tran vinn_p1_12 find v(inn) at=88n
let vb1_p1_12 = -99
meas tran vb1_p1_12 find v(xs.b1) at=88n
let vsinp_p1_12 = -99
meas tran vsinp_p1_12 find v(sinp) at=88n
let vinp_p1_12 = -99
meas tran vinp_p1_12 find v(inp) at=88n
let va1_p2_12 = -99
meas tran va1_p2_12 find v(xs.a1) at=188n
let vxm_p2_12 = -99
meas tran vxm_p2_12 find v(xm) at=188n
let vb1_p2_12 = -99
meas tran vb1_p2_12 find v(xs.b1) at=188n
let vresp_p2_12 = -99
meas tran vresp_p2_12 find v(resp) at=188n
let vb33_refp = -99
meas tran vb33_refp find v(xs.b33) at=188n
let vrefp = -99
meas tran vrefp find v(refp) at=188n
let vb11_refn = -99
meas tran vb11_refn find v(xs.b11) at=188n
let vrefn = -99
meas tran vrefn find v(refn) at=188n
let vb33_vcm = -99
meas tran vb33_vcm find v(xs.b33) at=220n
let vvcm_b = -99
meas tran vvcm_b find v(vcm) at=220n
let vb11_vcm = -99
meas tran vb11_vcm find v(xs.b11) at=220n
let allm = vector(37)
let allm[0] = va1_p1_06
let allm[1] = vsinn_p1_06
let allm[2] = vinn_p1_06
let allm[3] = vb1_p1_06
let allm[4] = vsinp_p1_06
let allm[5] = vinp_p1_06
let allm[6] = va1_p2_06
let allm[7] = vxm_p2_06
let allm[8] = vb1_p2_06
let allm[9] = vresp_p2_06
let allm[10] = va1_p1_09
let allm[11] = vsinn_p1_09
let allm[12] = vinn_p1_09
let allm[13] = vb1_p1_09
let allm[14] = vsinp_p1_09
let allm[15] = vinp_p1_09
let allm[16] = va1_p2_09
let allm[17] = vxm_p2_09
let allm[18] = vb1_p2_09
let allm[19] = vresp_p2_09
let allm[20] = va1_p1_12
let allm[21] = vsinn_p1_12
let allm[22] = vinn_p1_12
let allm[23] = vb1_p1_12
let allm[24] = vsinp_p1_12
let allm[25] = vinp_p1_12
let allm[26] = va1_p2_12
let allm[27] = vxm_p2_12
let allm[28] = vb1_p2_12
let allm[29] = vresp_p2_12
let allm[30] = vb33_refp
let allm[31] = vrefp
let allm[32] = vb11_refn
let allm[33] = vrefn
let allm[34] = vb33_vcm
let allm[35] = vvcm_b
let allm[36] = vb11_vcm
if vecmin(allm) < -1
  echo "ERROR: a switch measure failed"
  quit 1
end
* worse phi2-path switch
let ron_sa_06_ohm = (va1_p1_06 - vsinn_p1_06)/it
let ron_sb_06_ohm = (vb1_p1_06 - vsinp_p1_06)/it
let rmn = (vsinn_p1_06 - vinn_p1_06)/(2*it)
let rmp = (vsinp_p1_06 - vinp_p1_06)/(2*it)
let ron_in_06_ohm = rmn
if rmp > rmn
  let ron_in_06_ohm = rmp
end
let ron_p2a_06_ohm = (va1_p2_06 - vxm_p2_06)/it
let ron_p2b_06_ohm = (vb1_p2_06 - vresp_p2_06)/it
let ron_06_ohm = ron_p2a_06_ohm
if ron_p2b_06_ohm > ron_p2a_06_ohm
  let ron_06_ohm = ron_p2b_06_ohm
end
let ron_sa_09_ohm = (va1_p1_09 - vsinn_p1_09)/it
let ron_sb_09_ohm = (vb1_p1_09 - vsinp_p1_09)/it
let rmn = (vsinn_p1_09 - vinn_p1_09)/(2*it)
let rmp = (vsinp_p1_09 - vinp_p1_09)/(2*it)
let ron_in_09_ohm = rmn
if rmp > rmn
  let ron_in_09_ohm = rmp
end
let ron_p2a_09_ohm = (va1_p2_09 - vxm_p2_09)/it
let ron_p2b_09_ohm = (vb1_p2_09 - vresp_p2_09)/it
let ron_09_ohm = ron_p2a_09_ohm
if ron_p2b_09_ohm > ron_p2a_09_ohm
  let ron_09_ohm = ron_p2b_09_ohm
end
let ron_sa_12_ohm = (va1_p1_12 - vsinn_p1_12)/it
let ron_sb_12_ohm = (vb1_p1_12 - vsinp_p1_12)/it
let rmn = (vsinn_p1_12 - vinn_p1_12)/(2*it)
let rmp = (vsinp_p1_12 - vinp_p1_12)/(2*it)
let ron_in_12_ohm = rmn
if rmp > rmn
  let ron_in_12_ohm = rmp
end
let ron_p2a_12_ohm = (va1_p2_12 - vxm_p2_12)/it
let ron_p2b_12_ohm = (vb1_p2_12 - vresp_p2_12)/it
let ron_12_ohm = ron_p2a_12_ohm
if ron_p2b_12_ohm > ron_p2a_12_ohm
  let ron_12_ohm = ron_p2b_12_ohm
end
let ron_ref_12_ohm = (vb33_refp - vrefp)/it
let ron_ref_06_ohm = (vb11_refn - vrefn)/it
let rv1 = (vb33_vcm - vvcm_b)/it
let rv2 = (vb11_vcm - vvcm_b)/it
let ron_ref_09_ohm = rv1
if rv2 > rv1
  let ron_ref_09_ohm = rv2
end
echo "ron_06_ohm = $&ron_06_ohm"
echo "ron_09_ohm = $&ron_09_ohm"
echo "ron_12_ohm = $&ron_12_ohm"
echo "ron_p2a_06_ohm = $&ron_p2a_06_ohm"
echo "ron_p2a_09_ohm = $&ron_p2a_09_ohm"
echo "ron_p2a_12_ohm = $&ron_p2a_12_ohm"
echo "ron_p2b_06_ohm = $&ron_p2b_06_ohm"
echo "ron_p2b_09_ohm = $&ron_p2b_09_ohm"
echo "ron_p2b_12_ohm = $&ron_p2b_12_ohm"
echo "ron_in_06_ohm = $&ron_in_06_ohm"
echo "ron_in_09_ohm = $&ron_in_09_ohm"
echo "ron_in_12_ohm = $&ron_in_12_ohm"
echo "ron_sa_06_ohm = $&ron_sa_06_ohm"
echo "ron_sa_09_ohm = $&ron_sa_09_ohm"
echo "ron_sa_12_ohm = $&ron_sa_12_ohm"
echo "ron_sb_06_ohm = $&ron_sb_06_ohm"
echo "ron_sb_09_ohm = $&ron_sb_09_ohm"
echo "ron_sb_12_ohm = $&ron_sb_12_ohm"
echo "ron_ref_06_ohm = $&ron_ref_06_ohm"
echo "ron_ref_09_ohm = $&ron_ref_09_ohm"
echo "ron_ref_12_ohm = $&ron_ref_12_ohm"
.endc
.end
