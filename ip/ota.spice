* ota: fully differential gain-boosted folded-cascode OTA of micresidue (micresidue architecture,
* sections 3 and 4; design review B1, B4, O1).
*
* Ports, in order: VDD VSS VIP VIM VOP VON VCMFB VBCM IB
*   VIP, VIM   inputs (common mode 0.9 V); VOP rises with VIP - VIM
*   VOP, VON   outputs (RESP, RESN), common mode 0.9 V, +-0.35 V a side
*   VCMFB      common-mode control: gate of the bottom NMOS current sinks (driven by cmfb)
*   VBCM       output: diode-connected replica of the bottom sink at 1/3 of its current, carrying
*              (top source - half tail)/3: the voltage VCMFB must have when the output CM is right
*   IB         10 uA flowing into this pin, into the block's own diode-connected NMOS to VSS
*
* Structure: NMOS LVT input pair (tail 180 uA), PMOS top sources 150 uA a side, folded branch 60 uA
* a side; both cascodes regulated by single-ended folded-cascode boosters (BP on the PMOS cascodes,
* BN on the NMOS cascodes) that hold their sense nodes at VDD - 0.25 V and 0.25 V (I*R references on
* res_high_po, which track the constant-gm bias: I*R is set by the bias block's own resistor).
* All biases derive from IB; 359 uA from VDD at tt with the boosters and the 50 uA replica.
*
* Checked for (bench, corner, as actually run; schematic, fed by the bias block):
*   ota  ss_hot : gm 1.231 mS, A0 86.4 dB at +-0.35 V a side (95.1 mid), 355 uA, CM error +2.6 mV
*   ota  ss_cold: gm 1.235 mS, A0 90.8 dB at +-0.35 V a side (92.3 mid), 244 uA, CM error +9.5 mV
*   ota  tt     : gm 1.405 mS, A0 95.0 dB at +-0.35 V (96.9 mid), 359 uA, VBCM 0.745 V, CM +1.7 mV
*   loop tt, ss_cold, ss_hot, ff_cold, ff_hot: PM 85.2-87.5 deg, UGF 30.5-44.2 MHz, CM PM 91.7-93.2
*        deg, A0 (mid) 92.3-98.4 dB, phi1 CM loop gain at most -15.3 dB
* Open: the loop crossover (30.5 MHz at ss_hot) is below the 55 MHz the settling budget assumes;
* supply current at ff_hot is 501 uA (scratch operating point, bias current +34 %) against 450 uA.
*
* Junction areas: one finger of width W with 0.29 um diffusion: ad=as=0.29*W, pd=ps=2*(W+0.29).

.subckt ota VDD VSS VIP VIM VOP VON VCMFB VBCM IB

* ---------------- bias derivation (all from IB = 10 uA) ----------------
* unit NMOS current source: nfet_01v8 W=4 L=1 per 10 uA (2.5 uA/sq, Vdsat ~0.12 V, long for ro)
XMB0  IB   IB   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBP: PMOS diode at 10 uA; unit PMOS current source pfet_01v8 W=5 L=0.5 per 10 uA
* (regular PMOS: gm/gds ~ 140, Vdsat ~0.15 V at 1 uA/sq)
XMB1  VBP  IB   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2  VBP  VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* VCN: booster BN cascode gate and replica cascode gate, NMOS diode at 30 uA/sq (W/L 0.17, 5 uA):
* about 0.4 V above the Vgs of BN's cascodes, so the replica's tail and sink sit near the Vds of the
* main tail and sinks (0.25-0.3 V) and BN's fold sinks get about 0.4 V
XMB3  VCN  VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB4  VCN  VCN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VCP: booster BP cascode gate, PMOS diode at 10 uA/sq (W/L 0.25, 2.5 uA), mirror image of VCN
XMB5  VCP  IB   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6  VCP  VCP  VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VSN: 5 uA into 44 kohm res_high_po = 0.22 V at tt (PTAT with the bias: ~0.18 cold, ~0.27 hot) (sense level of the NMOS cascodes' sources)
XMB7  VSN  VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* drawn as six series segments; each is shortened so that the five extra contact pairs keep
* 43.5 um of the one-piece resistor (6.895 = (43.5 - 10 x 194.8 ohm x 0.35 / 319.8 ohm/sq) / 6)
XRB1A VSN  RB1A VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB1B RB1A RB1B VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB1C RB1B RB1C VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB1D RB1C RB1D VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB1E RB1D RB1E VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB1F RB1E VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
* VSP: 5 uA through 44 kohm from VDD = VDD - 0.22 V at tt (sense level of the PMOS cascodes' sources)
XRB2A VDD  RB2A VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB2B RB2A RB2B VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB2C RB2B RB2C VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB2D RB2C RB2D VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB2E RB2D RB2E VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB2F RB2E VSP  VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XMB8  VSP  IB   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- main signal path ----------------
* tail 180 uA: 18 unit fingers (W=4 L=1, as XMB0): Vdsat ~0.12 V against ~0.25 V at ss_cold
XMT   TAIL IB   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: LVT for headroom at ss -40 C 1.7 V; 90 uA each, W/L 72 (1.25 uA/sq, moderate
* inversion) for gm ~1.25 mS at tt; L=0.5 keeps Cgs (and beta's loss) to about 0.1 pF
XM1   FM   VIP  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
XM2   FP   VIM  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
* top sources 150 uA a side: 15 units (m=15 of W=5 L=0.5), Vsd = 0.25 V held by the BP boosters
XM3   FM   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4   FP   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PMOS cascodes: LVT (gate about VSP - 0.6 V, inside BP's output range), 60 uA at 1 uA/sq
* (W/L 60) for Vdsat ~0.15 V: 0.2 V of Vsd is left at 1.25 V out on 1.7 V
XM5   VON  GPM  FM  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6   VOP  GPP  FP  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS cascodes: LVT, 60 uA at 1.5 uA/sq (W/L 40): Vds 0.3 V left at 0.55 V out
XM7   VON  GNM  SM  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM8   VOP  GNP  SP  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bottom sinks 60 uA, gate = VCMFB (the common-mode control): 6 fingers W=2 L=0.5 (2.5 uA/sq)
* keep their gate capacitance (about 45 fF each) small against the CMFB's sense capacitors
XM9   SM   VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10  SP   VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- VBCM: replica of the CM control device (design review O1) ----------------
* 1/3 scale, built from the same fingers as the devices it copies (narrow replicas of other widths
* missed by 13 % through the narrow-width effect, first cut): 5 top-source fingers (50 uA) less
* 3 tail fingers (30 uA = half tail / 3) leave 20 uA in 2 sink fingers, diode-connected through
* their cascode. VBCM is the gate voltage at which the sinks take exactly what the top sources
* leave over from the pair. Each replica device is cascoded to sit at the Vds of the device it
* copies (top source ~0.3 V via VCP, half tail and sink ~0.2-0.25 V via VCN).
XMR1  RT   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR1C VBCM VCP  RT  VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR2  RTL  IB   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2C VBCM VCN  RTL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3  RS   VBCM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3C VBCM VCN  RS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- BP boosters (PMOS cascodes), one a side ----------------
* NMOS LVT input (sense near VDD - 0.25 V), folded into PMOS sources, PMOS cascodes (VCP), NMOS
* mirror load. Sense node on the output-side input: inverting, as the loop needs (with the top
* source fixing the current the cascode is a follower: gate up -> FM up).
* tail 4 uA (2 uA a side): gm ~50 uS, UGF ~ 80-150 MHz on the cascode gate (~0.1 pF)
XBPT1 BPT1 IB   VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XBPA1 BPFA1 VSP BPT1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBPB1 BPFB1 FM  BPT1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fold sources 4 uA (W=2 L=0.5, 0.4 of a unit)
XBPS1 BPFA1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPS2 BPFB1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes 2 uA
XBPC1 BPD1  VCP BPFA1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPC2 GPM   VCP BPFB1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load, L=1 for ro (booster gain ~40 dB)
XBPM1 BPD1  BPD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPM2 GPM   BPD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XBPT2 BPT2 IB   VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XBPA2 BPFA2 VSP BPT2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBPB2 BPFB2 FP  BPT2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBPS3 BPFA2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPS4 BPFB2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPC3 BPD2  VCP BPFA2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPC4 GPP   VCP BPFB2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPM3 BPD2  BPD2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPM4 GPP   BPD2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------- BN boosters (NMOS cascodes), one a side ----------------
* PMOS LVT input (sense near 0.25 V), folded into NMOS sinks, NMOS cascodes (VCN), PMOS mirror
* load. Sense node on the output-side input: inverting, as the loop needs (with the sink fixing
* the current the cascode is a follower: gate up -> SM up).
XBNT1 BNT1 VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNA1 BNFA1 VSN BNT1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBNB1 BNFB1 SM  BNT1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fold sinks 4 uA (W=1.6 L=1, 0.4 of a unit)
XBNS1 BNFA1 IB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XBNS2 BNFB1 IB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* cascodes 2 uA
XBNC1 BND1  VCN BNFA1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNC2 GNM   VCN BNFB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load: regular PMOS, L=1 (gm/gds high)
XBNM1 BND1  BND1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNM2 GNM   BND1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XBNT2 BNT2 VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNA2 BNFA2 VSN BNT2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBNB2 BNFB2 SP  BNT2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBNS3 BNFA2 IB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XBNS4 BNFB2 IB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XBNC3 BND2  VCN BNFA2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNC4 GNP   VCN BNFB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNM3 BND2  BND2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNM4 GNP   BND2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota
