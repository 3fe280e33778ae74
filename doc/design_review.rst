micresidue design review
========================

The plan was reviewed before design work, and again after the first circuit, by reviewers who had
only the specification and the plan. This table keeps each failing case they showed, how severe it
was, what we changed (or why nothing), and the test or run that covers it now. Runs are ``signoff
sim signoff/micresidue.toml BENCH --corner C`` on the schematic unless a row says otherwise, and
"sign-off run" means ``signoff run`` of the configurations in ``signoff/`` (``make test``).

Severity: **high** breaks a locked row, **medium** leaves a row without margin or a check without
force, **low** costs time or clarity.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Nothing drove the CMFB's reference VBCM, so the output common mode had no target.
     - high
     - The OTA drives VBCM from a replica of its common-mode control device.
     - function bench (out_cm_mv), row cm_phase_margin (loop bench)
   * - O2
     - The upper comparator had no calibration input and would still compare the sub-ADC input.
     - high
     - strongarm selects the preamp's outputs and the STBC strobe; calctl selects the preamp for
       conversion B's strobe only, since strobed in A its kick-back was stored by the autozero.
     - cal bench (rows refterm_cal, cal_cycles)
   * - O3
     - One calibration decision is limited by noise that a transient does not show.
     - high
     - Majorities of five on the last two decisions (38.25 cycles); the cal bench adds a seeded
       noise, sized from the noise bench's .noise estimate, to the reference during B's phi1.
     - cal bench, ``make mc``, tests/test_calctl.py
   * - O4
     - A preamp gain of 40 referred the latch's 40 mV offset to about 0.1 % of K.
     - high
     - Two autozeroed preamp stages with Miller neutralization. The gain is 341 to 393 at tt and
       ss but 266 at ff_hot against the 300 aimed at (preamp bench); the cal bench meets
       refterm_cal without it at every corner.
     - preamp bench, cal bench, ``make mc``
   * - O5, L5
     - A common-mode loop closed on the light phi1 load could ring at ff_cold.
     - high
     - RESP and RESN are reset to VCM in phi1, so no common-mode loop is closed there.
     - loop bench (cm_lg_reset_db)
   * - L1
     - Standard switches near VCM are nearly off at ss_cold and 1.7 V.
     - high
     - Low-threshold transmission gates, and bootstrapped LVT NMOS on plate a.
     - switch bench at ss_cold and ff_hot; rows settling and phase_margin
   * - L2
     - The calibration could start before the bias and the CMFB settle.
     - high
     - CMFB preset while RST_N is low, a start-up wait in calctl, the cal bench starting from a
       supply ramp.
     - cal bench, row bias_startup
   * - L4
     - Readers of the residue acted on P2's fall, when the residue already moves.
     - medium
     - The early phase P2E, at least 1 ns ahead of P2, for the next stage, the autozero and STBC.
     - clkgen bench (P2E lead)
   * - L5b
     - The reference-term figure used the nominal 0.6 V, not the 2 mV lower reference at the pins.
     - medium
     - The gain and cal benches read V(REFP) - V(REFN) at the pins and print vref_mv.
     - gain and cal benches
   * - B1
     - A plain folded cascode gives about 66 dB, too little for 0.1 %.
     - high
     - Gain-boosted cascodes, A0 above 80 dB at every corner.
     - loop bench (a0_db), row gain_error
   * - B3
     - The pre-trim reference term could sit at the edge of a one-sided trim.
     - medium
     - A two-sided trim (code 16 adds nothing).
     - row refterm_spread (30 seeds), trim_step bench
   * - B4
     - The settling budget was miscounted (39.4 ns, about 41 at the worst corner).
     - high
     - gm and time constant budgeted with the switches and wiring.
     - row settling (settle bench, every corner)
   * - B5
     - A plain SAR leaves a one-sided error of up to a step.
     - medium
     - A half-step unit on the bridge while comparing, so the search ends on the nearest code.
     - trim_step bench, tests/test_calctl.py
   * - B6
     - An input-stored preamp offset is not fully cancelled.
     - medium
     - Stage 1 stores its offset at its output, stage 2 at its input.
     - preamp bench (offset_uv)
   * - B7
     - A rising-edge calctl spends three cycles a comparison.
     - medium
     - Decisions and codes on CLK's falling edge.
     - row cal_cycles, tests/test_calctl.py

Review of the first circuit and of the plan's changes
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain error 0.274 % at ff_hot and 0.114 % at ss_hot, made between sampling and phi2.
     - high
     - One bootstrap for each main switch and its counterpart, referred to VCM; plate-a phi1 gates
       at Wn 1 / Wp 2. Worst 0.0105 % (ff_cold, sign-off run).
     - row gain_error, sampnet_charge bench, design notes (sampling network)
   * - R2
     - The calibration missed at every corner (0.23 to 1.62 %).
     - high
     - Comparator on the preamp for B only, exact ratio steps, an autozero timer clear of the
       next stage's kick, the sampling network's fix for the null.
     - rows refterm_cal and cal_cycles (cal bench), cal_null bench
   * - R3
     - CI took 84 minutes on 8 cores and would not land on a smaller machine.
     - high
     - Shorter records, one idle cycle, KLU and a 1 ns step; the two calibrations side by side.
     - the README's CPU table
   * - R4
     - Operating points converged only by ngspice's transient fallback.
     - medium
     - The bench clock starts high, so the operating point is solved in phi1 with everything reset.
     - run logs of the stage benches (gmin stepping completes)
   * - R5
     - The README's results table held template tokens.
     - low
     - The table is written from a named run.
     - README
   * - A1
     - Majorities of three could not reach one failure in 1000.
     - high
     - Majorities of five on the last two decisions, 38 cycles.
     - tests/test_calctl.py, logic bench; model bench over 10^4 power-ups a corner: 2 to 4 failures at tt and ss, 7 at ff_cold and ff_hot (sign-off run of bd91787; open, signoff/pending, model-cal-failures)
   * - A2
     - The gain-error allocation summed to 0.104 %.
     - medium
     - Allocation at most 0.09 %, end of phi1 at most 0.015 %.
     - row gain_error; the extracted core (design notes, core layout)
   * - A3
     - The trim's centring left out the gain error that moves the null.
     - medium
     - The rule is on the null itself; the cal bench moves the ratio by +0.7 % and -0.7 %.
     - cal bench, cal_null bench
   * - A4
     - Solver settings alone could not bring CI within budget.
     - medium
     - A six-conversion mismatch record, shorter starts, then the solver settings.
     - the README's CPU table
   * - R6
     - The documents gave +-150 mV as the stage's decision levels; with the drawn core, clock
       coupling moves both up.
     - low
     - They give the ladder's thresholds, the shift, and the redundancy that absorbs it.
     - no bench measures the levels

Second review of the plan (cases)
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The calibrated reference-term error is signed but its row has only a maximum.
     - high
     - cal.refterm_err_pct is the larger magnitude over both transitions and both ratio runs.
     - tests/test_measure.py (both orders, both signs)
   * - 2
     - No gating run made the calibration correct a real error.
     - high
     - Every corner calibrates with the ratio moved by +0.7 % and by -0.7 %.
     - row refterm_cal (cal bench)
   * - 3
     - The seeded noise sat on an input that no calibration conversion samples.
     - high
     - The noise is on the reference during B's phi1.
     - cal bench
   * - 4
     - The calibration budget counted rms noise as a bound.
     - high
     - Noise budgeted at a failure rate of 1 in 1000, majorities of five.
     - tests/test_calctl.py, logic bench; the model bench's failure count (open at the ff corners, signoff/pending)
