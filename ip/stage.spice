* stage: the 1.5-bit front stage, wiring its blocks

* ---- BLOCKS
* The sign-off tool replaces the listed leaf blocks, so these lines serve a plain ngspice run.
.include core.spice
.include bias.spice
.include trim.spice
.include inmux.spice
.include clkgen.spice
.include strongarm.spice
.include refladder.spice
.include preamp.spice
.include declogic.spice

.subckt stage VDD VSS INP INN REFP REFN VCM CLK RESP RESN P2E DP DN CMP
+ T4 T3 T2 T1 T0 HS FEN FUP FZ MS MR PEN PAZ CSEL CSELB PRE

* ---- CLOCK AND BIAS
xclk   VDD VSS CLK P1E P1EB P1 P1B P2E P2EB P2 P2B STBS STBC clkgen

* bias, 10 uA a block
xbias  VDD VSS IBOTA IBPRE bias

* ---- SIGNAL PATH
* input mux
xmux   VDD VSS INP INN REFP REFN VCM SINP SINN MS MR inmux

* drawn core: sampling network, OTA, CMFB
xcore  VDD VSS SINP SINN XM XP RESP RESN REFP REFN VCM P1E P1EB P1 P1B P2 P2B
+ SMP SMZ SMN SPP SPZ SPN IBOTA PRE core

* reference-term trim, one a side
xtrimm VDD VSS XM REFP REFN VCM P1 P1B SMP SMZ SMN T4 T3 T2 T1 T0 HS trim
xtrimp VDD VSS XP REFP REFN VCM P1 P1B SPP SPZ SPN T4 T3 T2 T1 T0 HS trim

* ---- SUB-ADC
* ladder and comparators at +-150 mV
* CMP is the upper decision, and the calibration decision while CSEL is high.
xlad   REFP REFN TH3 TH5 VSS refladder
xcmpu  VDD VSS SINP SINN TH5 TH3 PVOP PVON VCM CSEL CSELB STBS STBC CMP DHB strongarm
xcmpl  VDD VSS SINN SINP TH5 TH3 VCM VCM VCM VSS VDD STBS STBC DL DLB strongarm

* decision and forcing logic
xdec   VDD VSS CMP DL FEN FUP FZ P2 SMP SMZ SMN SPP SPZ SPN DP DN declogic

* ---- CALIBRATION PREAMP
xpre   VDD VSS RESP RESN PVOP PVON VCM PAZ PEN P2E P2 IBPRE preamp

* ---- WIRE LOADS
* Included inside the subcircuit, so that the estimates reach inner nodes such as the plates.
.include wires.spice
.include core_wires.spice
.ends stage
