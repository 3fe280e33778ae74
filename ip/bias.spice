* bias: constant-gm bias with a start-up branch
.subckt bias VDD VSS IBOTA IBPRE

* ---- CORE
* NMOS pair, 4x on the degenerated side
* The pair is the OTA's source unit (W 4 L 1), so the OTA's gm follows 1/R and stays near constant
* over corners.
XMN1  N1  N1  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2  N2  N1  RS  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration ~6.4 kohm, 10 uA at tt
XR1   RS  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
* PMOS mirror: L 2 for ro
XMP1  N1  N2  VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2  N2  N2  VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* outputs: 1:1 copies, 10 uA each
XMP3  IBOTA N2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4  IBPRE N2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- START-UP
* weak pull-up, under 1 uA
XMS1  SU  VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down, overpowers XMS1 once the core conducts
XMS2  SU  N1  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kick until the core runs
XMS3  N2  SU  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
