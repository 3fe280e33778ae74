# micresidue datasheet

micresidue is the 1.5-bit front stage of a 10-bit, 5 MS/s pipelined ADC on SKY130. It samples a
1.2 V peak-to-peak differential input around 0.9 V, decides D in {-1, 0, +1} against +-150 mV with
two StrongARM comparators, and drives the residue R = 2 Vin - D K Vref into the next stage's 1 pF a
side. The x2 signal gain rests on no capacitor ratio: the input is sampled on both plates of the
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

All figures come from the sign-off run of commit 68bc139 (`make test` on a clean clone, `signoff
run signoff/micresidue.toml` and `signoff/core.toml`), unless a row names another run. The stage
benches simulate the schematic with estimated wire loads. The core (sampnet, ota, cmfb) is drawn and
extracted, but the stage benches do not run on its extraction yet, because settling misses there
(see below). The noise is an estimate from .noise in the phi1 and phi2 configurations, not a
periodic noise analysis.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| gain error \|G/2 - 1\| (%) | <= 0.1 | 0.0058 | 0.0020 | 0.0025 | 0.0105 | 0.0036 | schematic |
| gain error, stretch (%) | <= 0.05 | 0.0058 | 0.0020 | 0.0025 | 0.0105 | 0.0036 | schematic |
| settling error 40 ns after a full-scale step (% of final) | <= 0.05 | 0.0021 | 0.0015 | 0.0031 | 0.0029 | 0.0005 | schematic |
| reference-term error after calibration (%) | <= 0.1 | 0.012 | 0.022 | 0.018 | 0.038 | 0.037 | schematic, with logic |
| calibration cycles from reset release | <= 40 | 38.25 | 38.25 | 38.25 | 38.25 | 38.25 | schematic, with logic |
| input-referred noise at 85 C (uV rms, estimate) | <= 200 | 163.0 | 157.6 | 157.6 | 171.7 | 171.7 | schematic, .noise |
| OTA phase margin in the x2 loop (deg) | >= 60 | 85.8 | 88.0 | 86.9 | 85.3 | 84.3 | schematic |
| OTA phase margin, drawn core (deg) | >= 60 | 84.3 | 85.1 | 84.9 | 83.8 | 83.2 | extracted core (core.toml) |
| common-mode loop phase margin (deg) | >= 45 | 90.3 | 91.1 | 91.1 | 89.6 | 90.2 | schematic |
| residue error, staircase of 16 inputs (mV) | <= 6 | 0.080 | 0.056 | 0.049 | 0.128 | 0.056 | schematic |
| bias current 2 us after the supply ramp (%) | 98 to 102 | 100.0 | 99.99 | 100.0 | 100.0 | 100.0 | schematic |
| model against transistors, closed-loop gain (%) | <= 0.03 | 0.0094 | 0.0070 | 0.0065 | 0.0142 | 0.0066 | model and schematic |
| residue SFDR, -0.5 dBFS tone (dB, stretch) | >= 70 | 91.7 | 92.0 | 92.0 | 91.3 | 91.3 | model |
| power, calibration idle (mW) | <= 1.7 | 0.745 | - | - | - | - | schematic |

Over 30 fixed mismatch seeds at tt (schematic, before trim) the signal gain's standard deviation is
0.0060 % (limit 0.02 %), and the reference term against half the gain lies between -0.064 % and
+0.051 % (limit +-0.75 %, inside the trim range).

The drawn core takes 105,160 um^2 (core.toml). In scratch runs of the stage benches on its C-only
extraction, the gain error is 0.060 % at tt, 0.049 % at ss_hot and 0.050 % at ff_hot, and the
settling error is 0.019 % at tt but 0.099 % at ss_hot, which misses 0.05 %. These runs are recorded
in the design notes (section "Core layout"), and the item stays open in signoff/pending.

![Residue transfer at tt](residue_transfer.png)

![Settling of full-scale steps at ss_hot](settling.png)

## Calibration

The calibration runs at power-up and takes 38.25 clock cycles from reset release, including a
10-cycle start-up wait. Each step compares the residues of two conversions (input shorted with
D = -1, input on the reference with D = +1) on the autozeroed preamplifier. The first three steps
(8, 4, 2) use one vote each, and the last two decisions use majorities of five. The trim step is
0.05 % of K, and the range is -0.81 % to +0.76 % with typical capacitors. With capacitors low the
range shrinks to -0.73 % to +0.68 %.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| remaining error, ratio +0.7 % (%) | -0.0009 (code 2) | -0.0216 (3) | -0.0176 (3) | -0.0217 (0) | -0.0204 (0) | cal bench, schematic |
| remaining error, ratio -0.7 % (%) | -0.0123 (30) | +0.0008 (29) | +0.0046 (29) | -0.0377 (31) | -0.0367 (31) | cal bench, schematic |
| failures in 10^4 power-ups, worst population | 1 | 1 | 2 | 47 | 59 | model bench |
| worst remaining error over 10^4 power-ups (%) | 0.105 | 0.105 | 0.105 | 0.138 | 0.139 | model bench |

The failure rate misses the one in 1000 stated for the design at the ff corners. Most failing
parts there have the ratio moved by -0.7 % and need a code beyond 31, because the trim's range is
short with capacitors low. The rest fail on the preamplifier's lower gain (162 at ff_hot against
300). Both items stay open in signoff/pending. On ten mismatch seeds at tt, each with both ratio
runs, every calibration ends within 0.1 % (worst 0.064 %, `make mc`, results/mc.txt).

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
