* cmfb: switched-capacitor common-mode feedback of the OTA
.subckt cmfb VOP VON VCM VBCM VCMFB P1 P1B P2 P2B VDD VSS PRE

* ---- CAPACITORS
* sense CC, 50 fF
XCC1  VCMFB VOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCC2  VCMFB VON sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* refresh CS, 25 fF
* In steady state VCMFB - VBCM = Vocm - VCM, so the loop puts Vocm at VCM to within the replica's
* error.
XCS1  A1 B1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCS2  A2 B2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* ---- REFRESH SWITCHES
* LVT gates, tau < 0.1 ns
* phi1: CS between VCM and VBCM
XS1BN B1 P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1BP B1 P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1AN A1 P1 VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1AP A1 P1B VBCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2BN B2 P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2BP B2 P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2AN A2 P1 VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2AP A2 P1B VBCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* phi2: CS between its output and VCMFB
XS3BN B1 P2 VOP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3BP B1 P2B VOP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3AN A1 P2 VCMFB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3AP A1 P2B VCMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4BN B2 P2 VON VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4BP B2 P2B VON VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4AN A2 P2 VCMFB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4AP A2 P2B VCMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- PRESET
* PRE ties VCMFB to VBCM while the outputs are reset to VCM in phi1, which puts VCM - VBCM on CC.
* CS is refreshed to the same level by its own switches.
XPRN VCMFB PRE  VBCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRP VCMFB PREB VBCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PRE complement
XIPN PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPP PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends cmfb
