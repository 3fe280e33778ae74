* noise bench: input-referred noise of the stage, estimated by .noise on each held phase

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

* ---- CORE, OTA PINS ON PORTS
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
* boosted level, set before the noise runs
VT    vt 0 1.55
* inputs at VCM, one pair a copy
VIN2  in2p 0 dc {vcm} ac 1
RIP2  in2p inp2 100
VIN2N in2n 0 {vcm}
RIN2  in2n inn2 100
VIN1  in1p 0 dc {vcm} ac 1
RIP1  in1p inp1 100
VIN1N in1n 0 {vcm}
RIN1  in1n inn1 100

* phi2 and phi1 copies
XH2   0 xp2 xm2 xp2 xm2 cm2 cm2 resp2 resn2 vt inp2 inn2 held ph1=0
XH1   0 xp1 xm1 xp1 xm1 cm1 cm1 resp1 resn1 vt inp1 inn1 held ph1=1
* clocked copy for the bootstrap level
XBC   0 bcxm bct1 bootcopy

.control
* KLU is left out: it breaks .noise.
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
set vtl = "$&vt_lvl"
alter vt dc = $vtl
op
let ocm_mv = (0.5*(v(resp2)+v(resn2))-v(xh2.vcm))*1000
let od_mv = (v(resp2)-v(resn2))*1000
let dvgs_mv = (v(xh2.xcore.xsamp.g1) - v(xm2) - $vtl)*1000
echo "info: phi2 copy: output CM error $&ocm_mv mV, output DM $&od_mv mV, Vgs(g1) off the clocked level by $&dvgs_mv mV"
if ( abs(ocm_mv) > 20 | abs(od_mv) > 20 | abs(dvgs_mv) > 20 )
  echo "ERROR: phi2 operating point off"
  quit 1
end

* ---- PHI1 SAMPLED NOISE
* P1E's fall freezes the noise across each sampling capacitor. The four are summed as if
* uncorrelated, although the shared mux and source noise correlates C1 with C3, and referred to the
* input by the gain of 2.
* each capacitor, 1 kHz to 100 GHz
* The DC-path resistors are bench parts, so their noise is taken out in power.
* Numbers are carried in shell variables, because each analysis makes a new plot.
set p1sum = "0"
foreach c 1 3 11 33
  noise v(xh1.xcore.xsamp.a$c, xh1.xcore.xsamp.b$c) vin1 dec 10 1k 100g 1
  let aid2 = 0
  let aid2 = aid2 + onoise_total_r.xh1.xdm.rbody^2 + onoise_total_r.xh1.xdm.rhead^2
  let aid2 = aid2 + onoise_total_r.xh1.xdp.rbody^2 + onoise_total_r.xh1.xdp.rhead^2
  let aid2 = aid2 + onoise_total_r.xh1.xdc.rbody^2 + onoise_total_r.xh1.xdc.rhead^2
  let aid2 = aid2 + onoise_total_r.xh1.xdg1.rbody^2 + onoise_total_r.xh1.xdg1.rhead^2
  let aid2 = aid2 + onoise_total_r.xh1.xdg3.rbody^2 + onoise_total_r.xh1.xdg3.rhead^2
  let aid2 = aid2 + onoise_total_r.xh1.xdg11.rbody^2 + onoise_total_r.xh1.xdg11.rhead^2
  let aid2 = aid2 + onoise_total_r.xh1.xdg33.rbody^2 + onoise_total_r.xh1.xdg33.rhead^2
  let aid2 = aid2 + onoise_total_r.xh1.xdym.rbody^2 + onoise_total_r.xh1.xdym.rhead^2
  let aid2 = aid2 + onoise_total_r.xh1.xdyp.rbody^2 + onoise_total_r.xh1.xdyp.rhead^2
  let v2 = onoise_total^2 - aid2
  if ( v2 <= 0 | v2 ne v2 )
    echo "ERROR: C$c noise power not positive"
    quit 1
  end
  let vc_uv = sqrt(v2)*1e6
  let aid_uv = sqrt(aid2)*1e6
  echo "info: C$c sampled noise $&vc_uv uV rms (DC paths removed: $&aid_uv uV)"
  let ps = $p1sum + v2
  set p1sum = "$&ps"
end

* ---- PHI2 OUTPUT NOISE
* The band starts at 3 MHz, ten times above the DC paths' poles, where the held circuit's noise
* transfer is the clocked one's. Below it lie a few percent of the thermal power and the flicker
* noise, which in clocked operation is a slowly moving offset. An info line prints that band.
* 3 MHz to 10 GHz, the figure
noise v(resp2, resn2) vin2 dec 20 3meg 10g 1
let aid2 = 0
let aid2 = aid2 + onoise_total_r.xh2.xdm.rbody^2 + onoise_total_r.xh2.xdm.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdp.rbody^2 + onoise_total_r.xh2.xdp.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdc.rbody^2 + onoise_total_r.xh2.xdc.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdg1.rbody^2 + onoise_total_r.xh2.xdg1.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdg3.rbody^2 + onoise_total_r.xh2.xdg3.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdg11.rbody^2 + onoise_total_r.xh2.xdg11.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdg33.rbody^2 + onoise_total_r.xh2.xdg33.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdym.rbody^2 + onoise_total_r.xh2.xdym.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdyp.rbody^2 + onoise_total_r.xh2.xdyp.rhead^2
* poly resistors must make noise
let rpaid = onoise_total_r.xh2.xdm.rbody
let ra_nv = rpaid*1e9
let rpoly = onoise_total_r.xh2.xcore.xota.xrb1a.rbody
let rp_nv = rpoly*1e9
echo "info: poly resistors in .noise: DC path xdm $&ra_nv nV rms at the output; the OTA's shared reference xota.xrb1a (one of its six segments) $&rp_nv nV (common mode)"
if ( rpaid <= 0 )
  echo "ERROR: a poly resistor makes no noise"
  quit 1
end
let o2 = onoise_total^2 - aid2
if ( o2 <= 0 | o2 ne o2 )
  echo "ERROR: phi2 noise power not positive"
  quit 1
end
let aid_uv = sqrt(aid2)*1e6
let tot_uv = onoise_total*1e6
echo "info: phi2 output noise $&tot_uv uV rms, of which the DC paths (removed) $&aid_uv uV"
set p2sum = "$&o2"
* 100 kHz to 3 MHz, info only
noise v(resp2, resn2) vin2 dec 20 100k 3meg 1
let aid2 = 0
let aid2 = aid2 + onoise_total_r.xh2.xdm.rbody^2 + onoise_total_r.xh2.xdm.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdp.rbody^2 + onoise_total_r.xh2.xdp.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdc.rbody^2 + onoise_total_r.xh2.xdc.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdg1.rbody^2 + onoise_total_r.xh2.xdg1.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdg3.rbody^2 + onoise_total_r.xh2.xdg3.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdg11.rbody^2 + onoise_total_r.xh2.xdg11.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdg33.rbody^2 + onoise_total_r.xh2.xdg33.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdym.rbody^2 + onoise_total_r.xh2.xdym.rhead^2
let aid2 = aid2 + onoise_total_r.xh2.xdyp.rbody^2 + onoise_total_r.xh2.xdyp.rhead^2
let lo_uv = sqrt(abs(onoise_total^2 - aid2))/2*1e6
let aid_uv = sqrt(aid2)/2*1e6
echo "info: stage noise from 100 kHz to 3 MHz, input-referred, not in the figures: $&lo_uv uV rms (DC paths there, removed: $&aid_uv uV)"
let vn_phi1_in = sqrt($p1sum)/2
let vn_phi2_in = sqrt($p2sum)/2
let vn_phi1_uv = vn_phi1_in*1e6
let vn_phi2_uv = vn_phi2_in*1e6
let vn_in_uv = sqrt(vn_phi1_in^2 + vn_phi2_in^2)*1e6
if ( vn_in_uv ne vn_in_uv | vn_in_uv > 1e6 | vn_in_uv <= 0 )
  echo "ERROR: figure not finite"
  quit 1
end
* input-referred estimates, uV rms
echo "vn_phi1_uv = $&vn_phi1_uv"
echo "vn_phi2_uv = $&vn_phi2_uv"
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
