* preamp: calibration preamplifier, two cascaded stages with capacitive offset storage (micresidue)
*
* VIP/VIN (RESP/RESN) -> input switches (on while EN and P2) -> Cin (200 fF) -> stage 1
* (LVT NMOS pair, poly resistor loads, gain ~10) -> Cc (80 fF) -> stage 2 (LVT NMOS pair with a
* tail, PMOS current-source loads whose common mode is set by a resistive sense of the outputs,
* gain ~40) -> VOP/VON -> upper comparator CIP/CIN.
* Both stages are fully differential with a tail, and each has a defined output common mode
* (stage 1: tail current x load resistor; stage 2: VDD - Vsg of its loads), so a common-mode
* drift of stage 1's outputs between conversions A and B is rejected by stage 2's pair, and the
* overload at the start of B's phi2 moves no common mode that has to be recovered.
* Autozero, closed while AZ and P2E (and EN), until the release timer opens it 48 to 80 ns into phi2:
*   stage 1: its gates to VCM; Cin stores (VIP - VCM), stage 1's offset appears amplified at
*            its output and is stored on Cc (output offset storage);
*   stage 2: each gate shorted to its own (inverting) drain, so Cc also holds stage 2's offset
*            (input offset storage, residual 1/A2).
* Stage 2's switches open first (az2); stage 1's open two gate delays later (az1), before P2E falls.
* VOP - VON has the sign of VIP - VIN.
* Powered only while EN: the IB pin reaches the bias diode through an EN switch, the mirror gate is
* grounded while EN is low (no tail current), and a PMOS header cuts both stages from VDD. All
* always-powered control logic (EN decode, input-switch drive) uses L = 0.5 um devices: at
* L = 0.15 um its subthreshold leakage was 134 nA at ff_hot, the whole off current of the first
* cut. The fast autozero and equalizer logic (L 0.15) runs from its own EN header.
* Current while enabled: 60 uA (stage 1) + 30 uA (stage 2) from VDD, plus the 10 uA bias
* diode current that flows in at IB.
*
* Ports: VDD VSS VIP VIN VOP VON VCM AZ EN P2E P2 IB
*   IB: 10 uA from the bias block flowing into the pin.
* Checked for: preamp bench (gain_vv, offset_uv, recover_ns, sign_ok, ioff_na, ion_ua, az_open_ns)
*   at tt (366, 26.0, 37.8, 1, 2.2, 84.9, 61.3), ss_cold (393, 35.8, 45.3, 1, 1.3, 73.0, 79.8) and
*   ff_hot (266, 106.6, 34.9, 1, 3.2, 89.7, 48.2). Misses: gain at ff_hot, recovery at ss_cold and
*   ss_hot (42.8 ns).
* Junction areas: single finger, 0.29 um diffusion (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).

.subckt preamp VDD VSS VIP VIN VOP VON VCM AZ EN P2E P2 IB

* ---------------- control logic (static CMOS, L 0.5: off leakage ~pA a device at ff_hot) ----------------
* enb = not EN
xn_enb enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_enb enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* insb = nand(EN, P2); ins = not insb (input switches on while EN and P2)
xn_i1 insb EN n_i1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_i2 n_i1 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_i1 insb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_i2 insb P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ins drives 2 x (2 um NMOS) gates: Wn 1 / Wp 2 for ~0.3 ns edges
xn_i3 ins insb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_i3 ins insb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Autozero path, fast (L 0.15: should the timer not have run out, az2 must open within ~0.3 ns of P2E's
* fall and az1 before P2 falls; at L 0.5 az2 opened 1.1 ns after P2E at ss_cold, after P2). It runs from its own
* header (vddz, on while EN) so its short-channel leakage is cut when the preamp is off; then az2 and
* az1 float low (stage 2 switches off) and az1b low (stage 1 gates to VCM, harmless while off).
* header: W 2 / L 0.5, carries only the gates' switching current
xp_hdz vddz enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Release timer: open the autozero 48 to 80 ns after P2E rises, not on P2E's fall. The next stage's
* sampling switch kicks the residue by about 50 mV at P2E's fall, and an autozero opening then stored
* about 7 mV of it (cal_null bench, tt); the residue is settled long before.
* rel charges from p2ez (P2E on the switched supply, so the timer rests while off) through 350 kohm
* into 0.3 pF and is cleared in phi1; relb = not rel
xn_p2eb p2eb P2E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_p2eb p2eb P2E vddz VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_p2ez p2ez p2eb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_p2ez p2ez p2eb vddz VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr_rel p2ez rel VSS sky130_fd_pr__res_high_po w=0.35 l=350
xc_rel rel VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xn_rrst rel p2eb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channel: rel crosses the threshold slowly, so the crowbar current stays a few uA
xn_relb relb rel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_relb relb rel vddz VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* az2b = nand(AZ, P2E, relb); az2 = not az2b (stage 2 autozero)
xn_a1 az2b AZ n_a1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_a2 n_a1 P2E n_a2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_a4 n_a2 relb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_a1 az2b AZ vddz VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_a2 az2b P2E vddz VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_a4 az2b relb vddz VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_a3 az2 az2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_a3 az2 az2b vddz VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* az1 = az2 two inverters later (~0.2 to 0.4 ns): stage 1 opens after stage 2, before P2 falls
* (L 0.3 in the first inverter makes the delay without a third stage)
xn_d1 az1b az2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_d1 az1b az2 vddz VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn_d2 az1 az1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_d2 az1 az1b vddz VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* eq = nor(P2, enb): stage 1's outputs equalized through phi1 while enabled (see stage 1). Off, vddz
* is cut and enb holds eq low.
xp_e1 n_e1 P2 vddz VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_e2 eq enb n_e1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_e1 eq P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_e2 eq enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------- bias: IB -> EN switch -> diode; diode grounded while EN low ----------------
* switch W 2 / L 0.15: < 50 mV drop at 10 uA (its leakage, EN low, flows from the bias block, not VDD)
xn_ibs IB EN nb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode W 4 / L 1 at 10 uA: Vov ~0.15 V; the tails (same L) mirror it 6x and 3x; its 1/gm
* (~10 kOhm) against ~0.5 pF of tail gates settles a kick in ~5 ns
xn_ibd nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-down while EN is low (no tail current)
xn_ibo nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* supply header for both stages (vdda), on while EN: W 24 / L 0.5 drops ~30 mV at 90 uA; off, it is
* in series with the off tails, so the stages leak only what a stack of off devices passes
xp_hdr vdda enb VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---------------- input switches: LVT transmission gates (RESP/RESN 0.6 to 1.2 V) ----------------
* Wn 2 / Wp 4 at L 0.35: ~2 kOhm into 200 fF -> 0.4 ns, far below the residue's 3 ns settling
xn_inp VIP ins xip VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_inp VIP insb xip VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_inn VIN ins xin VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_inn VIN insb xin VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input capacitors, 200 fF each (10 x 10 um): ~14 % of the OTA's 1.43 pF load only while in use;
* kT/C at the stage 1 gate ~135 uV rms a side. Top plate (c0, low parasitic) on the floating gate.
xcinp g1p xip sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn g1n xin sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------- stage 1: gain ~10, offset stored at its output ----------------
* autozero switches g1 -> VCM, LVT TG W 1 / 2, L 0.35: the gates float through the idle cycles (0.7 V
* apart at ss_cold when A starts) and must settle in the first ~20 ns of A's phi2 (at minimum size,
* ~40 kOhm x 230 fF, they took 60 ns); both sides sit at VCM, so their injection is common mode
xn_z1p VCM az1 g1p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_z1p VCM az1b g1p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_z1n VCM az1 g1n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_z1n VCM az1b g1n VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: 60 uA (6x the diode, same L): three times the first cut's current into a third of its load
* resistance keeps the gain and cuts the output time constant with Cc to about 3 ns, so that stage 1
* settles from A's overload well before the autozero opens
xn_t1 s1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* input pair: LVT W 8 / L 0.5 at 30 uA: gm ~0.35 mS; ~20 fF of gate against the 200 fF Cin
xn_1p o1n g1p s1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_1n o1p g1n s1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Miller neutralization: each gate also sees the opposite output through the overlaps of an off
* device of the same type at half width (source and drain both on that output), which cancels the
* pair's Cgd times the stage gain. Without it the input attenuation was 0.80 (0.87 with it).
xn_1pk o1p g1p o1p VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_1nk o1n g1n o1n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads: res_high_po w 1 / l 97 um ~31 kOhm: gain ~10 with Cin's attenuation; linear loads and a
* fixed tail fix the output common mode (VDD - 0.93 V; 0.63 V at ss_cold, the pair keeps 0.3 V of
* Vds), so the stage recovers with R C (no slewing node)
xr_1p vdda o1p VSS sky130_fd_pr__res_high_po w=1 l=97
xr_1n vdda o1n VSS sky130_fd_pr__res_high_po w=1 l=97
* stage 1 clamp: anti-parallel diode-connected LVT PMOS (W 1 / L 1, own n-wells) hold the overload
* swing near +-0.45 V differential, so Cc moves stage 2's floating gates (~0.7 V common mode at
* ss_cold) by +-0.25 V and never below ground (no charge lost through the autozero switches)
xp_k1 o1n o1n o1p o1p sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_k2 o1p o1p o1n o1n sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phi1 equalizer o1p-o1n: with the input switches open in phi1 their injection (1.2 V against 0.6 V
* sides) overloads stage 1, which then had to settle back with R Cc in A's autozero (2.6 mV left at
* ss_cold even with Cc 120 fF). Equalized, stage 1 starts each phi2 from zero. nfet_01v8_lvt
* W 2 / L 0.35, gate at VDD, nodes ~0.8-0.95 V: ~5 kOhm against the 31 kOhm loads.
xn_eq o1p eq o1n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- coupling capacitors into stage 2 ----------------
* 80 fF each (6.3 um square): ~20 fF of stage 2 gate and switch -> attenuation ~0.80. Not more:
* while stage 2 autozeroes, its diode-connected gate is a low impedance and Cc loads stage 1 in full,
* so stage 1 settles from its phi1 overload with R Cc (16 ns at 200 fF left 2.3 mV at tt, 12 mV at
* ss_cold, unsettled at A's autozero opening: 0.18 mV of input offset); 80 fF gives ~8 ns
xccp g2p o1p sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xccn g2n o1n sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3

* ---------------- stage 2: differential pair with tail, gain ~40, offset stored at its input ----------------
* autozero switches, each gate to its own drain: nfet_01v8_lvt 0.42 / 0.35 (least injection), NMOS
* only: the nodes sit near 1 V (Vgs >= 0.6 V with the gate at VDD); off with its gate at 0 it cannot
* conduct unless a node is kicked below ground (stage 1 moves the gates by at most +-0.6 V).
xn_z2p VON az2 g2p VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_z2n VOP az2 g2n VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* tail: 30 uA (3x the diode, same L): the gain is ro-limited (~1/I), the recovery wants current
* (40 uA gave gain 270 at tt; 30 uA trades some recovery speed for gain)
xn_t2 s2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* input pair: LVT W 4 / L 1 at 15 uA: gm ~0.22 mS; ~25 fF of gate against Cc
xn_2p VON g2p s2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_2n VOP g2n s2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Miller neutralization, as for stage 1: stage 2's Cgd times its gain of ~45 made ~45 fF at each
* gate, and the attenuation from Cc was 0.55 (0.52 at ff_hot); 0.80 with these
xn_2pk VOP g2p VOP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_2nk VON g2n VON VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loads: pfet_01v8_lvt W 8 / L 2 at 15 uA (L 2 for output resistance; LVT keeps Vsg ~0.6 V so the
* output and stage 2's input common mode sit near 1 V, inside the comparator's input range)
xp_l2p VON pc2 vdda VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_l2n VOP pc2 vdda VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* common-mode sense: two res_high_po w 0.35 / l 1000 (~0.9-1.1 MOhm) from the outputs to the load
* gates. Common mode: the loads are diodes through Rs, the output sits at vdda - Vsg and the load
* current equals the tail's (no CMFB amplifier to settle). Differential: pc2 stays put, each
* output sees ro_n || ro_p || Rs ~200 kOhm (ro-limited): gain ~40. The sense draws no DC current.
xr_2p VON pc2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xr_2n VOP pc2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* output clamp: two anti-parallel diode-connected LVT PMOS between VOP and VON (W 0.42 / L 1),
* each in its own n-well tied to its source. They limit the overload swing, so the output has less
* to travel back after B's -0.6 V start. Long and narrow: at W 1 / L 0.35 (both clamps) their
* subthreshold conductance at zero bias loaded both stages at ff_hot (gain 81 instead of 199).
xp_c1 VON VON VOP VOP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_c2 VOP VOP VON VON sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends preamp
