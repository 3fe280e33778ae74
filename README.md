# micresidue

micresidue is analog IP on SKY130: the 1.5-bit front stage of a 10-bit, 5 MS/s pipelined ADC (the
monitor ADC of an optical transceiver). It samples a 1.2 V peak-to-peak differential input around
0.9 V, decides D in {-1, 0, +1} with two StrongARM comparators whose thresholds the ladder sets at
+-150 mV, and drives the residue R = 2 Vin - D Vref K into the next stage's 1 pF, at 1.7 to 1.9 V
and -40 to 85 C. With the drawn core, clock coupling onto SINP and SINN at the strobe moves both
decision levels up, and an input of -120 mV was decided as D = -1 at every corner. The 1.5-bit
redundancy absorbs this, since the residue stays within +-Vref for any level between 0 and
+-300 mV. Its x2 signal gain rests on no capacitor
ratio: the input is sampled on both plates of the capacitors, with matched counterpart capacitors
that cancel charge injection and parasitics ("A New Structure for Capacitor-Mismatch-Insensitive
Multiply-By-Two Amplification", section III). The counterparts also carry the reference. That
reference term K stays a ratio, and a power-up calibration (rtl/calctl.sv) trims it with a 5-bit
two-sided array behind a bridge capacitor.

## Block diagram

```
 INP,INN --> inmux --> [ core: sampnet ==== XM,XP ====> ota + cmfb ] ====> RESP,RESN --> next stage (1 pF a side, on P2E)
              ^  REFP,REFN,VCM        ^ ref selects     ^ trim (one a side,                |
              |                       |                 | on XM / XP)                      v (calibration only)
              |        refladder + 2 strongarm --> declogic <-- FEN FUP FZ          preamp --> upper strongarm
              |                                                                         (CSEL, STBC)
 CLK --> clkgen --> P1E P1 P2E P2 (+ complements), STBS, STBC          bias (constant gm) --> core, preamp
 RST_N --> calctl (SystemVerilog) <-- CMP ; --> T4..T0 HS FEN FUP MS MR PEN PAZ CSEL PRE, done, sat
```

Blocks, one a file in ip/ (hand-written SPICE on the kit's devices): ota (gain-boosted folded
cascode, LVT input), cmfb (switched-capacitor), bias (constant gm with start-up), sampnet (C1, C3 and
the counterparts C11, C33, two 0.25 pF cap_mim_m3_1 units each, with every switch and the two shared
plate-a bootstraps), trim, inmux, clkgen, strongarm (used twice), refladder, preamp (two autozeroed
stages, on only in calibration), declogic. ip/core.spice holds the drawn part (sampnet, ota, cmfb);
ip/stage.spice wires the stage; ip/wires.spice and ip/core_wires.spice hold the estimated wire loads.

## Results

The figures below are from the sign-off run of commit bd91787 (`signoff run signoff/micresidue.toml`
and `signoff run signoff/core.toml`, the last step of `make test`, run by .ci/run on a clean clone
on an 8-core machine; later commits changed only documents). The datasheet (doc/datasheet.md) gives
every figure at each corner.

Corners: tt (1.8 V, 27 C), ss_cold and ss_hot (1.7 V, -40 and 85 C, resistors and
capacitors high), ff_cold and ff_hot (1.9 V, -40 and 85 C, low). "Worst" is over the five corners;
the mismatch rows are over 30 fixed seeds at tt. The stage benches simulate the core's schematic
with estimated wire loads; the extracted core's run is described below.

| row (limit) | worst (corner) | tt | source | status |
|---|---|---|---|---|
| function_typ (<= 6 mV) | - | 0.111 mV | schematic | met |
| function_corners (<= 6 mV) | 0.162 mV (ss_cold) | 0.111 mV | schematic | met |
| gain_error (<= 0.1 %) | 0.0114 % (ff_cold) | 0.0062 % | schematic | met on the schematic; extracted core open |
| gain_sigma (<= 0.02 %) | 0.0062 % (sigma, 30 seeds) | - | schematic | met on the schematic |
| refterm_spread (-0.75 to 0.75 %) | -0.064 to +0.051 % (30 seeds) | - | schematic | met |
| settling (<= 0.05 %) | 0.0034 % (ss_hot) | 0.0022 % | schematic | met on the schematic; extracted core open |
| refterm_cal (<= 0.1 %) | 0.044 % (ff_cold) | 0.019 % | schematic | met |
| cal_cycles (<= 40) | 38.25 | 38.25 | schematic | met |
| noise (<= 200 uV rms at 85 C, estimate) | 172.2 uV (ff corners) | 164.0 uV | schematic, .noise estimate | met |
| phase_margin (>= 60 deg) | 84.3 deg (ff_hot) | 85.8 deg | schematic | met |
| cm_phase_margin (>= 45 deg) | 89.6 deg (ff_cold) | 90.3 deg | schematic | met |
| power (<= 1.7 mW, tt) | - | 0.745 mW | schematic | met |
| bias_startup (98 to 102 %) | 99.99 % (ss_cold, 100 ns ramp) | 100.0 % | schematic | met |
| gain_error_stretch (<= 0.05 %, stretch) | 0.0114 % (ff_cold) | 0.0062 % | schematic | met (gates nothing) |
| phase_margin_core (>= 60 deg, core.toml) | 83.9 deg (ff_hot) | - | extracted core | met |
| model_agreement (<= 0.03 %) | 0.0143 % (ff_cold) | 0.0097 % | model against schematic decks | met |
| sfdr (>= 70 dB, stretch) | 91.3 dB (ff corners) | 91.7 dB | model | met (gates nothing) |
| logic_bench (0 failures) | 0 of 88 cases | - | calctl around the model (Verilator) | met |
| logic_reset (0 unknown outputs) | 0 | - | calctl (Icarus) | met |
| flow_violations (<= 0) | 0 | - | routed calctl (flow bench) | met |
| flow_setup_slack (>= 0 ns) | 1.09 ns (slow) | - | routed calctl, extracted RC (flow bench) | met |
| flow_hold_slack (>= 0 ns) | 0.25 ns (fast) | - | routed calctl, extracted RC (flow bench) | met |

Both configurations end in SIGNOFF PASS, and the four planted faults were caught (noise row,
settling row, logic bench, LVS). signoff judged gain_error and settling on the schematic, since
the stage benches do not run on the core's extraction (below and signoff/pending, core-extracted).
The model's calibration fails 7 power-ups in 10^4 at ff_cold and ff_hot against the 4 stated
(2 to 4 elsewhere, model bench), listed as model-cal-failures. signoff/pending lists every row and
part not met or not built, with its reason; results/mc.txt holds the calibration on mismatch seeds
from before the trim's and preamp's last cuts, and results/crossings.txt the block benches at the
corner crossings.

### The drawn core

`make core` runs layout/core.tcl in Magic, which draws sampnet, ota and cmfb from their schematics.
Each side's plate-a switches and its row of capacitors (C1 C33 C33 C1, mirrored C11 C3 C3 C11,
between dummies tied to VSS) are one cell, placed twice, the second time mirrored, so main and
counterpart plates see the same wiring (Cp1 - Cp11 + Cp3 - Cp33 = 0.000 fF in the extraction).
Each shared bootstrap sits between the two plate-a cells it serves, above the OTA, and the gate
nets and XM, XP cross to them on metal5 bridges at mirrored heights. In the OTA the input pair is
common-centroid, with its folding devices in the row straight above it and each booster's output
devices beside the cascode gate they drive. The core passes DRC in Magic and KLayout and matches
its schematic in LVS (core.toml), 91,339 um^2. The stage benches still simulate the core's
schematic with the estimated loads of ip/core_wires.spice. The sign-off run of commit 176e4bc ran
them on the C-only extraction (the core's layout key in signoff/micresidue.toml): settling met at
every corner (0.0017 % at ff_hot to 0.0304 % at ss_hot) and so did the gain error (0.0135 % at
ss_cold to 0.0283 % at ff_cold), but the gain's sigma over the 30 seeds read 0.0233 % against
0.02 %, the model's agreement 0.0317 % at ff_hot against 0.03 %, and the cal bench did not finish
within its 45 minutes. The key stays out until these are mended (signoff/pending, core-extracted).
doc/design-notes.md has the five layout attempts; doc/core_layout.png shows the fifth.

### The model and the calibration logic's checks

model/micresidue.sv is a real-number SystemVerilog model of the stage with the transistors' timing
against CLK: R = G(A, beta) Vin - D K(code) Vref + Vos, slew and a single pole in phi2, the trim
step, the preamp path and a seeded input noise. The model bench (`make model` at tt, `signoff sim
signoff/micresidue.toml model --corner C`) runs the loop, gain and trim_step decks at the corner,
takes A0, beta, tau, slew, the trim step and K from them, and compares the model's closed-loop gain
with the transistors' (model.gain_agree_pct). It also prints the SFDR of a -0.5 dBFS tone over 4096
conversions and the calibration's failures over 10^4 power-ups a population, with rtl/calctl.sv
unchanged around the model. The noise and preamp figures of each corner and the OTA's gain at
+-0.7 V out are typed in from runs of those benches, not simulated at the corner (signoff/pending,
model-noise-preamp).

The logic bench (benches/logic.py) runs calctl around the model in Verilator, 44 cases in a quiet
and a noisy lane (nulls across and beyond the range, fixed decisions, resets in the middle of a
calibration), and checks the sequence, the cycle count, done and the clock gate in every run. The
same script runs the reset test in Icarus, which fails on any unknown output after reset.

### The calibration logic's flow

`make flow` runs flow/run.sh, which takes rtl/calctl.sv through the stock OpenROAD flow at
$FLOW_HOME on sky130_fd_sc_hd (build/flow, one thread), runs the flow's KLayout DRC on the final
GDS, and then times the routed block in its own OpenROAD session (flow/check.tcl). The flow repairs
the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries together. The last timing reads
each corner with its own extraction (maximum RC at slow, minimum at fast), the committed SDC
(flow/calctl.sdc) and its 5 % derates on cells and nets, early and late. CLK is 200 ns, and the
logic registers on both of its edges behind a latch-and-OR clock gate. Port budgets count from the
CLK pin, which the stage's clock generator shares: CMP arrives 1 to 5 ns after CLK rises and holds
until 1 ns after it falls, and every output must reach the stage within 5 ns of the edge that loads
it.

The flow bench (`signoff sim signoff/micresidue.toml flow`, run with an empty HOME) gives:

| figure | slow | fast |
|---|---|---|
| setup slack (setup, recovery, clock gating, ports) | 1.09 ns | 3.80 ns |
| hold slack (hold, clock gating) | 0.82 ns | 0.25 ns |

flow.violations is the sum of the detailed router's DRC violations (the report, checked against the
router's last count), the markers of the KLayout DRC, nets with antenna violations, check_setup
warnings (unconstrained endpoints, missing clocks or delays) and slew, capacitance, fanout and pulse
width violators at either corner. Each was 0. The tightest setup path is trim[4] at slow (clock tree
and gate 1.8 ns, flip-flop 1.4 ns, the flow's port buffer 0.75 ns, against the 5 ns budget). Hold at
fast is set by flip-flops on the gated clock, and CMP needed hold buffers against the 1 ns it holds
after CLK falls.

Note that OpenSTA pairs the clock-gating hold check of the OR gate with the CLK rise one period
before the latch's, so it reports 200 ns there. From the same path, the latch output changes 0.44 ns
(fast) and 1.26 ns (slow) after CLK reaches the gate, which is the real margin. The flow's
`make lvs` fails as installed and is not run, so the routed block has no LVS of its own.

## Set-up and commands

```
make typ     # the whole stage at typical: function bench (residue table) and gain bench
make test    # what CI (.ci/run) calls: build from source, own tests, signoff run on signoff/*.toml
```

Other targets: `make corners` (the stage benches at every corner, recorded in results/corners.txt),
`make mc` (gain and calibration on mismatch seeds at tt, recorded in results/mc.txt), `make cal`
(the calibration at typical: chosen codes and remaining reference-term error of both ratio runs),
`make core` (the core's layout, build/layout/core.gds), `make pex` (its C-only extraction),
`make crossings` (the block benches at the corner crossings, results/crossings.txt). `make flow`
(the calibration logic through the stock OpenROAD flow, build/flow), `make model` (the model bench at
tt), `make plots` (the datasheet's curves from the last sign-off run's waveforms).

The project needs the sign-off command `signoff` (installed on this machine; `signoff help`). It
supplies the SKY130 models of each corner, runs the benches and judges every row of the locked
limits (signoff/micresidue.limits.toml, an equal copy of the lock), and for the drawn core runs DRC,
LVS and the extraction. Its last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list. It also needs ngspice (with d_cosim),
Verilator, Icarus Verilog, Magic, KLayout, Python 3 with NumPy, and for the flow OpenROAD, Yosys
(with read_slang) and the OpenROAD flow scripts at $FLOW_HOME.

## CI time

`make test` aims at 200 CPU-minutes, so that it ends within 30 minutes on 8 cores and within CI's
120-minute limit on a 2-core machine. The sign-off run of commit bd91787 (.ci/run on a clean clone
with an empty HOME, timed by /usr/bin/time) took 22.4 minutes on 8 cores and 129.5 CPU-minutes
(user and system). The table gives the cal bench's CPU from that run (its ngspice processes) and
the other benches' from `signoff sim` runs of the same decks at tt (one ngspice thread a run, on a
machine shared with two other workers).

| bench | what CI runs | CPU a run (s) | CPU in all (min) | run |
|---|---|---|---|---|
| cal | 5 corners, two calibrations each (reltol 1e-4) | 243 to 328 | 45.0 | sign-off run of bd91787 |
| gain | 5 corners, 6 conversions | 51 | 4.3 | signoff sim, tt |
| gain, mismatch | 30 samples at tt, 6 conversions | 49 (mean) | 24.5 | signoff sim, 31 runs |
| function | 5 corners, 12 inputs | 70 | 5.8 | signoff sim, tt |
| settle, and its planted fault | 5 corners each | 32 | 5.3 | signoff sim, tt |
| loop | 5 corners | 51 | 4.3 | signoff sim, tt |
| noise, and its planted fault | 5 corners at 85 C each | 59 | 9.8 | signoff sim, tt |
| startup | 5 corners, two ramps | 2.2 | 0.2 | signoff sim, tt |
| model | 5 corners (loop, gain and trim_step decks, the model) | 135 | 11.3 | signoff sim, tt |
| logic, and its planted fault | once each | about 21 | 0.7 | signoff sim, logic bench |
| flow | once | 159 | 2.7 | signoff sim, flow bench (user + system time) |
| loop_core, DRC, LVS, extraction, layout fault | 5 corners (core.toml) | - | 11.5 | earlier sign-off run |
| build, lint, unit tests | once | 40 | 0.7 | earlier runs |
| all of make test | | | 129.5 | sign-off run of bd91787 (user + system time of .ci/run) |

The cal bench alone runs at reltol 1e-4, since its figure moved by at most 0.0001 % between 1e-4
and 1e-5 at tt and ff_cold with both ratios (design notes, "Stage and benches"). The other decks
keep reltol 1e-5. The stage benches (function, gain, settle) start from an operating point solved
in phi1 (the bench clock starts high), which converges by gmin stepping at every corner, as do the
loop and noise benches. The stage transients use KLU, a 1 ns maximum step and a charge tolerance of
1e-12 (cal, function) or 1e-13 (gain, settle). Every gain run records six conversions (-0.6 V, both
transitions, +0.6 V), and the function bench's staircase has 12 inputs. Each of these changes was
added alone at tt and one other corner and moved no figure by 10 % of its limit (design notes,
"Stage and benches").

## Layout of the repository

- ip/ blocks (SPICE); layout/ the core's Magic script and its picture script; flow/ the calibration
  logic's OpenROAD configuration, SDC, script and checks; benches/ plain ngspice decks, measure.py
  (figures from their waveforms), gen_pwl.py (their input sequences), the cal and loop_core command
  benches and the crossings configuration; rtl/ calctl.sv and its d_cosim wrapper; signoff/ the
  sign-off configurations, the limits copy and the pending list; tests/ the project's own tests and
  the planted faults; results/ recorded sweeps; doc/ the datasheet, design notes, the design
  review table, the plot script and the datasheet's pictures; model/ the real-number model.
