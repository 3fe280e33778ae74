* trim: two-sided 5-bit reference-term trim behind a bridge capacitor, one a side
* (micresidue architecture, sections 2 and 3; design review B3, B5).
* X is the OTA input of this side (XM for side m, XP for side p). Bridge Cb (c0 on X) feeds node y;
* on y sit 31 binary units (bits T4..T0 = 16/8/4/2/1), a one-unit dummy, the half-step unit (HS)
* and a shunt to VCM; y is reset to VCM in phi1 (P1).
* Phase 2 (SP or SN high, selects gated by P2): bit 1 -> this side's level (SP: REFP, SN: REFN),
* bit 0 -> the other side's (SP: REFN, SN: REFP); the dummy always on the other side's level;
* HS high -> the HS unit on the other side's level. Phase 1 and SZ: every unit plate at VCM.
* Net charge at X = Cue (Vr - VCM) (2 code - 32 - HS): code 16 adds nothing, one code = 2 units.
* The step is set against C33 as drawn: 0.504 pF of MIM (two 11.07 um units) and the 23.2 fF that
* the core's extraction puts between its plates' nets beside the MIM device (ip/core_wires.spice
* carries it for the schematic), 0.527 pF at tt.
* Step and its corners: the kit's MIM is ca (W + dw)(L + dw), dw 0.15 um (0.055 low, 0.245 high).
* In the step Cb Cu / (Cy C33), ca cancels but for C33's fixed 23.2 fF, and dw does not: a 2 um
* square moves with dw by 0.93 um^-1 in ln C, C33 by 0.17. Cb and Cu, both 2 um units, give 1.86,
* so Cy would have to follow dw by 1.69 for the step to stay put; the 2 um units on y give 0.93,
* the 1 um shunt caps 1.74, and the shunt of 105 small caps brings Cy to 1.30. With C33's fixed
* part the step moves -4.4 % / +4.3 % from typical with capacitors low / high (the first cut's
* 1.5 um bridge moved it by -9.7 % / +10 % and missed the range with capacitors low).
* Cu = 2 (2.15)^2 = 9.25 fF, Cb = Cu, shunt 105 x 2 (1.15)^2 = 277.7 fF; Cy = Cb + 33 Cu + shunt
* + Cp = 592.1 fF + Cp, Cp (y's own wiring and top plates) 6.5 fF as ip/wires.spice estimates it:
*   Cue = Cu Cb / Cy = 0.1428 fF = 0.0271 % of C33 (0.527 pF): step 0.054 % (tt), 0.052 % (low),
*   0.057 % (high). Codes 31 and 0 reach +15 and -16 steps, +0.78 % and -0.83 % with capacitors low;
*   each further 10 fF on y lowers the step by 1.7 %.
* Capacitance added at X: Cb (Cy - Cb)/Cy = 9.1 fF (beta falls by about 0.8 %).
* Switching: the two levels are made once per trim. Node own is REFP with SP, REFN with SN, VCM
* otherwise; node oth is REFN with SP, REFP with SN, VCM otherwise; each through three LVT
* transmission gates (every plate within +-0.35 V of VCM, L1) from a break-before-make decode.
* Each unit group has a 2:1 LVT transmission-gate mux between own and oth, driven by its code bit;
* the dummy is wired to oth; the HS unit muxes between oth and VCM. After y's release only the final
* plate voltages set the charge on y, so the order in which the gates move in phi2 does not count.
* Code timing: the code changes on CLK's fall, ~2 ns before the selects rise and near P1's fall (y's
* release). Own and oth are then both at VCM, so a code change only swaps a plate between two VCM
* nodes; the plates stay at VCM until SP or SN rises, apart from a ~40 mV kick of the mux gates
* that dies within ~1 ns.
* Devices: 73 MOSFETs.
* Ports: VDD VSS X REFP REFN VCM P1 P1B SP SZ SN T4 T3 T2 T1 T0 HS
.subckt trim VDD VSS X REFP REFN VCM P1 P1B SP SZ SN T4 T3 T2 T1 T0 HS

* ---- bridge and reset of the bridge node y
xcb X y sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                                   ; bridge: one unit 9.25 fF, c0 (light plate) on X
xsyn y P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; y to VCM in phi1; small: only y's drift is reset, the charge into X does not depend on it
xsyp y P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- shunt to VCM: 105 caps of 1 x 1 um (minimum MIM), 278 fF; they set Cue and make Cy follow dw
xcs0 y VCM sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=15                                                  ; 15 x 2.65 fF
xcs1 y VCM sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=15
xcs2 y VCM sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=15
xcs3 y VCM sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=15
xcs4 y VCM sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=15
xcs5 y VCM sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=15
xcs6 y VCM sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=15

* ---- level decode, break before make both ways (standard devices, logic sizes)
* ez = NOR(SP, SN, ep, en): the VCM gates open first when a level is selected, and close only
* after the level gates have opened at phi2's end; ep = SP.ezb, en = SN.ezb close after ezb rises.
xezn1 ez SP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58          ; NOR4 pull-down, logic minimum
xezn2 ez SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xezn3 ez ep VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xezn4 ez en VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xezp1 ez SP ez1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; four in series: 2 um each, ~0.5 ns rise into 60 fF (only at phi2 end)
xezp2 ez1 SN ez2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xezp3 ez2 ep ez3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xezp4 ez3 en VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiezn ezb ez VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; drives the two VCM gates' PMOS (2 x 16 um); ep waits for it
xiezp ezb ez VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xepn1 epb SP epx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; NAND(SP, ezb): two in series, 1 um each
xepn2 epx ezb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xepp1 epb SP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; drives 2 x 8 um of PMOS gate and the inverter
xepp2 epb ezb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiepn ep epb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; drives 2 x 4 um of NMOS gate and the NOR4
xiepp ep epb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn1 enb SN enx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; NAND(SN, ezb), as for SP
xenn2 enx ezb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp1 enb SN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp2 enb ezb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xienn en enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; drives 2 x 4 um of NMOS gate and the NOR4
xienp en enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- the two levels, made once: own = this side's level, oth = the other side's
* Load of one level node: up to 33 units (0.31 pF) through the bit mux; Wn 4 / Wp 8 gives at ss_cold
* ~0.75 k at REFN, ~1.1 k at REFP: tau <= 0.7 ns with the bit-4 mux in series. The VCM gates are
* twice that (~1.1 k at VCM, ss_cold): a code change kicks the plates by ~40 mV through the mux gates
* ~0.5 ns before y is released, and what of it leaks through y's reset is still there at the release
* (0.1 unit at tt, code 0 -> 31, with 4 / 8 um; half that with 8 / 16 um).
xsopn own ep REFP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; own <- REFP with SP
xsopp own epb REFP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsonn own en REFN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; own <- REFN with SN
xsonp own enb REFN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsozn own ez VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; own <- VCM in phi1 and with SZ; 8 / 16 um: damps the code-change kick before y's release
xsozp own ezb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xstnn oth ep REFN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; oth <- REFN with SP
xstnp oth epb REFN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstpn oth en REFP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; oth <- REFP with SN
xstpp oth enb REFP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstzn oth ez VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; oth <- VCM in phi1 and with SZ; 8 / 16 um, as for own
xstzp oth ezb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- bit muxes: plate to own (bit 1) or oth (bit 0). The code changes in phi1, while own and oth
* both sit at VCM, so the short overlap of the two gates moves no charge and needs no break.
* bit 4: 16 units
xit4n t4b T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58         ; bit complement, logic minimum
xit4p t4b T4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4on pb4 T4 own VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; to own with T4; 148 fF: 2 / 4 um, 2.2 k at REFP ss_cold, 0.33 ns
xm4op pb4 t4b own VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4tn pb4 t4b oth VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; to oth without T4
xm4tp pb4 T4 oth VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb40 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; bit 4 unit 9.25 fF
xcb41 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb42 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb43 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb44 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb45 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb46 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb47 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb48 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb49 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb410 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                              ; unit 9.25 fF (separate instance)
xcb411 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                              ; unit 9.25 fF (separate instance)
xcb412 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                              ; unit 9.25 fF (separate instance)
xcb413 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                              ; unit 9.25 fF (separate instance)
xcb414 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                              ; unit 9.25 fF (separate instance)
xcb415 y pb4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                              ; unit 9.25 fF (separate instance)

* bit 3: 8 units
xit3n t3b T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58         ; bit complement, logic minimum
xit3p t3b T3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3on pb3 T3 own VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; to own with T3; 74 fF: 1 / 2 um, 0.33 ns at ss_cold
xm3op pb3 t3b own VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3tn pb3 t3b oth VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; to oth without T3
xm3tp pb3 T3 oth VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb30 y pb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; bit 3 unit 9.25 fF
xcb31 y pb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb32 y pb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb33 y pb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb34 y pb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb35 y pb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb36 y pb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb37 y pb3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)

* bit 2: 4 units
xit2n t2b T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58         ; bit complement, logic minimum
xit2p t2b T2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2on pb2 T2 own VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; to own with T2; 37 fF: 0.5 / 1 um, 0.35 ns at ss_cold
xm2op pb2 t2b own VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2tn pb2 t2b oth VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; to oth without T2
xm2tp pb2 T2 oth VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb20 y pb2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; bit 2 unit 9.25 fF
xcb21 y pb2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb22 y pb2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)
xcb23 y pb2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)

* bit 1: 2 units
xit1n t1b T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58         ; bit complement, logic minimum
xit1p t1b T1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1on pb1 T1 own VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; to own with T1; 18.5 fF: logic-size gate is ample
xm1op pb1 t1b own VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1tn pb1 t1b oth VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; to oth without T1
xm1tp pb1 T1 oth VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb10 y pb1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; bit 1 unit 9.25 fF
xcb11 y pb1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; unit 9.25 fF (separate instance)

* bit 0: 1 unit
xit0n t0b T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58         ; bit complement, logic minimum
xit0p t0b T0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0on pb0 T0 own VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; to own with T0; 9.25 fF: logic-size gate is ample
xm0op pb0 t0b own VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0tn pb0 t0b oth VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; to oth without T0
xm0tp pb0 T0 oth VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb00 y pb0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                               ; bit 0 unit 9.25 fF

* ---- dummy unit: always on oth (the other side's level in phi2, VCM otherwise): code 16 adds nothing
xcd0 y oth sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                                ; dummy unit 9.25 fF, no switch of its own

* ---- half-step unit (B5): on oth while HS is high, else on VCM
xihsn hsb HS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58         ; HS complement, logic minimum
xihsp hsb HS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhon ph HS oth VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; to oth with HS; one unit
xmhop ph hsb oth VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhzn ph hsb VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; to VCM without HS
xmhzp ph HS VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch0 y ph sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1                                                 ; half-step unit 9.25 fF

* SZ needs no gate of its own: with SZ high SP and SN are low and every plate is at VCM.
xszdn VSS SZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58         ; SZ pin: gate of a grounded dummy, so the pin is not left floating
.ends trim
