# micresidue datasheet

micresidue is the 1.5-bit front stage of a 10-bit, 5 MS/s pipelined ADC on SKY130. It samples a
1.2 V peak-to-peak differential input around 0.9 V, decides D in {-1, 0, +1} with two StrongARM
comparators whose thresholds the ladder sets at +-150 mV, and drives the residue R = 2 Vin - D K Vref
into the next stage's 1 pF a side. With the drawn core, clock coupling onto SINP and SINN at the
strobe moves both decision levels up, and an input of -120 mV was decided as D = -1 at every corner.
The 1.5-bit redundancy absorbs this, since the residue stays within +-Vref for any level between 0
and +-300 mV. The x2 signal gain rests on no capacitor ratio: the input is sampled on both plates of the
sampling capacitors, and matched counterpart capacitors cancel the plates' injection and parasitics
("A New Structure for Capacitor-Mismatch-Insensitive Multiply-By-Two Amplification", section III).
The reference term K is still a ratio. A power-up calibration (calctl) trims it with a 5-bit
two-sided array behind a bridge capacitor, comparing the residues of two conversions on an
autozeroed preamplifier, so that stage and comparator offsets cancel.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | analog in | differential input, 1.2 V peak-to-peak around VCM |
| REFP, REFN | analog in | reference, VCM +- 0.3 V (Vref = 0.6 V differential) |
| VCM | analog in | common mode, 0.9 V |
| CLK | digital in | conversion clock, 5 MHz; high is phi1 (sampling) |
| RESP, RESN | analog out | residue, valid at P2E's fall, into 1 pF a side |
| P2E | digital out | early phi2, for the next stage's sampling switch |
| DP, DN | digital out | decision, D = DP - DN |
| CMP | digital out | upper comparator, the calibration's decision while CSEL is high |
| T4..T0, HS | digital in | trim code (16 = K as drawn) and the half-step unit |
| FEN, FUP, FZ | digital in | forced decision: enable, +1 or -1, zero |
| MS, MR | digital in | input mux: shorted to VCM, on the reference |
| PEN, PAZ | digital in | preamp enable and autozero |
| CSEL, CSELB | digital in | upper comparator on the preamp |
| PRE | digital in | CMFB preset |

calctl (rtl/calctl.sv) drives the digital inputs from clk, rst_n and cmp and reports done and sat
(a code at either end of the range).

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| clock | 5 MHz, phi1 and phi2 about 98 ns each |
| input | 1.2 V peak-to-peak differential, common mode 0.9 V |
| load | 1 pF a side, through the next stage's switch on P2E |
| process corners | tt 1.8 V 27 C; ss 1.7 V -40 and 85 C (resistors and capacitors high); ff 1.9 V -40 and 85 C (low) |

## Figures

All figures come from the sign-off run of commit bd91787 (`make test` on a clean clone, `signoff
run signoff/micresidue.toml` and `signoff/core.toml`), unless a row names another run. The stage
benches simulate the schematic with estimated wire loads. The core (sampnet, ota, cmfb) is drawn
and extracted, and the stage benches do not run on its extraction yet (see below). The noise is an
estimate from .noise in the phi1 and phi2 configurations, not a periodic noise analysis.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| gain error \|G/2 - 1\| (%) | <= 0.1 | 0.0062 | 0.0022 | 0.0029 | 0.0114 | 0.0040 | schematic |
| gain error, stretch (%) | <= 0.05 | 0.0062 | 0.0022 | 0.0029 | 0.0114 | 0.0040 | schematic |
| settling error 40 ns after a full-scale step (% of final) | <= 0.05 | 0.0022 | 0.0018 | 0.0034 | 0.0030 | 0.0005 | schematic |
| reference-term error after calibration (%) | <= 0.1 | 0.019 | 0.022 | 0.019 | 0.044 | 0.043 | schematic, with logic |
| calibration cycles from reset release | <= 40 | 38.25 | 38.25 | 38.25 | 38.25 | 38.25 | schematic, with logic |
| input-referred noise at 85 C (uV rms, estimate) | <= 200 | 164.0 | 158.1 | 158.1 | 172.2 | 172.2 | schematic, .noise |
| OTA phase margin in the x2 loop (deg) | >= 60 | 85.8 | 88.0 | 86.8 | 85.3 | 84.3 | schematic |
| OTA phase margin, drawn core (deg) | >= 60 | 83.9 to 85.8 over the corners | | | | | extracted core (core.toml) |
| common-mode loop phase margin (deg) | >= 45 | 90.3 | 91.0 | 91.0 | 89.6 | 90.2 | schematic |
| residue error, staircase of 12 inputs (mV) | <= 6 | 0.111 | 0.162 | 0.088 | 0.094 | 0.127 | schematic |
| bias current 2 us after the supply ramp (%) | 98 to 102 | 100.0 | 99.99 | 100.0 | 100.0 | 100.0 | schematic |
| model against transistors, closed-loop gain (%) | <= 0.03 | 0.0097 | 0.0074 | 0.0111 | 0.0143 | 0.0074 | model and schematic |
| residue SFDR, -0.5 dBFS tone (dB, stretch) | >= 70 | 91.7 | 92.0 | 92.0 | 91.3 | 91.3 | model |
| power, calibration idle (mW) | <= 1.7 | 0.745 | 0.488 | 0.691 | 0.775 | 1.096 | schematic |

Over 30 fixed mismatch seeds at tt (schematic, before trim) the signal gain's standard deviation is
0.0062 % (limit 0.02 %), and the reference term against half the gain lies between -0.064 % and
+0.051 % (limit +-0.75 %, inside the trim range).

The drawn core takes 91,339 um^2 (core.toml). The sign-off run of commit 176e4bc ran the stage
benches on its C-only extraction. Settling (0.0017 % at ff_hot to 0.0304 % at ss_hot) and gain
error (0.0135 % to 0.0283 %) were met at every corner there, but the gain's sigma over the 30
seeds read 0.0233 % against 0.02 %, the model's agreement 0.0317 % against 0.03 % at ff_hot, and
the cal bench did not finish in its 45 minutes. The item stays open in signoff/pending.

![Residue transfer at tt](residue_transfer.png)

![Settling of full-scale steps at ss_hot](settling.png)

## Calibration

The calibration runs at power-up and takes 38.25 clock cycles from reset release, including a
10-cycle start-up wait. Each step compares the residues of two conversions (input shorted with
D = -1, input on the reference with D = +1) on the autozeroed preamplifier. The first three steps
(8, 4, 2) use one vote each, and the last two decisions use majorities of five. The trim step is
0.052 to 0.055 % of K (trim_step deck in the model bench), and the range is -0.83 % to +0.78 % with
capacitors low and -0.89 % to +0.83 % with them high (trim_step bench, schematic).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| remaining error, ratio +0.7 % (%) | +0.0059 (code 3) | -0.0224 (3) | -0.0186 (3) | +0.0298 (3) | -0.0201 (2) | cal bench, schematic |
| remaining error, ratio -0.7 % (%) | -0.0192 (29) | +0.0017 (29) | +0.0054 (29) | -0.0442 (29) | -0.0430 (29) | cal bench, schematic |
| failures in 10^4 power-ups, worst population | 2 | 4 | 2 | 7 | 7 | model bench |
| worst remaining error over 10^4 power-ups (%) | 0.112 | 0.105 | 0.104 | 0.118 | 0.116 | model bench |

The failure rate misses the 4 in 10^4 stated for the design at the ff corners. No failing part ends
saturated. The failures follow the preamplifier's offset of about 100 uV at the ff corners, whose
cause is still open (signoff/pending, model-cal-failures). On ten mismatch seeds at tt, with the
trim and preamp as they were before their last cuts, every calibration ended within 0.1 % (worst
0.064 %, `make mc`, results/mc.txt).

![The calibration's code search at tt](cal_search.png)

## Calibration logic

| figure | value | source |
|---|---|---|
| logic bench failures (Verilator, around the model) | 0 of 88 | logic bench |
| outputs unknown after reset (Icarus) | 0 | logic bench |
| routing and DRC violations | 0 | OpenROAD flow, sky130_fd_sc_hd |
| worst setup slack, slow and fast, 5 % derate | 1.09 ns (slow) | routed block, extracted RC |
| worst hold slack, slow and fast, 5 % derate | 0.25 ns (fast) | routed block, extracted RC |

## Layout

![The drawn core](core_layout.png)
