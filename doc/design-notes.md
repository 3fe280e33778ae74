# micresidue: design notes

Each design failure met while building the stage, with its cause and its fix. Newest at the end of
each block's list. Figures name the bench and corner that made them (schematic, `signoff sim`).

## Stage and benches

- **Residue read on the edge itself showed a 2.5 % gain error and a missing reference term.** The
  first reading of the function bench (tt) gave 16 mV worst error, and before that 575 mV.
  - 575 mV: the declogic's internal net `dp` and its port `DP` were one net (SPICE is
    case-insensitive), with two drivers; SMP never rose, so no reference was subtracted. Fixed in
    declogic (internal nets renamed `dpl`, `dml`, `dzl`).
  - 16 mV: measure.py read Vin at the 50 % crossing of P1E's fall and R at the 50 % crossing of
    P2E's fall. At those instants the comparators' kick-back (strobed just after P1E) and the next
    stage's own sampling switch (opening on P2E) already move the pins by 4 to 40 mV. Fix: read each
    value 0.5 ns before the crossing (`READ_BEFORE` in benches/measure.py), the voltage as the switch
    starts to open. Worst error then 0.80 mV (function, tt).
- **No way to force D = 0.** The gain and cal benches need D = 0 at +-Vref/4, where the sub-ADC
  itself decides either way; declogic could only force +1 or -1. Fix: a forced-zero input FZ on
  declogic and the stage (NOR gates on the two decision lines); the declogic's internal net `fz`
  was renamed `fsz` so that it does not merge with the new port.
- **Whole-stage transients are slow.** About 90 s of CPU per simulated microsecond at ~900
  transistors (tt, reltol 1e-5); the two trims held 366 of them. Loosening reltol to 1e-4 saved only
  25 % and moved the residue by 0.1 mV, so the tolerance stays; the trim is being reworked for fewer
  devices (see the trim's notes).

## Amplifier core (ota, cmfb, bias)

- **Booster sign.** The NMOS-cascode booster was first wired non-inverting; with the sink fixing the
  current the cascode is a follower, so the booster must invert. The operating point latched with the
  outputs at VDD. Fix: inputs swapped.
- **Replica VBCM 41 to 55 mV off.** First taken for channel-length modulation (cascodes added to the
  replica: still 55 mV). Cause: the narrow-width effect; narrow replicas carried 13 % less current than
  their ratio. Fix: the replica at one third scale from the same fingers as the devices it copies,
  and its tail and sink at the main devices' Vds. Now +0.7 to +9.5 mV (ota bench, tt to ss_cold).
- **ota bench ran over 10 minutes**: its DC sweep went where the outputs rail and gmin stepping ran at
  every point. Fix: a narrow coarse sweep, then 400 fine points. Its figures were also lost when the
  second sweep started, and gm had its sign inverted; both fixed.
- **Loop output common mode 172 mV low**: a minimum LVT transistor at Vgs = 0 as the DC path of XM/XP
  lost to the switches' leakage. Fix: 1.07 Mohm of res_high_po from each X to its output.
- **startup could pass with a dead bias** (100 % of nothing). Fix: the deck fails when the settled
  current is under 1 uA; checked by removing the start-up transistor (the deck then fails).

## Sampling network, trim, input mux, clock generator

- **Plate-a phi2 switch as an LVT transmission gate**: 300 ohm at ss_cold 1.7 V over 0.55 to 1.25 V
  needs about Wn 26 + Wp 66 um, whose junctions (about 50 fF) break the 25 fF plate-a budget. Fix:
  bootstrapped LVT NMOS (design review L1's alternative), 10 um, 138 to 150 ohm at ss_cold.
- **clkgen first cut 3.84 ns CLK-to-P2 at ss_cold.** The delay path scales 1.52x from ff_cold to
  ss_cold, not the 1.36x of the RC delays alone. Fix: shorter delay resistors: 2.89 ns at ss_cold,
  non-overlap 1.09 ns at ff_cold.
- **ngspice min()/max() failed in the benches**: the kit's models define two-argument functions of
  those names. Fix: vecmin/vecmax.
- **Injection match read 51 aC (1.7 %) between C1 and C11**: with P1 only 0.5 ns after P1E, plate b
  was still recovering when the check read plate a. A measurement artefact: the check deck reads after
  a 1.5 ns gap and shows -13 aC.
- **switch bench lost its leakage figure after a second operating point** (the first op's vectors are
  in another plot). Fix: read them as op1.il1 and print at once.

## Sub-ADC and calibration front end (strongarm, refladder, preamp, declogic)

- **declogic `dp` = `DP`**: see the stage notes above.
- **StrongARM select gates wired d s g b instead of d g s b**: input gates undriven, decision 2.07 ns
  at tt. Fix: pin order; 0.44 ns at tt, 0.59 ns at ss_cold (comparator bench).
- **Bench control code**: `let` values are lost after `reset`/`tran` (new plot); a low Q reads
  about -1e-9 V, which tripped a 'failed measure' check. Fix: `set` variables and a -10 sentinel.
- **preamp stage 2, first version (PMOS diode and cross-coupled loads)**: loads too weak, output common
  mode 0.56 V, tail in triode, gain 26; the LVT PMOS half of the autozero gate leaked the stored
  charge when the comparator's reset kicked VON to 2.06 V (0.77 mV offset at tt). Fix: PMOS-input
  stage on NMOS current sources, NMOS-only LVT autozero switches.
- **Standard PMOS autozero switch off by body effect at 0.8 V**: autozero failed. Fix: LVT NMOS.
- **Enable switch between the bias diode and the mirror gates**: drain kicks moved the bias line 5 mV
  for tens of ns at ss_cold, stage 1's common mode by 40 mV. Fix: mirror gates on the diode, with an
  ENB pull-down.
- **NMOS diode output clamp clamped only at 0.75 V (body effect).** Fix: PMOS diodes, each in its own
  n-well tied to its source.
- **Off current 0.92 uA at ff_hot**: stage 2's floating gates drifted to 0 V with EN low. A PMOS
  supply header brought it to 134 nA, still above the 10 nA budget (open; second cut under way).
- **preamp bench reset the residue at the instant P2 fell**, so the input switches saw part of it.
  Fix: the bench's reset starts 3 ns after CLK rises.

## Trim, second cut (fewer transistors)

- **183 transistors a trim made the whole-stage transients slow.** Each unit group had its own
  three-way decoder and three gates. Second cut: the two levels ('own', 'other') made once per trim
  with a break-before-make decode, a 2:1 mux per unit group: 73 transistors a trim; step, range, code
  16 and HS unchanged (trim_step at tt, ss_cold, ff_hot: step 0.0509 %, -0.813 % to +0.763 %).
- **A code change just before the bridge node's release left charge**: the bit muxes switch in phi1
  (the calibration loads a code on CLK's fall, about 0.5 ns before P1 falls) and kick the plates by
  about 40 mV for 0.3 ns; a little reaches the bridge node and is still there when P1 opens
  (0.1 unit at tt for a 0-to-31 change). Fix: the VCM level gates doubled to 8/16 um, halving it
  (now within 0.003 % of K between SP and SN at tt). A larger bridge reset switch made it worse.
  Gating each mux with the select would cure it fully at about ten transistors a group (not taken).

## Loop and noise benches on the IP's own blocks

- **A DC path on the bootstrap capacitor's top node turned the switch off at ss_cold**: that node has
  two DC states and a weak resistor cannot leave the wrong one (R_on 128 kohm instead of 144 ohm).
  Fix: the DC path on the switch gate itself, to a bench level that follows X by the boost a short
  clocked transient shows; the on-resistance then equals the clocked one within 1 ohm at every corner.
- **A 5.3 Mohm gate path let Vgs sag 47 mV at ff_hot** through leakage. Fix: 1.07 Mohm.
- **Intermediate `meas` results printed as `name = value` were judged as figures.** Fix: crossovers
  found by interpolation in the control block; diagnostics print as `info:` lines.

## Preamp, second cut

- **Off current 134 nA at ff_hot** came from the L 0.15 control logic (measured by splitting the
  supply). Fix: the always-powered logic at L 0.5, the fast autozero logic behind its own EN header:
  1.6 nA at ff_hot.
- **Autozero opened too late once all logic was lengthened** (wrong sign at ss_cold). Fix: the
  autozero path back at L 0.15 on the switched supply.
- **Stage 1 did not settle during A's autozero** (stage 2's gate is low impedance then, R Cc about
  16 ns; stage 1's gates float through idle cycles). Fix: Cc 80 fF, larger stage-1 autozero switches,
  a phi1 equaliser: offset 2 to 73 uV (preamp bench, tt to ff_hot).
- **Gain 81 at ff_hot**: the LVT clamps conducted below threshold when hot. Fix: clamps at L 1.
- **Still open**: gain 292 at tt and 198 at ff_hot (budget 300; stage 2's output resistance falls
  when hot), recovery 46.6 ns at ss_cold (about 40 available). A cascode has little headroom at 1.7 V;
  a lower stage-2 current trades recovery for gain.

## Preamp, third cut

- **The autozero opened into the next stage's kick.** In the cal null bench (tt) the preamp's
  output sat at its clamp, -828 mV, in every B, for residues only 0.47 mV apart: its input carried
  about 7 mV that the residues did not. The next stage's sampling switch opens on P2E's fall and
  moves the residue by about 50 mV within 0.3 ns; the autozero, opening two gate delays after P2E,
  stored part of that, while B's comparison at STBC sees the residue before the kick. Fix: a timer
  (350 kohm of res_high_po into 0.3 pF from P2E's rise, cleared in phi1) opens the autozero while the
  residue is settled: 61 ns into phi2 at tt, 80 ns at ss_cold, 48 ns at ff_hot (preamp bench); P2E's
  fall still opens it should the timer not have run out.
- **Stage 1 had not recovered when the timer opened the autozero** (first try, 57 ns at tt): offset
  337 uV, as stage 1 settles from A's overload with its load and Cc (about 9 ns). Fix: three times
  the stage-1 current into a third of the load resistance (gain about 10, time constant about 3 ns):
  28 uV at tt.
- **Off current -16 nA at tt** with the timer charged from P2E directly: its node kept charging
  through the idle cycles and coupled into the supply. Fix: the timer runs from P2E on the switched
  supply: 0.4 to 1.3 nA (tt to ff_hot).
- **Longer stage-2 loads lowered the gain** (W 16 / L 4 and a 1.5 Mohm sense, tried for gain): 200 at
  tt, recovery 76 ns at ss_cold. Reverted.
- **Still open** (preamp bench): gain 233 (tt), 283 (ss_cold), 162 (ff_hot) against 300; recovery
  40.8 ns at ss_cold against 40; offset 122 uV at ff_hot (0.010 % of K). The cal bench meets
  refterm_cal without them at tt, ss_cold, ss_hot and ff_cold; it has no mismatch, so the latch's
  offset, which the gain must divide, shows only in `make mc`.

## Calibration, first whole run (sign-off run, schematic, five corners)

- **With the counterpart ratio moved by +0.7 %, the search ends at code 0 (sat) at every corner**,
  with 0.05 % (ss_cold) to 0.18 % (ff_hot) left. Cause: the trim's -0.8 % end does not cover +0.7 %
  plus the stage's own reference-term offset in that bench (about +0.2 %, more than the gain bench's
  +0.02 to +0.13 %; the difference is not explained yet). The second review of the plan foresaw this
  (its case 2). Fix to come: a wider trim range (a sixth bit, or a larger unit with a finer half step).
- **Decisions that did not follow the signal**: the -0.7 % run at tt went down to code 0 (-1.62 %
  left) and the +0.7 % run at ff_cold up to 31 (+1.46 %). Cause, from the plan's timing: the upper
  comparator stayed on the preamp through conversion A, so its STBC strobe fired on the same P2E edge
  that opens the preamp's autozero, and its kick-back onto the preamp outputs was stored as an offset
  whose sign follows A's own (meaningless) decision. Fix: calctl puts the comparator on the preamp
  (cmp_sel) only from the start of B's phi2 to the edge that reads its decision.
- **The whole-stage benches take long**: about 2 minutes of CPU per simulated microsecond (~700
  transistors); the sign-off run of the five corners and 30 seeds took 90 minutes on 8 cores, the
  calibration bench (two calibrations from a supply ramp, 19 us) about 75 minutes of it.

## Calibration, second cut (schematic, five corners)

- **A majority of three could not reach one failure in 1000** (second review of the plan, case A1).
  calctl now decides steps 8, 4, 2 and 1 on one vote each and the redundant 1 and the final
  keep-or-lower step on majorities of five: 38.25 cycles from reset release to done in the logic
  test (Icarus) and in the cal bench at every corner run.
- **The ratio steps were +0.77 to +0.97 %, not 0.7 %.** The bench MIMs (1.323 um square, 3.5 fF on
  paper) were sized without the kit's edge term sw_cap_mim_dw (0.15 um, 0.245 um at cap high, 0.055
  um at cap low), and the 0.01 um "no capacitor" of the other pair still added 0.002 to 0.026 %. Fix:
  the side is computed from sw_cap_mim_dw, so each run moves C33/C1 by exactly +0.700 or -0.700 % at
  every cap corner (3.499 fF and 3.524 fF at tt), and each run's deck holds only its own pair.
- **Every decision went down**: the preamp stored the next stage's kick (see the preamp's third cut).
- **The autozero closed again for 0.3 ns at the start of B.** Cal bench at tt with the timer: codes 0
  and 19 for +0.7 and -0.7 % (-0.07 and -0.52 % left). The logic's edges reached the stage 2.3 ns
  after CLK's (XSPICE's 1 ns default delay in the adc_bridge and in d_cosim), so pre_az fell as P2E
  rose in B, when the preamp's input is 0.6 V away from the stored residue; that moved the stored
  charge by the equivalent of 6 mV of residue. Fix: pre_az is loaded with the input mode on CLK's
  rise and spans A's phi1 and phi2, so none of its edges lies near a P2E rise for any logic delay
  below half a period; the bench's bridge and model delays are 0.1 and 0.2 ns, as a flip-flop's
  clock-to-output. Then: codes 1 and 29, -0.019 and -0.020 % left (cal bench, tt).
- **The null at mid code is set by the gain error.** Cal null bench (schematic, code 16): the figure's
  null is K / (G / 2) - 1 at the transitions, with G the D = 0 slope between them; K itself stays
  within 0.02 % of its drawn value at every corner, so what moves the null is the gain error of
  finding R1, which the sampling network's fix addresses. No re-centring of the trim is needed.
- **The calibration nulls a different quantity from the figure.** It compares the residue at Vin =
  +Vref, taken through the input mux's reference path, with the one at Vin = 0: a chord of the
  transfer curve, where the figure uses the D = 0 slope at +-Vref/4. Since the gain error follows
  Vin and the sampled value depends on the input path's source (finding R1), the two nulls part: the
  static column below, which the calibration leaves on the figure. Through the signal input the
  chord read a further 0.02 to 0.04 % higher at tt, ss_cold, ss_hot and ff_hot (first probe runs), so
  the path's part is of the same order. The preamp reads the calibration's null to within 0.002 %,
  except 0.010 % at ff_cold. The half step measures -0.023 to -0.028 % (design -0.025 %).

  | corner | G/2 - 1 | K - 1 | null (figure) | calibration's null | static | through the preamp |
  |---|---|---|---|---|---|---|
  | tt | -0.025 % | +0.008 % | +0.032 % | +0.045 % | +0.013 % | +0.047 % |
  | ss_cold | +0.007 % | -0.007 % | -0.015 % | -0.011 % | +0.004 % | -0.013 % |
  | ss_hot | -0.043 % | -0.006 % | +0.044 % | +0.068 % | +0.025 % | +0.069 % |
  | ff_cold | -0.008 % | +0.019 % | +0.027 % | -0.003 % | -0.031 % | +0.007 % |
  | ff_hot | -0.105 % | -0.013 % | +0.107 % | +0.204 % | +0.097 % | (preamp at its clamp) |

- **The first run's "+0.2 % null" was the bench's step and the preamp**, not the stage: with steps of
  +0.77 to +0.97 % and every decision down, the +0.7 % run ended at code 0 with what the step left
  over. No wider trim range is needed for +-0.7 %.
- **Calibration after the fixes** (cal bench, schematic, reference noise seeded, ratio moved by
  +0.7 % and -0.7 %; code and error left at the worse transition of each run):

  | corner | +0.7 % run | -0.7 % run | refterm_err_pct | cal_cycles | CPU s (up, dn) |
  |---|---|---|---|---|---|
  | tt | 1, -0.019 % | 29, -0.020 % | 0.020 | 38.25 | 871, 881 |
  | ss_cold | 4, +0.026 % | 29, +0.011 % | 0.026 | 38.25 | 1042, 977 |
  | ss_hot | 3, +0.021 % | 27, -0.050 % | 0.050 | 38.25 | 918, 885 |
  | ff_cold | 1, +0.054 % | 31 (sat), -0.004 % | 0.054 | 38.25 | 1086, 1037 |
  | ff_hot | 0 (sat), +0.089 % | 27, -0.103 % | 0.103 (missed) | 38.25 | 931, 981 |

  ff_hot misses by the static term: the -0.7 % run ends on the calibration's own null and leaves
  the figure 0.10 % low, and the +0.7 % run needs -0.90 % (its null +0.20 %), beyond code 0. Both
  follow from the gain error's dependence on Vin, so this row waits for the sampling network's fix
  (finding R1). The -0.7 % run at ff_cold ends at code 31 (sat), the nearest at cap low, where the
  trim step is smaller, with -0.004 % left.
- **KLU, a 1 ns step and a 1 ns output step move no figure.** The +0.7 % calibrations at tt and
  ff_hot without them (SPARSE, 0.2 ns maximum step, 0.1 ns output) chose the same codes with the
  same errors (-0.0192 % and +0.0892 %) in 1661 and 1461 s of CPU against 871 and 931 s; the cal null
  bench's figures moved by at most 0.0002 % at tt and ff_hot (359 s against 164 s at tt).
- **The cal bench still takes about 15 CPU-minutes a calibration at tt** (871 and 881 s, with six
  to eight other runs on the eight cores), against the 9 aimed at; the five corners took 160
  CPU-minutes. The record is 8.8 us (150 ns ramp, reset at 250 ns, 38.25 cycles, four conversions),
  of which the calibration itself costs about 40 % more a microsecond than the start-up wait, with
  the preamp and the comparator switching. Looser tolerances would save more (reltol 1e-4: -58 % on
  the first 3 us) but the precision decks keep reltol at 1e-5; vntol and abstol at their defaults
  saved 21 % alone and nothing on top of the 1 ns output step, and gear integration cost 18 %.
- **`make mc` tried on two seeds** (`CAL_JOBS=1 make mc SEEDS=2 GAIN_SEEDS=0`, cal bench at tt with
  mismatch): seed 1 ends at codes 3 and 31 (sat) with +0.057 and +0.062 % left, seed 2 at codes 1
  and 29 with -0.016 and -0.014 %; signoff sim also ran the plain tt point (codes 1 and 29, -0.019
  and -0.020 %). ngspice draws mismatch in netlist order, so a seed is a sample of its own in each
  bench (C1 of seed 1: 500.33 fF in the cal bench, 500.10 fF in the cal null bench): the gain rows'
  seeds give the calibration other samples, and the cal null bench cannot split one seed's result.
  The full ten-seed record waits for the sampling network's fix.
