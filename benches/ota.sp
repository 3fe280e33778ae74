* ota bench: gm, A0 at +-0.35 V a side, supply current, VBCM of the gain-boosted OTA with its cmfb

.include ../ip/ota.spice
.include ../ip/cmfb.spice
.include ../ip/bias.spice

* ---- SOURCES
* VDDO feeds X1 alone, so that its supply current is read without the bias block.
VDD   vdd  0 {vdd}
VDDO  vddo 0 {vdd}
VCMS  vcms 0 {vcm}
RCM   vcms vcm 100
* clocks held in phi2 through 100 ohm
VP2   p2s 0 {vdd}
RP2   p2s p2 100
VP2B  p2b 0 0
VP1   p1 0 0
VP1B  p1bs 0 {vdd}
RP1B  p1bs p1b 100
VPRE  pre 0 0

* bias block, preamp-like load
XB1   vdd 0 ib1 ibpre1 bias
XDP1  ibpre1 ibpre1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential input, 100 ohm a side
VID   vid 0 0
EIP   vips vcm vid 0 0.5
EIM   vims vcm vid 0 -0.5
RIP   vips vip 100
RIM   vims vim 100

* ---- OTA WITH ITS CMFB, HELD IN PHI2
X1    vddo 0 vip vim vop von vcmfb vbcm ib1 ota
XC1   vop von vcm vbcm vcmfb p1 p1b p2 p2b vdd 0 pre cmfb
* The held CMFB has no DC path of its own, so ECM puts the level of the refreshed CS on VCMFB
* through 1 Mohm, pole ~1 MHz.
ECM   ncm 0 vol='v(vbcm)+0.5*(v(vop)+v(von))-v(vcm)'
XRCM  ncm vcmfb 0 sky130_fd_pr__res_high_po w=0.35 l=1070
* next stage, 1 pF a side
XLPN  vop p2 lp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLPP  vop p2b lp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLCP  lp vcm sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XLNN  von p2 ln 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLNP  von p2b ln vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLCN  ln vcm sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ---- GM COPY
* outputs held at VCM
XB2   vdd 0 ib2 ibpre2 bias
XDP2  ibpre2 ibpre2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X2    vdd 0 vip vim vop2 von2 vbcm2 vbcm2 ib2 ota
VOP2  vop2 vcm 0
VON2  von2 vcm 0

.control
set num_threads=1
* coarse sweep
* The range stays narrow because the outputs rail beyond about 100 uV and every railed point costs
* gmin stepping.
dc vid -100u 100u 1u
let vod = v(vop)-v(von)
meas dc vneg when vod=-0.7 cross=1
meas dc vpos when vod=0.7 cross=1
meas dc vzero when vod=0 cross=1
if ( vneg >= vpos )
  echo "ERROR: output did not cross -0.7 V then +0.7 V in the sweep"
  quit 1
end
* gm of X2 at balance
let iod = i(vop2)-i(von2)
let gmv = deriv(iod)
meas dc gm_s find gmv at=0
let gm_ms = gm_s*1000
* current, VBCM, CM error
let iddo = -i(vddo)
meas dc idd find iddo at=vzero
meas dc vbcm_v find v(vbcm) at=vzero
let vocm = 0.5*(v(vop)+v(von))-v(vcm)
meas dc ocm find vocm at=vzero
let i_ota_ua = idd*1e6
let cm_offset_mv = ocm*1000
if ( gm_s <= 0 )
  echo "ERROR: gm came out non-positive"
  quit 1
end
* Print the first sweep's figures now, because its vectors leave with the next plot.
echo "gm_ms = $&gm_ms"
echo "i_ota_ua = $&i_ota_ua"
echo "vbcm_v = $&vbcm_v"
echo "cm_offset_mv = $&cm_offset_mv"
* fine sweep, 400 points
* A0 = dVod/dVid at Vod = +-0.7 V, the smaller of the two
let lo = vneg - 2u
let hi = vpos + 2u
let st = (hi-lo)/400
dc vid $&lo $&hi $&st
let vod = v(vop)-v(von)
let ga = deriv(vod)
meas dc gneg find ga when vod=-0.7 cross=1
meas dc gpos find ga when vod=0.7 cross=1
meas dc gmid find ga when vod=0 cross=1
let a0n = 20*log10(abs(gneg))
let a0p = 20*log10(abs(gpos))
let a0_mid_db = 20*log10(abs(gmid))
let a0_db = a0n
if ( a0p < a0n )
  let a0_db = a0p
end
if ( gneg <= 0 | gpos <= 0 )
  echo "ERROR: a measure came out non-positive"
  quit 1
end
echo "a0_db = $&a0_db"
echo "a0_pos_db = $&a0p"
echo "a0_neg_db = $&a0n"
echo "a0_mid_db = $&a0_mid_db"
.endc
.end
