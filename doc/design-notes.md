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
- **The stage benches' operating point fell back to a transient.** The sign-off run noted for the
  function, gain and settle benches that the operating point converged only by ngspice's transient
  fallback (at tt gmin and source stepping both failed, at ff_hot gmin stepping still converged).
  Cause: the bench clock started low, so the operating point was solved in phi2, where XM, XP and
  plate a of every sampling capacitor have no DC path. Fix: the bench clock starts high (benchsrc in
  benches/fixture.spice), so the operating point is solved in phi1 with the sampling network, the
  outputs and the next stage reset to VCM, the comparators in reset and the CMFB preset (PRE) high.
  Gmin stepping now converges at every corner and in the mismatch samples (at ss_cold after the
  dynamic stepping fails, by true gmin stepping), and no run log holds a "Transient op" line. PRE is
  released 50 ns later, still in phi1.
- **CI took 84 to 91 minutes on 8 cores.** Besides the calibration, the gain bench's 35 runs cost
  210 to 266 s each. Causes: every stage bench spent its first microsecond idle for the bias and the
  CMFB to settle, a mismatch sample recorded all ten gain conversions although its rows read only G
  and K, and the maximum step was 0.2 ns (0.1 ns in the settle bench). Fix: one idle cycle from the
  settled operating point, six conversions in a mismatch sample (-0.6 V, both transitions, +0.6 V),
  KLU and a 1 ns maximum step. Each change moved no figure by 10 % of its limit (README, CI time).
  With one idle cycle the CMFB has settled from its preset for fewer cycles at the first conversion,
  so out_cm_mv (no row) grew from 3.8 to 5.1 mV at tt and from 16.1 (sign-off run) to 18.1 mV at
  ss_cold (function), inside the CMFB's 20 mV budget. The residues moved by less than 4 uV.
- **A six-conversion mismatch record that held only the D = 0 region read half the gain sigma.** The
  first short record took the calibration's six conversions (the D = 0 ends at +-0.25 V and both
  transitions), so G was the D = 0 slope alone. gain_sigma then read 0.0071 % against 0.0175 % in the
  sign-off run (gain, tt, 30 seeds), because the D = -1 and D = +1 slopes vary more with mismatch and
  set the worst region (sigma 0.021 % and 0.020 % against 0.007 % for D = 0, ten conversions, same
  seeds). Reading a different figure would have eased the row. Fix: the six conversions are -0.6 V
  (D = -1), both transitions and +0.6 V (D = +1), so each region keeps its own end-point slope,
  ending at the transitions. Over the same 30 seeds the sigma is 0.0190 %, against 0.0180 % for the
  ten conversions of the same deck.
- **The ten calibrations took 184 of make test's 305 CPU-minutes.** Each cal run simulates 8.8 us
  of the whole stage with the preamp and the logic, which cost 14.2 CPU-minutes at reltol 1e-5
  uncontended (tt, ratio +0.7 %). vntol 1e-6 and abstol 1e-12 saved 2.5 %. The truncation error
  at reltol 1e-5 sets the step, not the Newton iterations. Fix: the cal deck alone runs at reltol
  1e-4, which took 6.3 CPU-minutes for the same run. The calibrated error moved by at most 0.0001 %
  (limit 0.1 %), and the chosen code not at all. At tt with ratio +0.7 % it went from -0.000924 %
  to -0.000915 %, code 2 both times, and with -0.7 % it read -0.0123 % (code 30) at both. At ff_cold it went from -0.0217 % to -0.0217 % (code 0) and
  from -0.0378 % to -0.0377 % (code 31). These come from runs of the cal bench at the two
  tolerances. The decks that read precision figures from a few conversions keep reltol 1e-5
  (gain, settle, function).
- **Two time points a few attoseconds apart printed alike.** wrdata prints nine digits. A cal run
  at reltol 1e-5 wrote two rows with the time 2.40020000e-06, and measure.py failed with "time is
  not increasing". Fix: measure.py keeps the later of two rows printed with the same time, and
  still fails on a time that goes back.
- **make test took 216.7 to 348.7 CPU-minutes against the 200 budgeted.** The cal bench and the
  gain bench's 35 runs made most of it. In the whole-stage transients most time steps are a few
  picoseconds long, on the edges of the logic, latch and switch-gate nodes. In the cal run at tt the
  median step was 8 ps and only 15 % of the steps reached the 1 ns maximum (a 3 ns maximum saved
  nothing). There the step is set by the charge tolerance, reltol times chgtol (1e-14 C by default),
  far below what those nodes need. Fixes, in this order, each run alone at tt and one other corner
  and compared with the run before it (schematic, `signoff sim`, one ngspice thread a run on the
  shared machine):
  - Records. The function bench's staircase has 12 inputs (-0.6, -0.45, -0.3, -0.17, -0.13, -0.05 V
    and their mirrors), still 20 mV either side of each threshold. The gain bench records the six
    conversions at every corner that a mismatch sample already used, so G is the end-point slope of
    each region up to the transitions (-0.6 to -0.15 V, -0.15 to +0.15 V, +0.15 to +0.6 V).
  - Charge tolerance. The cal and function decks set chgtol 1e-12 C. The gain and settle decks
    set 1e-13 C, so charges above 0.1 pC (the sampling capacitors) keep the relative tolerance.
    With 1e-12 C the gain bench moved gain_err_pct by 0.0049 % at ff_cold (0.0114 to 0.0163 %),
    and the D = -1 and D = +1 slopes parted by 0.003 %, so it was not taken there.

  | bench, change | corner | figures before | figures after | CPU s before, after |
  |---|---|---|---|---|
  | function, 12 inputs | tt | 0.0802 mV, 0.7455 mW | 0.0802 mV, 0.7452 mW | 168, 121 |
  | function, 12 inputs | ff_cold | 0.1282 mV, 0.7755 mW | 0.1282 mV, 0.7753 mW | 267, 188 |
  | gain, six conversions | tt | 0.00579 %, -0.00472 % | 0.00634 %, -0.00421 % | 188, 63 |
  | gain, six conversions | ff_cold | 0.01052 %, -0.00585 % | 0.01142 %, -0.00508 % | 173, - |
  | function, chgtol 1e-12 | tt | 0.0802 mV, 0.7452 mW | 0.1091 mV, 0.7455 mW | 121, 69 |
  | function, chgtol 1e-12 | ff_cold | 0.1282 mV, 0.7753 mW | 0.0966 mV, 0.7751 mW | 188, 99 |
  | gain, chgtol 1e-13 | tt | 0.00634 %, -0.00421 % | 0.00630 %, -0.00412 % | 83, 51 |
  | gain, chgtol 1e-13 | ff_cold | 0.01142 %, -0.00508 % | 0.01144 %, -0.00503 % | -, 63 |
  | settle, chgtol 1e-13 | tt | 0.00208 % | 0.00222 % | 59, 32 |
  | settle, chgtol 1e-13 | ss_hot | 0.00312 % | 0.00296 % | 65, 35 |
  | cal, chgtol 1e-12 | tt | 0.01226 %, 38.25, codes 2 and 30 | 0.01238 %, 38.25, codes 2 and 30 | 933, 538 |
  | cal, chgtol 1e-12 | ff_cold | 0.03774 %, 38.25, codes 0 and 31 | 0.03773 %, 38.25, codes 1 and 31 | 1473, 588 |

  The gain figures are gain_err_pct and refterm_pretrim_pct, the function figures residue_err_mv
  and power_mw, the cal figures refterm_err_pct, cal_cycles and the codes of the +0.7 % and
  -0.7 % runs. The gain bench's "before" of the six conversions is the ten-conversion record read
  with the six-conversion plan. At ff_cold the +0.7 % calibration ended at code 1 (+0.0232 %)
  instead of code 0 (-0.0217 %, sat), since its null lies halfway between the two codes. The
  worse run, and so the figure, is the -0.7 % run's at code 31 in both. Over the 30 mismatch
  seeds at tt the gain bench with chgtol 1e-13 gives gain_sigma 0.00596 % and refterm_spread
  -0.0636 to +0.0514 %, against 0.0060 % and -0.064 to +0.051 % in the sign-off run of 68bc139
  (49 s of CPU a sample, two runs at a time). No figure moved by 10 % of its limit. Note that
  the CPU time of one run varies by up to 1.7 times with the machine's load, so the gain and
  settle rows at tt compare two runs made one after the other. The planted faults are still
  caught: the quarter-area sampling units give 237.8 uV (noise, tt) and the one-finger input pair
  0.169 % (settle, ss_hot).
  - Model bench. It runs the same loop, gain and trim_step decks, so it gains from the loop deck's
    operating point and step (next block's notes) and from the gain deck's record and tolerance:
    135 s of CPU instead of 229 s at tt (loop deck 49 instead of 115 s, gain deck 54 instead of
    82 s). gain_agree_pct moved from 0.00938 to 0.00934 % at tt and from 0.01418 to 0.01419 % at
    ff_cold (the latter before the loop deck's 1 ns step, which left the loop's figures as they
    were), and tau_ns from 3.800 to 3.822 ns at tt.
  - The cal null bench (no row) needed no change. Its operating point converges by dynamic gmin
    stepping at tt and ff_hot and by true gmin stepping at ss_cold, with the clock starting high.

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
- **Gain error at the hot corners: 0.274 % at ff_hot, 0.114 % at ss_hot (gain bench, first cut).**
  Two causes, both between the sampling instant and the start of phi2. We found them by saving the
  current of every device into the plates and X in a scratch copy of the gain bench and integrating
  it from 1 ns before P1E falls to the read, main against counterpart and side m against side p.
  - Each plate-a phi2 switch had its own bootstrap, recharged by a PMOS gated by the switch gate, with
    the bootstrap capacitor's low end on XM or XP. How much charge that PMOS let onto the boosted node
    depended on where the plate started, and a main plate and its counterpart start at different
    voltages because plate b's injection at P1 depends on plate b's level (a1 1.08 V, a11 1.33 V at
    Vin = -0.6 V, ff_hot). The two gates ended 98 mV apart (sampnet_charge, ff_hot, first cut) and
    the bootstrap capacitors carried the difference into the OTA inputs. Fix: one bootstrap for each
    main switch and its counterpart (C1 with C11, C3 with C33) with its low end on VCM, so both gates
    of a pair end at one voltage and no bootstrap charge joins X. With this alone the gain error was
    0.101 % at ff_hot and 0.099 % at ss_hot (gain bench).
  - The rest followed Vin with a cubic part (D = -1 slope +0.100 %, D = 0 slope +0.049 %, ff_hot).
    Of the 0.55 fC that XM gained over XP at Vin = -0.6 V, 0.50 fC came through the plate-a phi1
    gates, 0.52 fC more into a1 than into a11 (both on SINN), nearly all through the PMOS. While
    these gates turn off, their own injection moves SINP and SINN apart. A main capacitor, whose
    plate b sits on the other input, takes up part of that step through its still-conducting gate,
    and its counterpart, whose plate b sits on the same input, does not. Tying both strobes low
    changed nothing. In scratch checks, 20 pF on SINP and SINN or a P1EB aligned with P1E cut it.
    The error grows with the square of the gate width: D = -1 slope 0.100 %, 0.022 % and 0.002 % at
    Wn 4 / Wp 8, 2 / 4 and 1 / 2 (first two conversions of the gain bench, ff_hot). Fix: plate-a
    phi1 gates at Wn 1 / Wp 2. Their R_on rises to 3.2 to 8.2 kohm at ss_cold (tau <= 4.6 ns in
    90 ns), the held-voltage error stays at 5.4e-6 % (sampnet_settle, ss_cold), and the plate-a
    parasitic falls from 8.95 to 6.03 fF (sampnet_phi1, tt).
  - Results on the schematic after both fixes, gain bench (`signoff sim ... gain --samples 0`):

    | corner | gain_err_pct | gain_dev_pct | refterm_pretrim_pct |
    |---|---|---|---|
    | tt | 0.0055 | +0.0055 | -0.0048 |
    | ss_cold | 0.0013 | +0.0013 | -0.0077 |
    | ss_hot | 0.0021 | +0.0021 | -0.0042 |
    | ff_cold | 0.0102 | +0.0102 | -0.0060 |
    | ff_hot | 0.0029 | +0.0029 | -0.0039 |
    | ff_hot at 1.7 V | 0.0022 | -0.0022 | -0.0031 |

  - Other figures after the change (schematic):

    | bench (corner) | figure |
    |---|---|
    | sampnet_charge (tt, ss_cold, ss_hot, ff_cold, ff_hot) | charge_gain_err_pct 0.0053, 0.0092, 0.0055, 0.0057, 0.0047 |
    | sampnet_charge (every corner) | gate_pair_mv below 0.001 |
    | sampnet_charge (ff_hot), first cut | charge_gain_err_pct 0.255, gate_pair_mv 98 |
    | sampnet_charge (ff_hot), new bootstrap with Wn 4 / Wp 8 phi1 gates | charge_gain_err_pct 0.055 |
    | switch (ss_cold) | plate-a R_on 119, 145, 212 ohm at 0.6, 0.9, 1.2 V, plate-b 231 ohm worst |
    | switch (ff_hot) | plate-a off-leakage 2.3 pA |
    | loop (ff_cold, ss_cold) | pm_deg 84.8, 87.3 |
    | loop (ff_cold, ss_cold) | cm_pm_deg 89.5, 90.9 |
    | settle (ss_hot) | settle_err_pct 0.0026 |
    | noise (tt, 85 C, estimate) | vn_in_uv 165.3 |
    | function (tt) | residue_err_mv 0.079, power_mw 0.743 |
    | gain (tt, 30 mismatch seeds) | gain_dev_pct sigma 0.0058 (was 0.0175) |
    | gain (tt, 30 mismatch seeds) | refterm_pretrim_pct -0.065 to +0.054 |

    sampnet_charge holds X at VCM, so it reads the network's own error and not the stage's. Gate to
    channel of the plate-a switches peaks at 1.50 V (ss_cold), 1.59 V (ff_cold) and 1.62 V (ff_hot),
    with X between 0.75 and 1.11 V in phi2 (scratch copy of the gain bench with these nodes saved).

- **sampnet_phi1 read the plate-a parasitic as 77.5 fF at ss_cold and -52.7 fF at ff_hot_1v7**
  (crossings run). Cause: the bench subtracted a nominal MIM value, one 15.66 um square at
  2 fF/um^2 (0.4999 pF), from plate a's capacitance. The capacitor is now two 11.07 um units, and
  its value follows the corner's cap setting (504 fF at tt, 571 fF with capacitors high, 441 fF
  low). Fix: a copy of the two units on its own AC source, in the same analysis, gives the value to
  subtract. The parasitic now reads 6.03 fF at tt and 5.6 to 7.6 fF at the crossings. In a scratch
  copy one more unit on plate a raised the figure by half the copy's value, within 0.01 fF, at tt,
  ss_cold and ff_hot_1v7. The old reading at tt (9.68 fF) had counted the 3.6 fF that the two-unit
  change added to the MIM itself.
- **sampnet_charge divided the charge error by C1's drawn area**, 13 % off with capacitors high or
  low. Fix: C1 is read from a copy of its two units stepped by 1 V in the same transient, and the
  deck fails if that reads outside 0.3 to 0.7 pF. charge_gain_err_pct went from 0.00919 to
  0.00805 % at ss_cold, from 0.00467 to 0.00530 % at ff_hot and from 0.00531 to 0.00528 % at tt.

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

## Trim, third cut (range at every capacitor corner)

- **trim_step converted the bridge node's step with drawn areas**, so it read 0.051 % at every
  corner. Fix: X is the virtual ground of an ideal charge integrator (1 pF, gain 10^6), whose output
  gives the charge the trim pushes into X as the kit models every capacitor at the corner, and C33
  is a pair of kit units of sampnet's size charged by a 0.1 V step into a second integrator. At
  ff_hot the old trim then reads step 0.0458 %, code 0 -0.729 %, code 31 +0.685 %, and at tt
  0.0505 %, -0.807 %, +0.757 % (trim_step, ff_hot and tt), as the crossings' charge integration
  found. A first try integrated the current through the 100 ohm that held X and read the step 4 %
  low at ff_hot. Its integral carried about 2 aC that the bridge node's own step did not show,
  which is 4 % of one code.
  The model bench now takes the step as trim_step prints it (its capacitor rescale is gone).
- **With capacitors low the range missed -0.8 % to +0.75 %** (-0.729 % to +0.683 %, trim_step at
  ff_hot), so with the ratio moved by -0.7 % most failing power-ups of the model wanted a code
  beyond 31. Cause: the kit's MIM is ca (W + dw)(L + dw) with dw from 0.055 to 0.245 um over the
  capacitor corners. The step is Cb Cu / (Cy C33), which loses ca but not dw, and the 1.5 um bridge
  moved with dw far more than C33's 11.07 um units (step -9.7 % / +10 % from typical). Fix: the
  bridge is one 2 um unit, and the shunt on the bridge node is 120 caps of 1 um instead of nine
  units. Small caps move most with dw, so Cy now follows dw nearly as Cb Cu does against C33.
  Making the bridge a unit without the small shunt would still have left -7 % / +7 %. Figures
  (trim_step, schematic, no wiring on y):

  | corner | capacitors | step (%) | code 0 (%) | code 31 (%) | code 31, SN (%) | HS (%) |
  |---|---|---|---|---|---|---|
  | tt | typical | 0.0532 | -0.856 | +0.802 | +0.806 | -0.0267 |
  | ss_cold | high | 0.0552 | -0.886 | +0.830 | +0.832 | -0.0280 |
  | ss_hot | high | 0.0552 | -0.885 | +0.830 | +0.832 | -0.0277 |
  | ff_cold | low | 0.0519 | -0.828 | +0.777 | +0.778 | -0.0257 |
  | ff_hot | low | 0.0517 | -0.827 | +0.776 | +0.780 | -0.0256 |

  The estimated 8 fF of wiring on y lowers these by about 1.2 %, which leaves -0.817 % to +0.766 %
  with capacitors low. The step with capacitors high (0.0552 %) is that of the second cut at ss
  (0.0553 %), so quantisation is no coarser there. Cb adds 9.1 fF at X instead of 5.4 fF: beta at
  tt falls from 0.418 to 0.417 (model bench, tt), and gain_err_pct reads 0.0058 % at tt as before
  and 0.0035 % at ff_hot (gain bench, mid code, schematic).
- **Calibration with the third cut** (and the preamp's fourth cut; cal bench, schematic, ratio
  moved by +0.7 % and -0.7 %; code and error at the worse transition of each run):

  | corner | +0.7 % run | -0.7 % run | refterm_err_pct | cal_cycles | CPU s (up, dn) |
  |---|---|---|---|---|---|
  | tt | 3, +0.006 % | 29, -0.019 % | 0.019 | 38.25 | 645, 655 |
  | ff_cold | 2, -0.022 % | 29, -0.044 % | 0.044 | 38.25 | 627, 647 |
  | ff_hot | 2, -0.020 % | 29, -0.043 % | 0.043 | 38.25 | 536, 557 |

  No run ends saturated. The sign-off run before these cuts read 0.012 % (tt), 0.038 % (ff_cold)
  and 0.037 % (ff_hot). The ff figures are 0.006 % larger, with a coarser step there (0.052 %
  against 0.046 %); the cause was not looked into. ss_cold and ss_hot were not rerun.

## Loop and noise benches on the IP's own blocks

- **A DC path on the bootstrap capacitor's top node turned the switch off at ss_cold**: that node has
  two DC states and a weak resistor cannot leave the wrong one (R_on 128 kohm instead of 144 ohm).
  Fix: the DC path on the switch gate itself, to a bench level that follows X by the boost a short
  clocked transient shows; the on-resistance then equals the clocked one within 1 ohm at every corner.
- **A 5.3 Mohm gate path let Vgs sag 47 mV at ff_hot** through leakage. Fix: 1.07 Mohm.
- **Intermediate `meas` results printed as `name = value` were judged as figures.** Fix: crossovers
  found by interpolation in the control block; diagnostics print as `info:` lines.
- **The operating point converged only by ngspice's transient fallback** (loop and noise benches,
  every corner, at each of the four operating points a loop run solves and the eight of a noise
  run). ngspice reported a singular matrix at xh1.xcore.vbcm and xh2.xcore.vcmfb, and dynamic gmin,
  true gmin and source stepping all failed. Cause: ip/core_wires.spice loads xcore.VCMFB and
  xcore.VBCM, inner nets of the core, but the benches' core_open has them as ports, so each copy
  gained two nodes held only by a wire capacitor. Fix: core_open keeps VCMFB and VBCM as inner
  nets, joined to its ports by 0 V sources, and the wire loads sit on the real nets again. Every
  operating point now converges by dynamic gmin stepping, and no run log holds a "Transient op"
  line (loop at tt and ff_hot, noise at tt and ff_hot, the model bench's loop deck at tt and
  ff_cold). The loop run took 65 s of CPU instead of 100 s at tt (64 instead of 105 s at ff_hot),
  the noise run 83 instead of 158 s at tt (88 instead of 175 s at ff_hot).
- **The bootstrap copy's transient cost most of a loop or noise run.** It simulates the two held
  copies as well, at the 0.1 ns maximum step that ngspice takes from a 0.1 ns print step: 35 of the
  46 s of analysis in a loop run at ff_hot. Fix: a 1 ns step (`tran 1n 196n`), which reads the same
  boosted level (1.61909 V at ff_hot) and the same figures. The loop run then took 51 s at tt, the
  noise run 59 s at tt and 61 s at ff_hot, with the same figures as above. The 6 fF wire load
  now on VCMFB lowers the CM crossover from 27.6 to 27.0 MHz at tt (33.0 to 32.2 MHz at ff_hot).
  The phase margins moved by less than 0.1 deg (85.78 to 85.81 deg at tt, 84.32 to 84.33 deg at
  ff_hot) and the noise by less than 1 uV (163.0 to 163.9 uV at tt, 171.7 to 172.1 uV at ff_hot).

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

## Preamp, fourth cut (Miller neutralization)

- **Most of the gain was lost in the coupling capacitors.** Split at B's P2E fall (scratch copy of
  the preamp bench, tt and ff_hot): Cin to stage 1 passed 0.81 and 0.80, stage 1 gave 11.6 and 9.8,
  Cc to stage 2 passed only 0.55 and 0.52, stage 2 gave 45 and 39. Cause: each stage's Cgd times its
  gain (about 45 fF at stage 2's gates). Fix: each gate also sees the opposite output through an off
  device of the same type at half width, source and drain on that output, whose overlaps cancel
  the pair's Cgd. Cc then passes 0.80 and Cin 0.87. Power is unchanged.
- **Gain still 266 at ff_hot, recovery 45 ns at ss_cold.** Preamp bench (schematic):

  | corner | gain_vv | offset_uv | recover_ns | ioff_na | ion_ua |
  |---|---|---|---|---|---|
  | tt | 366 (233) | 26.0 | 37.8 (35.7) | 2.2 | 84.9 |
  | ss_cold | 393 (283) | 35.8 | 45.3 (40.8) | 1.3 | 73.0 |
  | ss_hot | 341 (214) | 30.3 | 42.8 | 2.3 | 82.8 |
  | ff_cold | 362 (218) | 101.8 | 34.4 | 1.8 | 87.7 |
  | ff_hot | 266 (162) | 106.6 | 34.9 (32.5) | 3.2 | 89.7 |

  Figures in parentheses are the third cut's. The recovery is set by stage 2's output, which
  leaves its clamp (about -1 V at ss_cold) only when stage 2's input has crossed and then moves
  with about 20 ns (300 kohm against about 70 fF; the kit lumps half of each sense resistor's
  poly capacitance, 19 fF, on the output). The
  output common mode also swings from 0.47 to 1.1 V and back in B, through the slow sense loop. With
  more gain the output starts deeper in its clamp, so recovery grew by 4.5 ns. Three further
  attempts, from scratch copies of the preamp bench, did not reach both targets:
  - Cc 120 fF and the sense resistors doubled: gain 327 at ff_hot, but recovery 39.2 ns there
    (34.9 without them), and at ss_cold the output stayed at -0.77 V in every B.
  - Stage 1's pair W 12, Cc 120 fF, stage 2 at 45 uA with a W 6 pair and W 16 loads: gain 319
    (ff_hot) and 418 (ss_cold), but recovery 48.3 ns and offset 177 uV at ss_cold, where stage 2's
    tail sits in triode (66 mV across it) and the extra current does not flow (ion 72.6 uA).
  - Stage 1's pair W 12 and the sense as five 300 um segments a side: gain 275 at ff_hot, and at
    ss_cold offset 834 uV with the wrong sign for +-1 mV.
  The fourth cut keeps the neutralization alone. Gain at ff_hot and recovery at ss_cold and ss_hot
  stay open. In the model the ff corners' remaining failures follow the preamp's offset, not its
  gain (see the model's notes), so the offset of about 100 uV at ff is the next thing to find. It is
  the same cold and hot, and it stays when the comparator is strobed on the preamp in B only.
- **The off current was read over part of a cycle and without its sign** (10.59 nA at
  ff_rc_high_cold, 1.73 nA over a whole cycle). Within a cycle the supply current swings by about
  100 nA as the clock edges couple into VDD, and the floating nodes still settle from the operating
  point over the first cycles (8.6 nA in the second cycle at ss_cold, 1.3 nA from the fifth, scratch
  copy of the preamp bench). Fix: ioff_na is the current drawn from VDD, with its sign, averaged over
  the fifth and sixth cycles: 1.3 to 3.2 nA over the five corners (table above).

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
  mismatch, the sampling network before its fix): seed 1 ends at codes 3 and 31 (sat) with +0.057
  and +0.062 % left, seed 2 at codes 1 and 29 with -0.016 and -0.014 %. ngspice draws mismatch in
  netlist order, so a seed is a sample of its own in each bench (C1 of seed 1: 500.33 fF in the cal
  bench, 500.10 fF in the cal null bench): the gain rows' seed numbers give the calibration other
  samples.

- **With the sampling network's fix joined** (one bootstrap per main switch and counterpart, small
  plate-a phi1 gates), the calibration meets refterm_cal at every corner: 0.012 % (tt), 0.022 %
  (ss_cold), 0.018 % (ss_hot), 0.038 % (ff_cold), 0.037 % (ff_hot), 38.25 cycles, in the sign-off run
  of the integrated stage (cal bench, schematic, both ratio runs). The ff_hot miss above is gone.

## Core layout (layout/core.tcl)

We draw the core from its schematic: each device is a kit device cell from Magic's generator,
placed in an NMOS row above a lower channel and a PMOS row below an upper channel, with one metal2
track a net in each channel and metal3 risers. Figures below are from the C-only extraction
(`signoff extract signoff/core.toml core`) and from `signoff sim signoff/micresidue.toml BENCH
--corner C --samples 0`, with the core's layout key set on a scratch copy up to the third layout
and in the configuration itself since the fourth, so that the stage benches simulate the
extracted core (`--schematic` still runs them on the schematic).

- **Plate-a parasitics did not match between main and counterpart.** With all devices in one pair
  of rows, the static parasitics of the plates differed by Cp1 - Cp11 + Cp3 - Cp33 = -8.45 fF, which
  would put about 0.4 % into the signal gain. Fix: the plate-a switches of one side and its row of
  capacitors (C1 C33 C33 C1 between dummies) are one cell, placed twice, the second time mirrored;
  the mirrored row reads C11 C3 C3 C11. The difference is now 0.000 fF, and no plate-a lane runs
  beside another capacitor's bottom plate (alternate units are mirrored, so top plates face top
  plates across each gap).
- **XP ran 44 fF beside P2B and 24 fF beside plate b of C3** in the shared lower channel, while XM
  did not: a clock step on one OTA input only. Fix: the OTA is a cell of its own between the two
  plate-a cells, reached by short metal4 bridges; XM and XP run on tracks of their own at the far
  edge of the OTA's channel, with a supply shield beside each. Their clock couplings are now equal
  (P2B 0.71 fF on each).
- **The extracted stage lost 1.1 % of gain at tt**, with the residue still moving by 1.5 mV late
  in phi2. Cause: neighbouring tracks coupled the OTA's booster outputs to each other and to the
  folding nodes (gpm to gpp 29 fF, gpm to fp 26 fF) and the CMFB's sense node to one output only
  (VCMFB to RESN 44 fF, to RESP 4 fF). A supply shield after every channel row cured the coupling
  (gain error 0.033 % at tt) but loaded each booster output with about 90 fF, and the residue then
  missed 0.05 % at 40 ns by far (0.47 % at tt, 11.6 % at ss_hot). Fix: the OTA's rows in regions,
  each gain booster beside the cascode it drives and the node it senses, M side left and P side
  right of the input pair. The booster outputs now carry 15 to 25 fF and couple to each other by
  less than 1 fF, without shields.
- **Shields in the main rows slowed the plate-a switches.** With the shields kept there, the gate
  nets of the shared bootstraps carried 140 to 225 fF (124 fF of it to the shields), the boost fell
  and the residue missed by 23.5 % at ss_hot. Without them the gate nets carry 110 to 150 fF. The
  extraction now gives gain_err_pct 0.060 (tt), 0.049 (ss_hot), 0.050 (ff_hot) and settle_err_pct
  0.019 (tt), 0.099 (ss_hot) (gain and settle benches on a scratch copy with the core's layout key).
- **Settling at ss_hot on the extraction, 0.099 % against 0.05 %.** The residue settled with about
  5.7 ns at ss_hot, where the budget allows 3.6 ns: each output carried about 200 fF of wiring and
  the bootstrap gate nets 110 to 150 fF, because the shared bootstraps sat in the main rows, far
  from both of their switches. Removing classes of the extracted capacitance from the netlist of a
  settle run (ss_hot) showed no single cause: without the gate and bootstrap nets' wiring the
  residue read 0.067 %, without the OTA's inner nets 0.064 %, without the outputs 0.070 %,
  without XM and XP 0.071 %, and 0.003 % with no wiring at all. Fix (fourth layout), each step
  checked on the extraction:
  - The bootstraps leave the main rows for a cell of their own (each bootstrap with its gates'
    discharge devices), placed between the two plate-a cells above the OTA. The plate-a cell is
    drawn as side p and its mirror image placed left as side m, so that both cells' switches face
    the middle. Gates, XM and XP leave the plate-a cells on columns at their inner edges and cross
    to the bootstraps and the OTA on metal5 bridges, a net and its mirror image at the same height.
    The gate nets now carry 59 to 69 fF, the boosted nodes 52 to 53 fF, and q1, q3 18 fF (from 75
    to 99 fF). Settling at ss_hot went from 0.084 % to 0.063 % (settle, ss_hot).
  - The OTA's top sources and PMOS cascodes sit beside the input pair, M side left and P side
    right, and XM and XP rise in columns on either side of the pair instead of at the OTA's edges.
    The folding nodes went from 89 and 105 fF to 54 and 69 fF, XM and XP from 99 and 82 fF to 80
    and 75 fF, and settling at ss_hot to 0.031 %.
  - The tail moves out of the pair's region to the bias at the OTA's left, so that fp no longer
    runs past it (fp 58 fF).

  Plate-a balance on this layout: Cp1 - Cp11 + Cp3 - Cp33 = 0.000 fF (a1 and a11 57.0 fF, a3 and
  a33 50.4 fF). `signoff run signoff/core.toml` passes: DRC in Magic and KLayout, LVS, the planted
  gate-strap fault caught by LVS, and phase_margin_core 83.6 (ff_hot) to 85.5 deg (ss_cold).
  The stage benches on this extraction (one run a bench and corner, no mismatch; CPU is user plus
  system time of the whole `signoff sim` run, extraction included):

  | corner | settle_err_pct | gain_err_pct | settle CPU (s) | gain CPU (s) |
  |---|---|---|---|---|
  | tt | 0.0091 | 0.0423 | 87 | 170 |
  | ss_cold | **0.0589** | 0.0420 | 73 | 170 |
  | ss_hot | 0.0296 | 0.0298 | 69 | 165 |
  | ff_cold | 0.0039 | 0.0563 | 79 | 178 |
  | ff_hot | 0.0039 | 0.0438 | 82 | 199 |

  On the schematic the settle bench took 48 s (ss_hot) and 52 s (ss_cold) of CPU, the gain bench
  144 s (tt). At tt the function bench reads residue_err_mv 1.49, out_cm_mv 12.7 and power_mw
  0.771 on the extraction (287 s of CPU), against 0.085 mV, 3.2 mV and 0.747 mW on the schematic
  (187 s). The cal bench (after `make cosim`) reads refterm_err_pct 0.0212 with codes 1 (ratio
  +0.7 %) and 29 (ratio -0.7 %) in 38.25 cycles, at 846 and 843 s of ngspice CPU a run on a
  loaded machine, against 592 to 691 s in the sign-off run of 68bc139. A whole run on the
  extraction therefore costs more CPU time than on the schematic: about 18 % more in the gain
  bench, which CI runs for 30 mismatch samples, and up to 40 % more in the calibration.
- **The planted circuit faults patch ip/ but the stage benches read the layout.** The OTA's
  one-finger pair (tests/faults/ota_pair_one_finger.patch) would leave the old layout in the
  fault's copy, so its extraction would not show the fault. Fix: both circuit faults have
  build = "make core", which redraws the core from the patched schematic (the script reads its
  sizes and counts from ip/, and its common-centroid order now takes any count of units). In a
  copy with the patch and `make core`, LVS matches and the settle bench on the extraction reads
  0.183 % at tt (0.0091 % without the fault).
- **The stage benches' operating point fell back to a transient on the extraction.** The dummy
  capacitors had both plates tied together and nothing else, so each dummy was a net with no DC
  path; gmin and source stepping failed and ngspice needed its transient fallback (settle, ss_hot).
  Fix: the dummies of each sampling row are tied to VSS through a metal5 ring over them. Dynamic
  gmin stepping now converges on the extraction at every corner run.
- **Settling at ss_cold on the extraction, 0.059 % against 0.05 % (fourth layout).** The residue
  overshoots at ss_cold even on the schematic (0.621 V at 20 ns for a 0.6015 V final value, settle
  bench), and settles to 0.002 % there. On the extraction the amplification starts later (0.095 V
  against 0.30 V at 4 ns) and the ring that follows is still 0.06 % high at 40 ns. With the OTA's
  inner wiring taken out of the extracted netlist the residue reads 0.018 % (layout before the
  tail move), without the folding nodes and the tail alone 0.036 %, without the boosters' nets
  0.040 %. Fix (fifth layout):
  - The top sources and PMOS cascodes (XM3, XM5, XM4, XM6) leave the booster regions for the input
    pair's region, in the PMOS row straight above the pair, M side over its left half and P side
    over its right half. The folding nodes now run from the pair's drains to the devices above.
  - Each BP booster is reordered so that its output devices (XBPC2 and XBPM2 on the M side) sit at
    the region's edge beside the cascode's gate, with the sense device next to them facing the
    folding node.

  Wiring capacitance against the fourth layout (C-only extraction, `make pex`): fm 54.3 to
  51.9 fF, fp 58.5 to 56.8 fF, tail 69.4 to 65.3 fF, gpp 25.3 to 16.3 fF, gpm 18.5 to 21.8 fF,
  the BP boosters' inner nets 7 to 18 fF (6 to 21 fF before), XM 80.3 fF and XP 69.8 fF. The BN
  boosters are unchanged. The wiring changes are small, yet settling at ss_cold fell from 0.0589 %
  to 0.0197 %. We did not separate which of the changes gave this, or how much comes from the
  coupling between the folding nodes and their neighbours rather than from their totals.
  Plate-a balance is unchanged: Cp1 - Cp11 + Cp3 - Cp33 = 0.000 fF (a1 and a11 57.0 fF, a3 and
  a33 50.4 fF). The stage benches on this extraction (one run a bench and corner, no mismatch, runs
  in a scratch folder; CPU is user time of the whole `signoff sim` run with three runs sharing the
  machine):

  | corner | settle_err_pct | gain_err_pct | settle CPU (s) | gain CPU (s) |
  |---|---|---|---|---|
  | tt | 0.0125 | 0.0125 | 145 | 205 |
  | ss_cold | 0.0197 | 0.0152 | 102 | 234 |
  | ss_hot | 0.0298 | not run | 143 | not run |
  | ff_cold | 0.0030 | 0.0208 | 158 | 245 |
  | ff_hot | 0.0017 | 0.0142 | 102 | 188 |

  Settling at tt is worse than on the fourth layout (0.0091 %) and ss_hot is unchanged (0.0296 %),
  both well inside the limit. The gain error fell at every corner run (0.042 to 0.015 % at
  ss_cold, 0.056 to 0.021 % at ff_cold). The CPU figures were taken with three runs sharing the
  machine, so we do not compare them with the fourth layout's. `signoff run signoff/core.toml`
  passes on this layout: DRC in Magic and KLayout, LVS, the planted gate-strap fault caught by
  LVS, and phase_margin_core 83.8 (ff_hot) to 85.8 deg (ss_cold). The function and cal benches
  were not run on this layout, nor the gain bench at ss_hot.
- **The sign-off run on the extraction failed three rows.** The sign-off run of commit 176e4bc
  (.ci/run on a clean clone) had the core's layout key set, so every stage bench ran on the fifth
  layout's C-only extraction. Settling and gain error were met at every corner (0.0017 to
  0.0304 %, 0.0135 to 0.0283 %). Three rows were not:
  - gain_sigma read 0.0233 % over the 30 seeds at tt against 0.02 % (0.006 % on the schematic).
    We have not found why the extraction's mismatch spread is four times the schematic's.
  - model_agreement read 0.0312 % (ff_cold) and 0.0317 % (ff_hot) against 0.03 %. The model knows
    only the OTA's gain, while the extraction's gain error comes from wiring on the plate and input
    nodes, which none of the model's block decks sees.
  - The cal bench did not finish within its 45 minutes. Its ten ngspice runs side by side had
    used over 1750 s of CPU each when it was stopped, against about 270 s on the schematic.

  Fix for now: the layout key is out again and the stage benches run on the schematic with the
  estimated loads (ip/core_wires.spice back in ip/stage.spice and the cal bench). The item stays
  open in signoff/pending (core-extracted).
- **Open: the later start of amplification on the extraction.** We did not find which net delays
  it, because the settle bench saves only the stage's ports and no scratch run of the clocks was
  made. The heaviest clock nets of the extraction are P1B (191 fF, 48 fF of it to P1E), P1
  (164 fF), P2B (127 fF) and P2 (100 fF, 29 fF of it to P1 and 24 fF to SINP). The bootstrapped
  gates carry 57 to 67 fF, with 20 fF between g1 and g33 and between g11 and g3. P2 and P2B drive
  the plate-b output switches (XSR1N/P, XSR3N/P), whose gates load them more than the wiring does.
  A scratch deck that saves the clock and gate edges on the schematic and on the extraction must
  show which of them starts phi2 late before the layout is changed for it.

## Corner crossings

We ran each block's shortest bench once at six crossings of the supply, temperature and passive
ranges (`make crossings`, configuration benches/crossings.toml, schematic, no mismatch samples,
64 CPU-minutes): ss_cold as the slow-cold crossing, ff at 85 C and 1.7 V with resistors and
capacitors low (ff_hot_1v7), ss at 1.7 V with resistors and capacitors low at -40 C and 85 C
(ss_rc_low_cold, ss_rc_low_hot), and ff at 1.9 V with resistors and capacitors high at -40 C and
85 C (ff_rc_high_cold, ff_rc_high_hot). The configuration holds each block's own budget as a row,
so every miss is printed beside its figures in results/crossings.txt. Every block works at every
crossing. The misses are in the OTA at ss_rc_low_hot, the bootstrapped switch at 1.2 V, the preamp,
and a trim range that its bench cannot see. Main figures:

| figure (budget) | ss_cold | ff_hot_1v7 | ss_rc_low_cold | ss_rc_low_hot | ff_rc_high_cold | ff_rc_high_hot |
|---|---|---|---|---|---|---|
| clkgen nonoverlap12_ns (>= 1) | 1.71 | 1.10 | 1.37 | 1.20 | 1.39 | 1.35 |
| clkgen clk_p2_ns (<= 3) | 2.89 | 2.02 | 2.51 | 2.35 | 2.22 | 2.21 |
| comparator t_dec_ns (<= 2) | 0.59 | 0.41 | 0.59 | 0.59 | 0.33 | 0.36 |
| comparator ladder_ua (<= 10) | 7.18 | 8.82 | 9.58 | 9.02 | 7.02 | 6.61 |
| ota gm_ms (>= 1.1) | 1.24 | 1.56 | 1.65 | 1.63 | 1.21 | 1.20 |
| ota a0_db at +-0.35 V (>= 80) | 91.9 | 80.7 | 91.0 | **78.4** | 98.5 | 98.0 |
| ota i_ota_ua (<= 450) | 245 | **481** | 359 | **526** | 245 | 344 |
| loop pm_deg (>= 60) | 87.9 | 84.1 | 86.3 | 84.9 | 86.7 | 86.0 |
| loop cm_pm_deg (>= 45) | 91.1 | 90.2 | 90.7 | 91.1 | 90.0 | 90.4 |
| switch ron_12_ohm (<= 300) | 212 | **321** | 229 | **375** | 144 | 241 |
| sampnet_phi1 cpa_c1_ff (<= 25) | 6.36 | 6.56 | 6.36 | 7.56 | 5.55 | 6.48 |
| sampnet_charge charge_gain_err_pct (+-0.015) | 0.0080 | 0.0048 | 0.0104 | 0.0063 | 0.0050 | 0.0040 |
| startup iref_pct, both ramps (98 to 102) | 99.99 to 100 | 100 | 100 to 100.01 | 100 | 100 | 100 to 100.01 |
| startup ibias_total_ua (<= 60) | 28.7 | 51.3 | 41.6 | 56.8 | 27.6 | 36.1 |
| preamp gain_vv (>= 300) | 347 | **190** | **236** | **205** | 399 | **283** |
| preamp ioff_na (<= 10) | 8.08 | 1.46 | 4.26 | 1.44 | **10.59** | 3.35 |

The causes, from scratch checks with the sign-off corners added to a copy of the configuration:

- **OTA A0 78.4 dB at ss_rc_low_hot.** The constant-gm bias gives 14.1 uA there (9.7 uA at tt), so
  the folded branch carries 45 % more current, and at 1.258 V out the PMOS cascode keeps 0.16 V of
  source-drain voltage (operating point of the ota bench), below its saturation voltage. The stage's
  gain error there is 0.0028 % (gain bench), so the loss does not reach the gain row. The same
  current puts the OTA at 526 uA (481 uA at ff_hot_1v7). Not mended, because the OTA is in the
  drawn core.
- **Bootstrapped plate-a switch 375 ohm at 1.2 V (ss_rc_low_hot).** The sign-off corner ss_hot
  misses too (350 ohm, switch bench), because the switch is worst when hot and not at ss_cold,
  where its budget was set. With capacitors low the bootstrap lifts the gate less (gate_boost_v
  1.395 V against 1.454 V at ss_hot, sampnet_charge). X stays between 0.75 and 1.11 V in phi2,
  where the switch is 251 ohm or less, and the settle bench reads 0.0018 % at ss_rc_low_hot and
  0.00075 % at ff_hot_1v7 (limit 0.05 %). Not mended, because the switch is in the drawn core.
- **Preamp gain 190 to 283 when hot or at low supply.** This is the preamp's known shortfall
  (most of it Miller attenuation at the coupling capacitors, preamp, fourth cut). Its off current of 10.59 nA at ff_rc_high_cold is not
  consumption: the bench takes the magnitude of the supply current from 150 to 195 ns, where it
  flows back into VDD after P2's rise. Over a whole cycle the preamp draws 1.73 nA there. The bench
  now averages over whole cycles (preamp, fourth cut).
- **The trim's step and range follow the capacitor corner, unseen by trim_step.** That bench
  scales the bridge node's step by Cb's drawn area and divides by C33's, so it reads 0.051 % at
  every corner. The kit's MIM model adds a fixed edge to each side, which moves the 1.5 um bridge
  capacitor by -21 to +25 % and the 11.07 um units of C33 by -12.5 to +13.4 %. The charge into X,
  integrated and divided by the C33 pair measured at the corner, gives:

  | capacitors | step (%) | code 0 (%) | code 31 (%) | corners |
  |---|---|---|---|---|
  | typical | 0.0505 | -0.807 | +0.757 | tt |
  | high | 0.0556 | -0.888 | +0.833 | ss_cold, ff_rc_high_hot |
  | low | 0.0455 | -0.729 | +0.683 | ff_hot, ff_hot_1v7, ss_rc_low_cold |

  With capacitors low (every ff sign-off corner too) the range misses -0.8 % to +0.75 %, so a ratio
  moved by +0.7 % leaves the calibration almost no room. Mended in the trim's third cut.

## Calibration logic's flow (flow/)

- **The first slow corner was not the slowest.** The flow first timed the slow corner with the
  hot library (ss, 100 C, 1.60 V). Timing the first routed block with maximum RC at both, the cold
  library (ss, -40 C, 1.60 V) reads 1.12 ns of setup slack against 1.72 ns and 0.14 ns of hold
  slack against 0.36 ns, because at 1.6 V the cells are slower cold. Fix: the slow corner is ss at -40 C, 1.60 V, and the flow repairs
  against it (flow bench: 1.09 ns setup, 0.82 ns hold at slow).

## Model (model/micresidue.sv, model bench)

The model is real-number SystemVerilog with the stage's own timing against CLK (clkgen bench, tt):
it samples Vin 0.3 ns after CLK falls, strobes the sub-ADC 0.1 ns later, reads the forcing, the code
and the half step when P2 rises (2.2 ns after the fall, so calctl's loads on that edge are seen) and
holds the residue from P2E's fall, 0.3 ns after CLK rises. In phi2 it computes

- R = G Vin - D K(code) Vref + Vos, with G = 2 / (1 + 1 / (A beta)) and 1 / A rising with the
  output squared towards A_POS_DB and A_NEG_DB at +-0.7 V;
- K(code) / (G / 2) = (1 + kerr)(1 + step (code - 16) + half step), kerr being the port;
- a slew at SLEW_V_PER_NS, then a single pole TAU_NS, from P2's rise to P2E's fall;
- an input-referred noise a conversion and the preamp's autozero kT/C, from its own seeded Gaussian
  (xorshift64 and Box-Muller), so that Icarus and Verilator draw the same sequence.

The input mux gives 0 (in_short) or +Vref (in_ref). The preamp stores the residue of a phi2 that has
pre_en and pre_az, and the upper comparator, while cmp_sel is high, decides PRE_GAIN (R - stored +
VOS_PRE) + latch offset at STBC. Its Q returns to 0 when the strobe in use falls, as the StrongARM's
does.

The model bench (`python3 benches/model.py`, `make model` at tt) runs three of the project's decks at
the corner and derives the parameters:

| parameter | source | tt |
|---|---|---|
| A0_DB | loop deck, a0_db | 97.91 dB |
| BETA | loop deck, abs(T) / abs(A) at 10 MHz (lines added to its copy) | 0.418 |
| TAU_NS, SLEW_V_PER_NS | gain deck, the -0.6 V and +0.6 V conversions: tau from the last times the error exceeds 1 % and 0.01 %, slew as the largest rate between 10 % and 90 % | 3.80 ns, 0.95 V/ns |
| kerr, Vref, Vos | gain deck, six conversions: reference-term error (mean of both transitions), Vref at the pins, the D = 0 region's offset | -0.0042 %, 598.4 mV |
| TRIM_STEP_PCT, HALF_STEP_PCT | trim_step deck, charge into X and C33 as the kit models them at the corner | 0.0532 %, -0.0267 % |
| VN_RMS, PRE_GAIN, VOS_PRE | noise and preamp benches at the same corner, recorded in the bench | 163 uV, 366, -26 uV |
| A_POS_DB, A_NEG_DB | ota bench at the same corner (a0_pos_db, a0_neg_db at +-0.7 V out), recorded in the bench | 95.67 dB |
| latch offset | drawn a power-up, sigma 13.3 mV (40 mV at 3 sigma) | |

The gain agreement compares the end-point slopes of the three regions of the gain deck's six
conversions with those of the noiseless model at the same inputs. The calibration runs rtl/calctl.sv
unchanged with the model over 10^4 power-ups in each of three populations: kerr drawn from the
mismatch spread (sigma 0.03 %), and the same with the counterpart ratio moved by +0.7 % and -0.7 %.
cal_failures is the worst population's count of power-ups with |error| > 0.1 % or not done within
40 cycles. The SFDR is that of R + D Vref for a -0.5 dBFS tone (4096 conversions, 401 cycles) after
one calibration.

Results before the trim's third cut and the preamp's fourth cut (model bench, `signoff sim
signoff/micresidue.toml model --samples 0`, schematic decks; the runs after them are below):

| corner | gain_agree_pct | sfdr_db | cal_failures (spread, +0.7 %, -0.7 %) | cal_worst_pct | tau_ns | trim_step_pct | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0.0094 | 91.7 | 1 (1, 0, 1) | 0.105 | 3.80 | 0.0505 | 184 |
| ss_cold | 0.0070 | 92.0 | 1 (0, 1, 1) | 0.105 | 2.56 | 0.0555 | 197 |
| ss_hot | 0.0065 | 92.0 | 2 (2, 2, 1) | 0.105 | 4.02 | 0.0554 | 176 |
| ff_cold | 0.0142 | 91.3 | 47 (8, 1, 47) | 0.138 | 1.26 | 0.0461 | 204 |
| ff_hot | 0.0066 | 91.3 | 59 (9, 3, 59) | 0.139 | 2.67 | 0.0458 | 168 |

The transistors' gain sits above 2 in the D = +-1 regions (+0.0063 % at tt), where the model, which
knows only the OTA's gain, sits below it (-0.003 %); the difference is the agreement figure. The
model leaves out the static difference between the calibration's null and the figure's (cal_null
bench), and its noise is the noise bench's at 85 C at every corner.

- **Icarus and Verilator parted after four power-ups.** Icarus takes a clock that starts high as a
  rising edge at time 0 and drew one autozero noise sample there. Fix: no draw before the first
  conversion. The two simulators now give the same codes over 1000 power-ups with noise (and the
  unit test over 40).
- **The first failure count was 50 to 57 in 10^4 at tt.** It held the latch offset at its 3-sigma
  budget (40 mV) on every power-up, with the worst corner's preamp gain (162) and offset (122 uV)
  at every corner: a static 0.031 % of G Vref. A failure rate is over parts, so the latch offset is
  now drawn a power-up and each corner takes its own preamp figures: 1 in 10^4 at tt.
- **trim_step reads the same step at every capacitor corner** (0.0509 %), since it converts the
  bridge node's step with drawn sides and the typical edge. The model bench first rescaled it by
  Cb / C33 of kit capacitors measured at the corner (0.0458 % with capacitors low and 0.0555 %
  high). trim_step now reads the charge itself (trim, third cut), and the rescale is gone.
- **At the ff corners the calibration failed 47 and 59 power-ups in 10^4** against the 4 stated
  (architecture, section 4). With the ratio moved by -0.7 % the null of most failing parts lay
  beyond code 31 (48 of the 59 at ff_hot ended saturated), because with capacitors low code 31 gave
  only +0.69 %. In the mismatch spread 8 and 9 failed there, with the preamp's gain at 218 and 162
  and its offset at 126 and 122 uV. Fix: the trim's third cut and the preamp's fourth cut, with
  the preamp figures in CORNER_FIGURES taken from the preamp bench runs of the fourth cut at each
  corner (table in the preamp's notes). Model bench after them (schematic decks):

  | corner | cal_failures (spread, +0.7 %, -0.7 %) | cal_worst_pct | trim_step_pct | kerr_pct | beta | gain_agree_pct | sfdr_db |
  |---|---|---|---|---|---|---|---|
  | tt | 2 (0, 2, 0) | 0.112 | 0.0532 | -0.0042 | 0.4166 | 0.0094 | 91.7 |
  | ff_cold | 7 (4, 1, 7) | 0.118 | 0.0519 | -0.0050 | 0.4055 | 0.0142 | 91.3 |
  | ff_hot | 7 (4, 1, 7) | 0.116 | 0.0517 | -0.0038 | 0.4065 | 0.0066 | 91.3 |

  No failing power-up ends saturated now: at ff_hot the seven of the -0.7 % run end at codes 27 and
  28, two codes below the null. ss_cold and ss_hot were not rerun.
- **The model ran without the OTA's compression.** Its testbench tied A_POS_DB and A_NEG_DB to
  A0_DB, so 1 / A never rose towards the output's edges and the SFDR rested on slew and settling
  alone. Fix: the testbench takes both as parameters, and the bench feeds the ota bench's gains at
  +-0.7 V out at the corner (95.7 dB at tt, 85.9 dB at ss_hot). At ss_hot the model bench then gives
  gain_agree_pct 0.0110, sfdr_db 92.0 and 2 failures in 10^4 (schematic decks).
- **Open: 7 failures in 10^4 at the ff corners.** On the ff_hot model (the bench's own parameters,
  rebuilt by hand with one parameter changed, same draws) the preamp's offset set to zero gives 2
  failures in the spread and 2 in the -0.7 % run, while its gain raised from 266 to 366 with the
  offset kept gives 4 and 7 as before. The ff failures follow the preamp's offset of about 100 uV
  (0.18 of a code at the comparison), which the preamp's notes leave to be found.
- **Planted fault for the model** (tests/faults/ota_pair_one_finger.patch, the input pair with one
  finger a side). On a patched copy at tt the model bench reads a0_db 94.3 (97.9 clean), beta 0.448
  (0.418) and tau_ns 4.80 (3.80), and still agrees on gain (0.0100 %). The settle bench misses at
  ss_hot (0.169 %) and meets at tt (0.032 %) and ff_cold, so the settling row catches it. A first
  try with the tail at a third of its fingers broke the loop deck's own operating-point check (output
  common mode 72 mV off), so it moved no figure of the model.
