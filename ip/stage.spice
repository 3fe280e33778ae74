* stage: the micresidue 1.5-bit front stage, wiring its blocks (micresidue architecture, sections 1 to 3).
*
* Not a listed cell: the decks include this file; the sign-off tool supplies the listed leaf blocks
* (the .include lines below let a plain ngspice run find them too). The estimated wire loads of the
* inter-block nets are in wires.spice, included inside this subcircuit so that they can also reach
* the plate nodes of the sampling capacitors, whose MIM model has no bottom-plate parasitic.
*
* Ports
*   VDD VSS            supply
*   INP INN            signal input (driven by the bench through 100 ohm)
*   REFP REFN VCM      reference (1.2 V, 0.6 V) and common mode (0.9 V), from the bench
*   CLK                clock, high = phi1 (sample), low = phi2 (amplify)
*   RESP RESN          residue, R = RESP - RESN = 2 Vin - D Vref K
*   P2E                early phi2, for the next stage's sampling switch (design review L4)
*   DP DN              the stage's decision, D = +1 / D = -1
*   CMP                the upper comparator's decision (the calibration decision when CSEL is high)
*   T4..T0 HS          trim code and half-step unit, from the calibration logic
*   FEN FUP FZ         forced decision: FEN high forces D = +1 (FUP high) or D = -1; FZ high forces D = 0
*   MS MR              input mux: shorted input (both on VCM) / reference input (REFP, REFN)
*   PEN PAZ            preamp enable, preamp autozero level
*   CSEL CSELB         upper comparator on the preamp, strobed by STBC (and its complement)
*   PRE                common-mode feedback preset, high while the logic is in reset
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

* clock phases
xclk   VDD VSS CLK P1E P1EB P1 P1B P2E P2EB P2 P2B STBS STBC clkgen

* bias: 10 uA to the OTA, 10 uA to the preamp (its branch stops when the preamp is off)
xbias  VDD VSS IBOTA IBPRE bias

* input mux: normal, shorted, reference
xmux   VDD VSS INP INN REFP REFN VCM SINP SINN MS MR inmux

* the drawn core: both-plate sampling network with its counterparts, OTA and common-mode feedback;
* XM/XP are the OTA inputs
xcore  VDD VSS SINP SINN XM XP RESP RESN REFP REFN VCM P1E P1EB P1 P1B P2 P2B
+ SMP SMZ SMN SPP SPZ SPN IBOTA PRE core

* reference-term trim, one a side, behind a bridge capacitor on each OTA input
xtrimm VDD VSS XM REFP REFN VCM P1 P1B SMP SMZ SMN T4 T3 T2 T1 T0 HS trim
xtrimp VDD VSS XP REFP REFN VCM P1 P1B SPP SPZ SPN T4 T3 T2 T1 T0 HS trim

* sub-ADC: ladder and two comparators at +150 mV and -150 mV
xlad   REFP REFN TH3 TH5 VSS refladder
xcmpu  VDD VSS SINP SINN TH5 TH3 PVOP PVON VCM CSEL CSELB STBS STBC CMP DHB strongarm
xcmpl  VDD VSS SINN SINP TH5 TH3 VCM VCM VCM VSS VDD STBS STBC DL DLB strongarm

* decision and forcing logic, reference selects gated by P2
xdec   VDD VSS CMP DL FEN FUP FZ P2 SMP SMZ SMN SPP SPZ SPN DP DN declogic

* calibration preamplifier on the residue, feeding the upper comparator's calibration input
xpre   VDD VSS RESP RESN PVOP PVON VCM PAZ PEN P2E P2 IBPRE preamp

* CMP is the upper comparator's Q: the sub-ADC's upper decision (DH of declogic), and the
* calibration decision while CSEL is high
.include wires.spice
.include core_wires.spice
.ends stage
