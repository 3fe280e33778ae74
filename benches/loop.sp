* loop bench: the OTA in the x2 loop of the stage, held in each phase

.include ../ip/ota.spice
.include ../ip/cmfb.spice
.include ../ip/bias.spice
.include ../ip/sampnet.spice
.include ../ip/trim.spice
.include ../ip/inmux.spice
.include ../ip/preamp.spice
.include ../ip/strongarm.spice
.include ../ip/refladder.spice
.include fixture.spice

* ---- CORE WITH OPEN LOOPS
* OTA pins on their own ports
.subckt core_open VDD VSS SINP SINN XM XP RESP RESN REFP REFN VCM P1E P1EB P1 P1B P2 P2B
+ SMP SMZ SMN SPP SPZ SPN IB PRE VIP VIM VCMFBO VCMFBP VBCMP
xsamp VDD VSS SINP SINN XM XP RESP RESN REFP REFN VCM P1E P1EB P1 P1B P2 P2B
+ SMP SMZ SMN SPP SPZ SPN sampnet
xota  VDD VSS VIP VIM RESP RESN VCMFBO VBCM IB ota
xcmfb RESP RESN VCM VBCM VCMFB P1 P1B P2 P2B VDD VSS PRE cmfb
* VCMFB and VBCM stay inner nets, joined to their ports by 0 V sources, because core_wires.spice
* loads xcore.VCMFB and xcore.VBCM. On a port those loads would make two floating nodes that
* leave the operating point singular.
vcmfb VCMFB VCMFBP 0
vbcm  VBCM  VBCMP  0
.ends core_open

* ---- HELD STAGE
* The stage's analog blocks held in one phase (ph1 = 1 for phi1), with sources of their own so that
* two copies do not couple through them. clkgen and declogic are left out and their outputs held.
.subckt held VSS VIP VIM XP XM VCMFBO VCMFB RESP RESN VT INP INN params: ph1=0
* supply and levels
vdd   VDD  VSS {vdd}
vcms  vcms VSS {vcm}
rcm   vcms VCM 100
vrps  rps  VSS {vcm+vref/2}
rrp   rps  REFP 100
vrns  rns  VSS {vcm-vref/2}
rrn   rns  REFN 100
* clkgen's held outputs through 50 ohm
vph1  ph1s VSS {ph1*vdd}
vph2  ph2s VSS {(1-ph1)*vdd}
rp1e  ph1s P1E  50
rp1   ph1s P1   50
rp1eb ph2s P1EB 50
rp1b  ph2s P1B  50
rp2e  ph2s P2E  50
rp2   ph2s P2   50
rp2eb ph1s P2EB 50
rp2b  ph1s P2B  50
* declogic's selects for D = 0
rsmz  ph2s SMZ 100
rspz  ph2s SPZ 100
rsmp  VSS  SMP 100
rsmn  VSS  SMN 100
rspp  VSS  SPP 100
rspn  VSS  SPN 100
* calibration controls, mid code
rt4   VDD  T4 100
rt3   VSS  T3 100
rt2   VSS  T2 100
rt1   VSS  T1 100
rt0   VSS  T0 100
rhs   VSS  HS 100
rfen  VSS  FEN 100
rfup  VSS  FUP 100
rfz   VSS  FZ 100
rms   VSS  MS 100
rmr   VSS  MR 100
rpen  VSS  PEN 100
rpaz  VSS  PAZ 100
rcsel VSS  CSEL 100
rcslb VDD  CSELB 100
rpre  VSS  PRE 100
rstbs VSS  STBS 100
rstbc VSS  STBC 100

* the stage's blocks
xbias  VDD VSS IBOTA IBPRE bias
xmux   VDD VSS INP INN REFP REFN VCM SINP SINN MS MR inmux
xcore  VDD VSS SINP SINN XM XP RESP RESN REFP REFN VCM P1E P1EB P1 P1B P2 P2B
+ SMP SMZ SMN SPP SPZ SPN IBOTA PRE VIP VIM VCMFBO VCMFB VBCM core_open
xtrimm VDD VSS XM REFP REFN VCM P1 P1B SMP SMZ SMN T4 T3 T2 T1 T0 HS trim
xtrimp VDD VSS XP REFP REFN VCM P1 P1B SPP SPZ SPN T4 T3 T2 T1 T0 HS trim
xlad   REFP REFN TH3 TH5 VSS refladder
xcmpu  VDD VSS SINP SINN TH5 TH3 PVOP PVON VCM CSEL CSELB STBS STBC CMP DHB strongarm
xcmpl  VDD VSS SINN SINP TH5 TH3 VCM VCM VCM VSS VDD STBS STBC DL DLB strongarm
xpre   VDD VSS RESP RESN PVOP PVON VCM PAZ PEN P2E P2 IBPRE preamp
xnext  VDD VSS RESP RESN VCM P2E nextstage
.include ../ip/wires.spice
.include ../ip/core_wires.spice

* ---- DC PATHS
* Each acts only at DC or far below the crossovers.
* X to its output, 1.07 Mohm
* The charge phi1 leaves on X has no other DC path in a held phi2. The pole-zero pair near 0.3 MHz
* lies two decades below the crossover.
xdm   XM RESP RESP sky130_fd_pr__res_high_po w=0.35 l=1070
xdp   XP RESN RESN sky130_fd_pr__res_high_po w=0.35 l=1070
* VCMFB: the level that the refreshed CS holds in clocked operation, VCMFB - VBCM = Vocm - VCM,
* through 1.07 Mohm. No kit device serves, because the level is a difference of node voltages.
ecm   ecm VSS vol='v(VBCM)+0.5*(v(RESP)+v(RESN))-v(VCM)'
xdc   ecm VCMFB VSS sky130_fd_pr__res_high_po w=0.35 l=1070
* bootstrapped gates: the boosted node floats in a held phi2, so each gate gets the clocked level,
* v(X) + VT, through 1.07 Mohm. The far end follows X as the boosted node does, so the resistor
* adds no pole. The path goes to g and not to t, because on t the operating point settled at
* ss_cold with the switch off.
ebm   btm VSS vol='v(XM)+v(VT)'
ebp   btp VSS vol='v(XP)+v(VT)'
xdg1  xcore.xsamp.g1  btm btm sky130_fd_pr__res_high_po w=0.35 l=1070
xdg33 xcore.xsamp.g33 btm btm sky130_fd_pr__res_high_po w=0.35 l=1070
xdg3  xcore.xsamp.g3  btp btp sky130_fd_pr__res_high_po w=0.35 l=1070
xdg11 xcore.xsamp.g11 btp btp sky130_fd_pr__res_high_po w=0.35 l=1070
* trim bridge nodes, floating in a held phi2: 5.3 Mohm to VCM, pole ~75 kHz
xdym  xtrimm.y  VCM VCM sky130_fd_pr__res_high_po w=0.35 l=5500
xdyp  xtrimp.y  VCM VCM sky130_fd_pr__res_high_po w=0.35 l=5500
.ends held

* ---- BOOTSTRAP COPY
* one clocked period for the boosted level
.subckt bootcopy VSS XM T1
vdd   VDD  VSS {vdd}
vcms  vcms VSS {vcm}
rcm   vcms VCM 100
vrps  rps  VSS {vcm+vref/2}
rrp   rps  REFP 100
vrns  rns  VSS {vcm-vref/2}
rrn   rns  REFN 100
rsp   VCM  SINP 100
rsn   VCM  SINN 100
rxm   VCM  XM 100
rxp   VCM  XP 100
rrp2  VCM  RESP 100
rrn2  VCM  RESN 100
vp1e  p1es  VSS pulse({vdd} 0 100n 0.2n 0.2n 102.8n 200n)
vp1eb p1ebs VSS pulse(0 {vdd} 100n 0.2n 0.2n 102.8n 200n)
vp1   p1s   VSS pulse({vdd} 0 100.5n 0.2n 0.2n 101.3n 200n)
vp1b  p1bs  VSS pulse(0 {vdd} 100.5n 0.2n 0.2n 101.3n 200n)
vp2   p2s   VSS pulse(0 {vdd} 102n 0.2n 0.2n 96n 200n)
vp2b  p2bs  VSS pulse({vdd} 0 102n 0.2n 0.2n 96n 200n)
rp1e  p1es  P1E  50
rp1eb p1ebs P1EB 50
rp1   p1s   P1   50
rp1b  p1bs  P1B  50
rp2   p2s   P2   50
rp2b  p2bs  P2B  50
rsz   p2s   SZ   100
xsamp VDD VSS SINP SINN XM XP RESP RESN REFP REFN VCM P1E P1EB P1 P1B P2 P2B
+ VSS SZ VSS VSS SZ VSS sampnet
* C1's boosted node
vt1   T1 xsamp.t1 0
.ends bootcopy

* ---- BENCH
* boosted level, set before the AC runs
VT    vt 0 1.55
* inputs at VCM, one pair a copy
VIN2  in2s 0 {vcm}
RIP2  in2s inp2 100
RIN2  in2s inn2 100
VIN1  in1s 0 {vcm}
RIP1  in1s inp1 100
RIN1  in1s inn1 100

* ---- PHI2 COPY
XH2   0 vip vim xp xm ncmo ncmc resp resn vt inp2 inn2 held ph1=0
* injections at the breaks
* The differential break sits at the OTA pins, injected in antiphase, so XP and XM keep their wire
* load. The CM break at VCMFB is injected in the same runs: the circuit is symmetric, so neither
* injection excites the other mode.
VTP   vip xp dc 0 ac 0
VTM   vim xm dc 0 ac 0
ITP   0 xp dc 0 ac 0
ITM   0 xm dc 0 ac 0
VTC   ncmo ncmc dc 0 ac 0
ITC   0 ncmc dc 0 ac 0

* ---- PHI1 COPY (RESET)
XH1   0 vip1 vim1 xp1 xm1 ncmo1 ncmc1 resp1 resn1 vt inp1 inn1 held ph1=1
VTP1  vip1 xp1 0
VTM1  vim1 xm1 0
VTC1  ncmo1 ncmc1 dc 0 ac 0
ITC1  0 ncmc1 dc 0 ac 0

* ---- CLOCKED COPY FOR THE BOOTSTRAP LEVEL
XBC   0 bcxm bct1 bootcopy

.control
set num_threads=1
* boosted level late in phi2
* A 1 ns maximum step reads the same level to six digits. The held copies are simulated too, so a
* 0.1 ns step cost most of the run.
tran 1n 196n
let nt = length(v(bct1)) - 1
let vt_lvl = v(bct1)[nt] - v(bcxm)[nt]
if ( vt_lvl < 1.2 | vt_lvl > 1.9 )
  echo "ERROR: bootstrapped gate level out of range: $&vt_lvl V"
  quit 1
end
echo "info: bootstrapped gate-source level $&vt_lvl V (clocked copy, late in phi2)"
set vtl = "$&vt_lvl"
alter vt dc = $vtl
op
let ocm_mv = (0.5*(v(resp)+v(resn))-v(xh2.vcm))*1000
let od_mv = (v(resp)-v(resn))*1000
let vgs_held = v(xh2.xcore.xsamp.g1) - v(xm)
let dvgs_mv = (vgs_held - $vtl)*1000
let ocm1_mv = (0.5*(v(resp1)+v(resn1))-v(xh1.vcm))*1000
echo "info: phi2 copy: output CM error $&ocm_mv mV, output DM $&od_mv mV, held Vgs(g1) $&vgs_held V"
echo "info: phi1 copy: output CM error $&ocm1_mv mV"
if ( abs(ocm_mv) > 20 | abs(od_mv) > 20 | abs(dvgs_mv) > 20 )
  echo "ERROR: phi2 operating point off"
  quit 1
end
* run (a): voltage injection
alter vtp acmag = 1
alter vtm acmag = 1
alter vtm acphase = 180
alter vtc acmag = 1
alter vtc1 acmag = 1
ac dec 20 1 10g
let axd = v(xp)-v(xm)
let aid = v(vip)-v(vim)
let aod = v(resp)-v(resn)
let acr = v(ncmc)
let acf = v(ncmo)
let arr = v(ncmc1)
let arf = v(ncmo1)
* run (b): current injection
alter vtp acmag = 0
alter vtm acmag = 0
alter vtc acmag = 0
alter vtc1 acmag = 0
alter itp acmag = 1
alter itm acmag = 1
alter itm acphase = 180
alter itc acmag = 1
alter itc1 acmag = 1
ac dec 20 1 10g
* T = (Tv Ti - 1) / (Tv + Ti + 2)
* differential loop
let tvd = -ac1.axd/ac1.aid
let isd = -(i(vtp)-i(vtm))/2
let tid = (1-isd)/isd
let td = (tvd*tid-1)/(tvd+tid+2)
* CM loop, phi2
let tvc = -ac1.acr/ac1.acf
let isc = -i(vtc)
let tic = (1-isc)/isc
let tc = (tvc*tic-1)/(tvc+tic+2)
* CM loop, phi1
let tvr = -ac1.arr/ac1.arf
let isr = -i(vtc1)
let tir = (1-isr)/isr
let tr = (tvr*tir-1)/(tvr+tir+2)
let lf = log10(real(frequency))
let tdd = db(td)
let tdp = 180/pi*cph(td)
let tcd = db(tc)
let tcp = 180/pi*cph(tc)
let trd = db(tr)
let a0v = abs(ac1.aod/ac1.aid)
* crossovers: first fall of |T| through 0 dB
* Interpolated by hand, not by meas: its result lines would read as figures, and a failed meas
* keeps an old value.
let np = length(lf)
let ugf = -1
let phd = 0
let ugfc = -1
let phc = 0
let k = 0
while k < np - 1
  if ( ugf < 0 & tdd[k] >= 0 & tdd[k+1] < 0 )
    let fr = tdd[k]/(tdd[k]-tdd[k+1])
    let ugf = 10^(lf[k] + fr*(lf[k+1]-lf[k]))
    let phd = tdp[k] + fr*(tdp[k+1]-tdp[k])
  end
  if ( ugfc < 0 & tcd[k] >= 0 & tcd[k+1] < 0 )
    let fr = tcd[k]/(tcd[k]-tcd[k+1])
    let ugfc = 10^(lf[k] + fr*(lf[k+1]-lf[k]))
    let phc = tcp[k] + fr*(tcp[k+1]-tcp[k])
  end
  let k = k + 1
end
if ( ugf <= 0 | ugfc <= 0 )
  echo "ERROR: loop-gain crossover not found"
  quit 1
end
* A0 at 10 Hz: point 20 of 20 a decade from 1 Hz
let a0 = a0v[20]
let pm_deg = 180 + phd
let cm_pm_deg = 180 + phc
let ugf_mhz = ugf/1e6
let cm_ugf_mhz = ugfc/1e6
let a0_db = 20*log10(a0)
* phi1 CM loop, largest |T|
let cm_lg_reset_db = vecmax(trd)
let fig = vector(6)
let fig[0] = pm_deg
let fig[1] = cm_pm_deg
let fig[2] = ugf_mhz
let fig[3] = cm_ugf_mhz
let fig[4] = a0_db
let fig[5] = cm_lg_reset_db
let k = 0
while k < 6
  if ( fig[k] ne fig[k] | abs(fig[k]) > 1e6 )
    echo "ERROR: figure not finite"
    quit 1
  end
  let k = k + 1
end
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "a0_db = $&a0_db"
echo "cm_lg_reset_db = $&cm_lg_reset_db"
.endc
.end
