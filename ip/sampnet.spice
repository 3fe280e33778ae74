* sampnet: both-plate sampling network of micresidue (micresidue architecture, section 2).
* Four equal 0.5 pF cap_mim_m3_1 (C1, C3 main; C11, C33 counterparts), same unit and orientation,
* plate a = c0 (top plate, the one that changes node), plate b = c1 (always driven).
*   phi1: C1 a=SINN b=SINP; C3 a=SINP b=SINN; C11 a=SINN b=SINN; C33 a=SINP b=SINP
*   phi2: C1 a=XM b=RESP;   C3 a=XP b=RESN;   C11 a=XP b=ref(p);  C33 a=XM b=ref(m)
* Plate-a phi1 switches open on P1E (the sampling instant), plate-b phi1 switches on P1, phi2
* switches close on P2. Reference selects: side m SMP/SMZ/SMN -> REFP/VCM/REFN, side p SPP/SPZ/SPN
* -> REFP/VCM/REFN; they come single-polarity, gated by P2 (declogic); local inverters make the PMOS
* gates. Reset in phi1 (P1): XM, XP, RESP, RESN to VCM.
* Every switch sits within +-0.35 V of VCM, so all are LVT (design review L1), L = 0.35 um, sized at
* ss_cold 1.7 V. Characterised per um at ss_cold 1.7 V (10 mV across, bulk at the rail):
*   nfet_01v8_lvt: 3.05 k at 0.6 V, 25.1 k at 0.9 V, 69 k at 0.95 V, >1 M above 1.05 V (ohm x um)
*   pfet_01v8_lvt: 3.4 M at 0.6 V, 26.6 k at 0.9 V, 20.2 k at 0.95 V, 9.0 k at 1.2 V (ohm x um)
*   off-state drain 0.70 fF/um (n), 0.48 fF/um (p), on-state gate 2.8 fF/um (tt).
* A transmission gate meeting 300 ohm from 0.55 to 1.25 V needs about Wn 26 + Wp 66 um, whose
* junctions alone (about 50 fF a side) break the 25 fF plate-a budget. So the four plate-a phi2
* switches (at XM/XP, about 0.9 V) are bootstrapped LVT NMOS, one bootstrap for each main switch
* and its counterpart, gate at VCM + about 0.85 VDD (design review L1): 10 um gives 119 to 212 ohm
* at ss_cold. Plate-b phi2 switches (RESP/RESN, no parasitic budget) are the large transmission
* gates.
* Main and counterpart switches are identical instances on plate a (phi1 and phi2), so their
* injection and junction charge match and cancel as a common mode (section 2). Two-finger devices
* put the shared drain strip on plate a (half the junction area there).
* Plate-a parasitic (tt): the two switches' junctions and overlaps 6.03 fF (simulated,
* sampnet_phi1.sp), plus wire ~6 fF and MIM top-plate edge ~1 fF (estimates): ~13 fF (budget 25 fF).
* Ports: VDD VSS SINP SINN XM XP RESP RESN REFP REFN VCM P1E P1EB P1 P1B P2 P2B
*        SMP SMZ SMN SPP SPZ SPN
* Checked: benches/switch.sp at ss_cold: phi2 path R_on 119/231/212 ohm at 0.6/0.9/1.2 V
* (bootstrapped plate-a 119-212 ohm, plate-b gate 92-231 ohm), references 200 (REFN), 222 (VCM),
* 212 (REFP) ohm; at ff_hot: plate-a off-leakage 2.3 pA.
* benches/sampnet_phi1.sp at tt: held voltages C1 +300.000 mV, C3 -300.000 mV, C11 and C33 < 1 nV
* for Vin = 300 mV; plate-a injection C1 -0.582 fC vs C11 -0.581 fC, C3 0.659 vs C33 0.659 fC.
* benches/sampnet_settle.sp (with inmux): held-voltage error 2.6e-6 % (tt), 5.4e-6 % (ss_cold).
.subckt sampnet VDD VSS SINP SINN XM XP RESP RESN REFP REFN VCM P1E P1EB P1 P1B P2 P2B
+ SMP SMZ SMN SPP SPZ SPN

* ---- capacitors: two 11.07 um square units each, the same area as one 15.66 um square (0.5 pF)
xc1a a1 b1 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 ; 0.25 pF unit, c0 = plate a
xc1b a1 b1 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 ; second unit, own mismatch draw
xc3a a3 b3 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 ; 0.25 pF unit, c0 = plate a
xc3b a3 b3 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 ; second unit, own mismatch draw
xc11a a11 b11 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 ; 0.25 pF unit, c0 = plate a
xc11b a11 b11 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 ; second unit, own mismatch draw
xc33a a33 b33 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 ; 0.25 pF unit, c0 = plate a
xc33b a33 b33 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 ; second unit, own mismatch draw

* ---- PLATE-A PHI1 SWITCHES (P1E)
* Kept at minimum size: while a plate-a gate turns off, its own injection moves SINP and SINN apart,
* and a main capacitor (plate b on the other input) takes up part of that step where its counterpart
* does not. The error grows as the square of the width (0.10 % at Wn 4 / Wp 8, ff_hot).
xsa1n a1 P1E SINN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.58 ps=3.16     ; 3.2 to 8.2 k at ss_cold, tau <= 4.6 ns in 90 ns of tracking; shared drain on plate a
xsa1p a1 P1EB SINN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsa11n a11 P1E SINN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.58 ps=3.16
xsa11p a11 P1EB SINN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsa3n a3 P1E SINP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.58 ps=3.16
xsa3p a3 P1EB SINP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsa33n a33 P1E SINP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.58 ps=3.16
xsa33p a33 P1EB SINP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.58 ps=5.16

* ---- plate-b phi1 switches (P1): Wn 8 / Wp 16, ~0.75 k worst at ss_cold; opens after P1E so its
* injection lands on a plate that phi2 drives again (bottom-plate sampling)
xsb1n b1 P1 SINP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; plate-b sampling gate
xsb1p b1 P1B SINP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb11n b11 P1 SINN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; plate-b sampling gate
xsb11p b11 P1B SINN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb3n b3 P1 SINN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; plate-b sampling gate
xsb3p b3 P1B SINN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb33n b33 P1 SINP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; plate-b sampling gate
xsb33p b33 P1B SINP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- plate-b phi2 switches to the outputs (P2): Wn 26 / Wp 66 from the ss_cold optimum (Wp/Wn ~2.5),
* <= 300 ohm from 0.55 to 1.25 V (the worst point is near 0.95 V, where the NMOS is nearly off)
xsr1n b1 P2 RESP VSS sky130_fd_pr__nfet_01v8_lvt w=26 l=0.35 ad=7.54 as=7.54 pd=52.58 ps=52.58   ; feedback path, R <= 300 ohm over the residue swing
xsr1p b1 P2B RESP VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=0.35 ad=19.14 as=19.14 pd=132.58 ps=132.58
xsr3n b3 P2 RESN VSS sky130_fd_pr__nfet_01v8_lvt w=26 l=0.35 ad=7.54 as=7.54 pd=52.58 ps=52.58   ; feedback path, R <= 300 ohm over the residue swing
xsr3p b3 P2B RESN VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=0.35 ad=19.14 as=19.14 pd=132.58 ps=132.58

* ---- reference switches on the counterparts' plate b: each level is fixed, so each gate is sized
* for its own level at ss_cold: REFP (1.2 V) by the PMOS, REFN (0.6 V) by the NMOS, VCM by both
xsfmrefpn b33 SMP REFP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; to REFP: PMOS 36 um ~250 ohm at 1.2 V ss_cold; NMOS only helps near 0.6 V
xsfmrefpp b33 smpb REFP VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsfmvcmn b33 SMZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; to VCM: both devices at 0.9 V, 32/60 um ~285 ohm at ss_cold
xsfmvcmp b33 smzb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsfmrefnn b33 SMN REFN VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; to REFN: NMOS 12 um ~255 ohm at 0.6 V ss_cold
xsfmrefnp b33 smnb REFN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfprefpn b11 SPP REFP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; to REFP: PMOS 36 um ~250 ohm at 1.2 V ss_cold; NMOS only helps near 0.6 V
xsfprefpp b11 sppb REFP VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsfpvcmn b11 SPZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; to VCM: both devices at 0.9 V, 32/60 um ~285 ohm at ss_cold
xsfpvcmp b11 spzb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsfprefnn b11 SPN REFN VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; to REFN: NMOS 12 um ~255 ohm at 0.6 V ss_cold
xsfprefnp b11 spnb REFN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- select complements: standard logic inverters sized for their PMOS gate loads
xismpn smpb SMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; drives Wp 36 (~100 fF): ~0.3 ns edge at ss_cold
xismpp smpb SMP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xismzn smzb SMZ VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; drives Wp 60 (~170 fF): ~0.3 ns edge at ss_cold
xismzp smzb SMZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xismnn smnb SMN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; drives Wp 4 (~11 fF)
xismnp smnb SMN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisppn sppb SPP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; drives Wp 36 (~100 fF): ~0.3 ns edge at ss_cold
xisppp sppb SPP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xispzn spzb SPZ VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; drives Wp 60 (~170 fF): ~0.3 ns edge at ss_cold
xispzp spzb SPZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xispnn spnb SPN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; drives Wp 4 (~11 fF)
xispnp spnb SPN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- resets in phi1 (P1)
xrxmn XM P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; OTA input to VCM: 98 ns to settle, small to keep XM light
xrxmp XM P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxpn XP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; OTA input to VCM: identical to rxm
xrxpp XP P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrrpn RESP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; output to VCM (O5): holds the OTA output, ~0.75 k at ss_cold
xrrpp RESP P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrrnn RESN P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; output to VCM (O5): identical to rrp
xrrnp RESN P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- PLATE-A PHI2 SWITCHES
* Each main switch shares one bootstrap with its counterpart (C1 with C11 on t1, C3 with C33 on t3),
* and the bootstrap's low end goes to VCM, not to X. Both gates of a pair then end at one voltage
* whatever their plates did between P1 and P2, and no bootstrap charge reaches XM or XP.
* The gates end near VCM + 0.85 VDD while X spans 0.75 to 1.11 V in phi2, so gate to channel peaks
* at 1.50 V at ss_cold and 1.62 V at ff_hot, below VDD.

* pair C1, C11
xms1 a1 g1 XM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.9 pd=10.58 ps=21.16       ; 119 to 212 ohm at ss_cold over 0.6 to 1.2 V, shared drain on plate a
xms11 a11 g11 XP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.9 pd=10.58 ps=21.16    ; counterpart of xms1
xcbt1 t1 bt1 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43 mult=1                                   ; 0.55 pF, ~5x the pair's gate and wire load; top plate on the boosted node
xmnb1 bt1 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; low end to VSS while off
xmpt1 t1 g1 VDD t1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; high end to VDD while off, one half on each gate of the pair
xmpt11 t1 g11 VDD t1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnq1 q1 P2 bt1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; q to the low end: mpg at Vsg = VDD
xmpq1 q1 g1 t1 t1 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58          ; holds mpg off while the gates are low
xmpq11 q1 g11 t1 t1 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnc1 bt1 g1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; low end to VCM while on
xmnc11 bt1 g11 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg1 g1 q1 t1 t1 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58             ; boosted node to the gate, ~0.2 ns
xmpg11 g11 q1 t1 t1 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmng21 g1 VDD m1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; cascode: mng1 sees <= VDD - Vth
xmng11 m1 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; gate discharge at P2 fall, ~0.2 ns
xmng211 g11 VDD m11 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmng111 m11 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair C3, C33
xms3 a3 g3 XP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.9 pd=10.58 ps=21.16
xms33 a33 g33 XM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcbt3 t3 bt3 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43 mult=1
xmnb3 bt3 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt3 t3 g3 VDD t3 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpt33 t3 g33 VDD t3 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnq3 q3 P2 bt3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpq3 q3 g3 t3 t3 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpq33 q3 g33 t3 t3 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnc3 bt3 g3 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc33 bt3 g33 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg3 g3 q3 t3 t3 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpg33 g33 q3 t3 t3 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmng23 g3 VDD m3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmng13 m3 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmng233 g33 VDD m33 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmng133 m33 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sampnet
