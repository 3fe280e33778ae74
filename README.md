# micresidue

micresidue is analog IP on SKY130: the 1.5-bit front stage of a 10-bit, 5 MS/s pipelined ADC (the
monitor ADC of an optical transceiver). It samples a 1.2 V peak-to-peak differential input around
0.9 V, decides D in {-1, 0, +1} against +-150 mV, and drives the residue R = 2 Vin - D Vref K into
the next stage's 1 pF, at 1.7 to 1.9 V and -40 to 85 C. Its x2 signal gain rests on no capacitor
ratio: the input is sampled on both plates of the capacitors, with matched counterpart capacitors
that cancel charge injection and parasitics ("A New Structure for Capacitor-Mismatch-Insensitive
Multiply-By-Two Amplification", ISCAS 2006). The counterparts also carry the reference; that
reference term K stays a ratio, and a power-up calibration (rtl/calctl.sv) trims it with a 5-bit
two-sided array behind a bridge capacitor.

## Block diagram

```
 INP,INN --> inmux --> sampnet ==== XM,XP ====> ota + cmfb ====> RESP,RESN --> next stage (1 pF a side, on P2E)
              ^  REFP,REFN,VCM    ^ ref selects   ^ trim (one a side,               |
              |                   |               | on XM / XP)                     v (calibration only)
              |        refladder + 2 strongarm --> declogic <-- FEN FUP FZ       preamp --> upper strongarm
              |                                                                      (CSEL, STBC)
 CLK --> clkgen --> P1E P1 P2E P2 (+ complements), STBS, STBC        bias (constant gm) --> ota, preamp
 RST_N --> calctl (SystemVerilog) <-- CMP ; --> T4..T0 HS FEN FUP MS MR PEN PAZ CSEL PRE, done, sat
```

Blocks, one a file in ip/ (hand-written SPICE on the kit's devices): ota (gain-boosted folded
cascode, LVT input), cmfb (switched-capacitor), bias (constant gm with start-up), sampnet (C1, C3 and
the counterparts C11, C33, 0.5 pF cap_mim_m3_1 each, with every switch), trim, inmux, clkgen,
strongarm (used twice), refladder, preamp (two autozeroed stages, on only in calibration), declogic.
ip/stage.spice wires them; ip/wires.spice holds the estimated wire loads.

## Results

Every figure is from a `signoff sim` run of the named bench on the schematic (transistors with
junction areas and estimated wire loads; no block is drawn yet). "CI" means the sign-off run of
`make test` at every corner (tt 1.8 V 27 C; ss 1.7 V -40/85 C res and cap high; ff 1.9 V -40/85 C
low); its figures per corner are in build/signoff/micresidue/report.json of that run, and
signoff/pending lists every row not met with its figure and reason.

Figures from one `signoff run signoff/micresidue.toml` on the schematic (the run of the commit
that added this table; "worst" is over tt, ss_cold, ss_hot, ff_cold, ff_hot; mismatch rows over 30
fixed seeds at tt):

| row (limit) | figure | worst (corner) | tt | status |
|---|---|---|---|---|
| function_typ (<= 6 mV) | function.residue_err_mv | - | 0.81 | met |
| function_corners (<= 6 mV) | function.residue_err_mv | 2.87 (ff_hot) | 0.81 | met |
| gain_error (<= 0.1 %, extracted core) | gain.gain_err_pct | 0.274 (ff_hot); 0.114 (ss_hot) | 0.076 | missed at the hot corners; schematic only |
| gain_sigma (<= 0.02 %) | gain.gain_dev_pct, sigma | 0.0175 (30 seeds) | - | met (schematic) |
| refterm_spread (-0.75 to 0.75 %) | gain.refterm_pretrim_pct | -0.022 to +0.091 (30 seeds) | 0.035 | met |
| settling (<= 0.05 %, extracted) | settle.settle_err_pct | 0.0074 (ss_hot) | 0.0013 | met (schematic) |
| refterm_cal (<= 0.1 %) | cal.refterm_err_pct | CAL_WORST | CAL_TT | CAL_STATUS |
| cal_cycles (<= 40) | cal.cal_cycles | 34.26 | 34.26 | met |
| noise (<= 200 uV at 85 C, estimate) | noise.vn_in_uv | 171.8 (ff, 85 C) | 164.4 (85 C) | met (a .noise estimate) |
| phase_margin (>= 60 deg) | loop.pm_deg | 83.6 (ff_hot) | 85.1 | met |
| cm_phase_margin (>= 45 deg) | loop.cm_pm_deg | 89.4 (ff_cold) | 90.2 | met |
| power (<= 1.7 mW, tt) | function.power_mw | - | 0.745 | met |
| bias_startup (98 to 102 %) | startup.iref_pct | 99.99 (ss_cold, 100 ns ramp) | 100.00 | met |
| gain_error_stretch (<= 0.05 %, stretch) | gain.gain_err_pct | 0.274 (ff_hot) | 0.076 | missed (stretch, gates nothing) |
| model_agreement, sfdr, logic_bench, logic_reset, flow_* | - | - | - | not built yet |

Block figures (same run or `signoff sim`, schematic): loop crossover 39 to 59 MHz, A0 92 to 98 dB
(loop bench); settling error 0.0074 % at 40 ns worst (ss_hot); phi2-path switch R_on 138 to 231 ohm
at ss_cold (switch bench); clkgen non-overlap 1.09 ns at ff_cold, CLK-to-P2 2.89 ns at ss_cold
(clkgen bench); comparator decision 0.59 ns at 10 mV, ss_cold (comparator bench); preamp gain 292
(tt), 347 (ss_cold), 198 (ff_hot) against 300 (preamp bench).

Not built yet (all in signoff/pending): the real-number model (rows model_agreement, sfdr), the
calibration logic's self-checking bench, reset test and OpenROAD flow, the core's layout and its
extraction (every row is judged on the schematic until then), and the four planted faults.

## Set-up and commands

```
make typ     # the whole stage at typical: function bench (residue table) and gain bench
make test    # what CI (.ci/run) calls: build from source, own tests, signoff run on signoff/*.toml
```

`make test` uses about 163 CPU-minutes (CI time, below).

Other targets: `make corners` (the stage benches at every corner, recorded in results/corners.txt),
`make mc` (gain and calibration on 30 mismatch seeds, recorded in results/mc.txt), `make cal` (the
calibration at typical: chosen code and remaining reference-term error). `make core`, `pex`, `model`
and `flow` are not built yet and say so.

The project needs the sign-off command `signoff` (installed on this machine; `signoff help`). It
supplies the SKY130 models of each corner, runs the benches and judges every row of the locked
limits (signoff/micresidue.limits.toml, an equal copy of the lock). Its last line is the verdict:
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list. It also needs ngspice (with d_cosim), Verilator, Icarus Verilog and Python 3 with NumPy.

## CI time

`make test` must stay within 200 CPU-minutes, so that it ends within 30 minutes on 8 cores and within
CI's 120-minute limit on a 2-core machine. The 163 CPU-minutes below come to about 20 minutes on 8
cores and 82 on 2 if the runs share the cores evenly. The sign-off run simulates each bench that a
row names, at the corners and samples in the table. The block benches without a row (ota, clkgen,
comparator, preamp, switch, trim_step, sampnet_*) are not run by CI. The CPU times are the user time
of `signoff sim` runs of the schematic (one ngspice thread a run, its measurement script included),
made while other work shared the machine at a load of 5 to 9 on 8 cores, so they are upper figures
(the gain bench at tt took 90 s and 113 s in two runs of the same length).

| bench | what CI runs | CPU a run (s) | CPU in all (min) |
|---|---|---|---|
| gain | 5 corners, 10 conversions | 113 (tt), 98 (ss_cold), 98 (ss_hot), 115 (ff_cold), 97 (ff_hot) | 8.7 |
| gain, mismatch | 30 samples at tt, 6 conversions | 69 (mean) | 34.4 |
| function | 5 corners, 16 conversions | 175 (tt), 214 (ss_cold), 156 (ss_hot), 176 (ff_cold), 144 (ff_hot) | 14.4 |
| settle | 5 corners, 4 conversions | 43 (tt), 43 (ss_cold), 42 (ss_hot), 52 (ff_cold), 47 (ff_hot) | 3.8 |
| loop | 5 corners | 59 (tt), 72 (ss_cold), 69 (ss_hot), 52 (ff_cold), 58 (ff_hot) | 5.2 |
| noise | 5 corners, all at 85 C (so ss_cold and ss_hot are one run twice, as are the ff pair) | 75 (tt), 65 (ss_cold), 67 (ss_hot), 69 (ff_cold), 65 (ff_hot) | 5.7 |
| startup | 5 corners, 100 ns and 10 us ramps | 1.4 to 2.0 (both ramps) | 0.2 |
| build, lint, unit tests | once | 22 | 0.4 |
| cal | 5 corners | (being shortened) | 90 (estimate) |
| total | | | 163 |

The stage benches (function, gain, settle) start from an operating point solved in phi1 (the bench
clock starts high), which converges by gmin stepping at every corner. They run one idle cycle before
the first conversion, and their transients use KLU and a 1 ns maximum step. A mismatch sample of the
gain bench records six conversions (-0.6 V, both transitions, +0.6 V), so its regions end at the
transitions. The corner runs keep the ten conversions and the full regions. Each change was added
alone, in this order, at tt and ff_hot (gain, function and settle benches, schematic), and none moved
a figure by 10 % of its limit:

| figure (limit) | corner | as landed | phi1 start | shorter record | KLU | 1 ns step |
|---|---|---|---|---|---|---|
| gain_err_pct (0.1 %) | tt | 0.076307 | 0.076391 | 0.076294 | 0.076294 | 0.076212 |
| gain_err_pct | ff_hot | 0.27392 | 0.27392 | 0.27395 | 0.27395 | 0.27421 |
| refterm_pretrim_pct (+-0.75 %) | tt | 0.034805 | 0.034950 | 0.034971 | 0.034959 | 0.034906 |
| refterm_pretrim_pct | ff_hot | 0.13481 | 0.13488 | 0.13516 | 0.13515 | 0.13549 |
| residue_err_mv (6 mV) | tt | 0.81385 | 0.81379 | 0.81059 | 0.81059 | 0.81052 |
| residue_err_mv | ff_hot | 2.8745 | 2.8774 | 2.8767 | 2.8767 | 2.8773 |
| power_mw (1.7 mW, tt) | tt | 0.74479 | 0.74479 | 0.74479 | 0.74479 | 0.74479 |
| settle_err_pct (0.05 %) | tt | 0.0013162 | 0.0013154 | 0.0013168 | 0.0013168 | 0.0012673 |
| settle_err_pct | ff_hot | 0.0020487 | 0.0020482 | 0.0020441 | 0.0020441 | 0.0020305 |

Over the same 30 seeds at tt (gain bench, schematic), gain_dev_pct has a sigma of 0.0175 % as
landed (ten conversions, the sign-off run of the first cut), 0.0180 % with the new start and solver
settings and ten conversions, and 0.0190 % with the six-conversion record (limit 0.02 %). Over those
seeds refterm_pretrim_pct spans -0.022 to +0.091 %, -0.021 to +0.092 % and -0.024 to +0.090 %
(limit +-0.75 %). The output common mode at the first conversion (out_cm_mv, function bench, no
row) is further from VCM with one idle cycle, as the CMFB has settled from its preset for fewer
cycles: 5.1 mV against 3.8 mV at tt, 18.1 mV against 16.1 mV at ss_cold.

## Layout of the repository

- ip/ blocks (SPICE), benches/ plain ngspice decks (and measure.py, which turns their waveforms
  into figures; gen_pwl.py, which writes their input sequences), rtl/ calctl.sv and its d_cosim
  wrapper, signoff/ the sign-off configuration, the limits copy and the pending list, tests/ the
  project's own tests, doc/ design notes and the design review table.
