* ota: fully differential gain-boosted folded-cascode OTA
.subckt ota VDD VSS VIP VIM VOP VON VCMFB VBCM IB

* ---- BIAS FROM IB
* unit NMOS source, 10 uA
XMB0  IB   IB   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBP, unit PMOS source
XMB1  VBP  IB   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2  VBP  VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* VCN, 5 uA at 30 uA/sq
* VCN sits about 0.4 V above the Vgs of BN's cascodes, so the replica's tail and sink see the Vds of
* the main tail and sinks.
XMB3  VCN  VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB4  VCN  VCN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VCP, 2.5 uA at 10 uA/sq
XMB5  VCP  IB   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6  VCP  VCP  VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VSN, 0.22 V at tt
* The booster sense levels are I*R on res_high_po, so they track the constant-gm bias, whose
* current is set by the same kind of resistor.
XMB7  VSN  VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Drawn as six series segments, each shortened so that the five extra contact pairs keep the
* 43.5 um of the one-piece resistor: 6.895 = (43.5 - 10 x 194.8 ohm x 0.35 / 319.8 ohm/sq) / 6.
XRB1A VSN  RB1A VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB1B RB1A RB1B VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB1C RB1B RB1C VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB1D RB1C RB1D VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB1E RB1D RB1E VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB1F RB1E VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
* VSP, VDD - 0.22 V at tt
XRB2A VDD  RB2A VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB2B RB2A RB2B VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB2C RB2B RB2C VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB2D RB2C RB2D VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB2E RB2D RB2E VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XRB2F RB2E VSP  VSS sky130_fd_pr__res_high_po w=0.35 l=6.895
XMB8  VSP  IB   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- SIGNAL PATH
* tail, 180 uA
XMT   TAIL IB   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* LVT input pair, gm ~1.25 mS
* L 0.5 keeps Cgs near 0.1 pF, so the feedback factor loses little.
XM1   FM   VIP  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
XM2   FP   VIM  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 m=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
* top sources, 150 uA
XM3   FM   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4   FP   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* LVT PMOS cascodes, 60 uA
XM5   VON  GPM  FM  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6   VOP  GPP  FP  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* LVT NMOS cascodes, 60 uA
XM7   VON  GNM  SM  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM8   VOP  GNP  SP  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sinks on VCMFB, 60 uA
* Narrow fingers keep their gate capacitance, about 45 fF a side, small against the CMFB's sense
* capacitors.
XM9   SM   VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10  SP   VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- VBCM REPLICA
* One third of a side, built from the same fingers as the devices it copies, because narrower
* replicas missed through the narrow-width effect. Five top-source fingers less three tail fingers
* leave 20 uA in two sink fingers, diode-connected through their cascode, so VBCM is the gate
* voltage at which the sinks take what the top sources leave over from the pair. Each device is
* cascoded to the Vds of the device it copies.
XMR1  RT   VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR1C VBCM VCP  RT  VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR2  RTL  IB   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2C VBCM VCN  RTL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3  RS   VBCM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3C VBCM VCN  RS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- BP BOOSTERS (PMOS CASCODES)
* The sense node goes to the output-side input, so the booster inverts. With the top source fixing
* the current the cascode is a follower, and a non-inverting booster would latch the outputs.
* side M, tail 4 uA
XBPT1 BPT1 IB   VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XBPA1 BPFA1 VSP BPT1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBPB1 BPFB1 FM  BPT1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fold sources 4 uA
XBPS1 BPFA1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPS2 BPFB1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes 2 uA
XBPC1 BPD1  VCP BPFA1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPC2 GPM   VCP BPFB1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load, L 1 for ro
XBPM1 BPD1  BPD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPM2 GPM   BPD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side P
XBPT2 BPT2 IB   VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XBPA2 BPFA2 VSP BPT2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBPB2 BPFB2 FP  BPT2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBPS3 BPFA2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPS4 BPFB2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPC3 BPD2  VCP BPFA2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPC4 GPP   VCP BPFB2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPM3 BPD2  BPD2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPM4 GPP   BPD2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- BN BOOSTERS (NMOS CASCODES)
* Inverting as well: with the sink fixing the current the cascode is a follower.
* side M
XBNT1 BNT1 VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNA1 BNFA1 VSN BNT1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBNB1 BNFB1 SM  BNT1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fold sinks 4 uA
XBNS1 BNFA1 IB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XBNS2 BNFB1 IB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* cascodes 2 uA
XBNC1 BND1  VCN BNFA1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBNC2 GNM   VCN BNFB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load, L 1 for ro
XBNM1 BND1  BND1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNM2 GNM   BND1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side P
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
