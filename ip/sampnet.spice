* sampnet: both-plate sampling network with matched counterparts
.subckt sampnet VDD VSS SINP SINN XM XP RESP RESN REFP REFN VCM P1E P1EB P1 P1B P2 P2B
+ SMP SMZ SMN SPP SPZ SPN

* ---- CAPACITORS
* two 11.07 um square units each, the area of one 15.66 um square (0.5 pF)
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
* does not. The error grows as the square of the width.
* Main and counterpart switches are identical instances on plate a, so their injection and
* junction charge match and cancel as a common mode. Every switch of the block is LVT at L 0.35,
* sized at ss_cold 1.7 V, because no node leaves VCM by more than 0.35 V.
xsa1n a1 P1E SINN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.58 ps=3.16       ; minimum size, shared drain on plate a
xsa1p a1 P1EB SINN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsa11n a11 P1E SINN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.58 ps=3.16
xsa11p a11 P1EB SINN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsa3n a3 P1E SINP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.58 ps=3.16
xsa3p a3 P1EB SINP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsa33n a33 P1E SINP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.29 pd=1.58 ps=3.16
xsa33p a33 P1EB SINP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.58 ps=5.16

* ---- PLATE-B PHI1 SWITCHES (P1)
* They open after P1E, so their injection lands on a plate that phi2 drives again.
xsb1n b1 P1 SINP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; ~0.75 k worst at ss_cold
xsb1p b1 P1B SINP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb11n b11 P1 SINN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsb11p b11 P1B SINN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb3n b3 P1 SINN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsb3p b3 P1B SINN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb33n b33 P1 SINP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsb33p b33 P1B SINP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- PLATE-B PHI2 SWITCHES (P2)
xsr1n b1 P2 RESP VSS sky130_fd_pr__nfet_01v8_lvt w=26 l=0.35 ad=7.54 as=7.54 pd=52.58 ps=52.58      ; <= 300 ohm at ss_cold
xsr1p b1 P2B RESP VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=0.35 ad=19.14 as=19.14 pd=132.58 ps=132.58 ; Wp/Wn 2.5, worst near 0.95 V
xsr3n b3 P2 RESN VSS sky130_fd_pr__nfet_01v8_lvt w=26 l=0.35 ad=7.54 as=7.54 pd=52.58 ps=52.58      ; as xsr1n
xsr3p b3 P2B RESN VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=0.35 ad=19.14 as=19.14 pd=132.58 ps=132.58

* ---- REFERENCE SWITCHES (COUNTERPART PLATE B)
* Each level is fixed, so each gate is sized for its own level: REFP by the PMOS, REFN by the NMOS
* and VCM by both.
xsfmrefpn b33 SMP REFP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; side m, REFP: PMOS ~250 ohm
xsfmrefpp b33 smpb REFP VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsfmvcmn b33 SMZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; side m, VCM: ~285 ohm
xsfmvcmp b33 smzb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsfmrefnn b33 SMN REFN VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; side m, REFN: NMOS ~255 ohm
xsfmrefnp b33 smnb REFN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfprefpn b11 SPP REFP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; side p, as side m
xsfprefpp b11 sppb REFP VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsfpvcmn b11 SPZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsfpvcmp b11 spzb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsfprefnn b11 SPN REFN VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsfprefnp b11 spnb REFN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- SELECT COMPLEMENTS
xismpn smpb SMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; Wp 36 load, ~0.3 ns edge
xismpp smpb SMP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xismzn smzb SMZ VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58      ; Wp 60 load, ~0.3 ns edge
xismzp smzb SMZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xismnn smnb SMN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; Wp 4 load
xismnp smnb SMN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisppn sppb SPP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; as xismpn
xisppp sppb SPP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xispzn spzb SPZ VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58      ; as xismzn
xispzp spzb SPZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xispnn spnb SPN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; as xismnn
xispnp spnb SPN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- RESETS IN PHI1 (P1)
xrxmn XM P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; OTA input, small to keep XM light
xrxmp XM P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxpn XP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; as xrxmn
xrxpp XP P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrrpn RESP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; output, ~0.75 k at ss_cold
xrrpp RESP P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrrnn RESN P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; as xrrpn
xrrnp RESN P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- PLATE-A PHI2 SWITCHES
* A transmission gate of 300 ohm here (Wn 26 / Wp 66) would put about 50 fF of junction on plate a,
* twice its budget, so plate a switches through bootstrapped LVT NMOS.
* Each main switch shares one bootstrap with its counterpart (C1 with C11 on t1, C3 with C33 on t3),
* and the bootstrap's low end goes to VCM, not to X. Both gates of a pair then end at one voltage
* whatever their plates did between P1 and P2, and no bootstrap charge reaches XM or XP.
* The gates end near VCM + 0.85 VDD while X spans 0.75 to 1.11 V in phi2, so gate to channel stays
* below VDD.

* pair C1, C11
xms1 a1 g1 XM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.9 pd=10.58 ps=21.16          ; ~210 ohm, drain on plate a
xms11 a11 g11 XP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=1.45 as=2.9 pd=10.58 ps=21.16       ; counterpart of xms1
xcbt1 t1 bt1 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43 mult=1                                      ; top plate on the boosted node
xmnb1 bt1 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58            ; low end to VSS while off
xmpt1 t1 g1 VDD t1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               ; high end to VDD while off
xmpt11 t1 g11 VDD t1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnq1 q1 P2 bt1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              ; q to the low end
xmpq1 q1 g1 t1 t1 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58            ; holds mpg off
xmpq11 q1 g11 t1 t1 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnc1 bt1 g1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; low end to VCM while on
xmnc11 bt1 g11 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg1 g1 q1 t1 t1 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                ; boosted node to the gate
xmpg11 g11 q1 t1 t1 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmng21 g1 VDD m1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; cascode, mng1 sees <= VDD - Vth
xmng11 m1 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; gate discharge at P2 fall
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
