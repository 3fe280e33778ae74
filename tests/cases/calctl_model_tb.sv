// Self-checking bench of calctl around the real-number model of the stage, run by benches/logic.py.
`timescale 1ns/1ps

// One calctl on one model of the stage, with the checks that do not depend on the case.
module calctl_lane #(
  parameter real TRIM_STEP_PCT = 0.05,
  parameter real VN_RMS = 0.0,          // input-referred noise a conversion, V rms
  parameter real VN_AZ_RMS = 0.0,       // preamp autozero kT/C at its input, V rms
  parameter int  SEED   = 1
) (
  input logic        clk,
  input logic        rst_n,
  input real         kerr,
  input logic [13:0] flips               // comparisons whose decision is inverted on its way to calctl
);
  logic [4:0] trim;
  logic half, fen, fup, in_short, in_ref, pre_en, pre_az, cmp_sel, cmfb_pre, done, sat;
  logic cmp, cmp_stage, flip_now;
  real res;
  logic signed [1:0] d;

  calctl dut (.*);

  // The calibration path without offsets and with one loop gain at every output level, so that the
  // null is where kerr puts it.
  micresidue #(.A0_DB(120.0), .A_POS_DB(120.0), .A_NEG_DB(120.0), .BETA(0.45), .TAU_NS(3.0),
               .SLEW_V_PER_NS(0.5), .TRIM_STEP_PCT(TRIM_STEP_PCT), .HALF_STEP_PCT(-TRIM_STEP_PCT / 2.0),
               .VN_RMS(VN_RMS), .VN_AZ_RMS(VN_AZ_RMS), .VOS_STAGE(0.0), .OFS_HI(0.0), .OFS_LO(0.0),
               .OFS_CAL(0.0), .VOS_PRE(0.0), .PRE_GAIN(233.0), .VREF(0.6), .SEED(SEED))
    stage (.clk, .vin(0.0), .kerr, .trim, .half, .fen, .fup, .in_short, .in_ref, .pre_en, .pre_az,
           .cmp_sel, .res, .d, .cmp(cmp_stage));

  calctl_sequence phases (.*);

  assign cmp = cmp_stage ^ flip_now;

  // COMPARISONS AND SEARCH REFERENCE
  // A comparison is strobed at the CLK rise that ends a B (fen and fup high) and read by calctl at
  // the next fall; it is taken here late in that phi1. From the decisions calctl reads, the code
  // must move by 8, 4, 2 and 1 on one vote each, then by a redundant 1 up or down and a final keep
  // or lower, each on a majority of five.
  integer comparisons = 0, votes_up = 0, code = 16;
  integer split_votes = 0;              // majorities of five that were not unanimous, every run
  string errors = "";

  function automatic integer clamp(input integer c);
    return c < 0 ? 0 : c > 31 ? 31 : c;
  endfunction

  always @(posedge clk) begin
    flip_now = 1'b0;
    if (!rst_n) begin
      comparisons = 0;
      votes_up = 0;
      code = 16;
      errors = "";
    end else if (fen && fup && !done) begin
      if (comparisons < 14) flip_now = flips[comparisons];
      #90;
      case (comparisons)
        0, 1, 2, 3: code = cmp ? code + (8 >> comparisons) : code - (8 >> comparisons);
        4, 5, 6, 7, 9, 10, 11, 12: votes_up = votes_up + cmp;
        8: begin
          code = (votes_up + cmp >= 3) ? code + 1 : code - 1;
          if (votes_up + cmp != 0 && votes_up + cmp != 5) split_votes = split_votes + 1;
          votes_up = 0;
        end
        13: begin
          code = (votes_up + cmp >= 3) ? code : code - 1;
          if (votes_up + cmp != 0 && votes_up + cmp != 5) split_votes = split_votes + 1;
          votes_up = 0;
        end
        default: errors = {errors, " extra comparison"};
      endcase
      comparisons = comparisons + 1;
    end
  end

  // The code under test in every B, half step on.
  always @(negedge clk) begin
    #50;
    if (rst_n && fen && fup && !done && (int'(trim) != clamp(code) || !half))
      errors = {errors, $sformatf(" code %0d for %0d at comparison %0d", trim, clamp(code), comparisons)};
  end

  // DONE AND THE CLOCK GATE
  // From done on, no output may move and the gated clock stays high from the first CLK rise.
  wire [15:0] outputs = {sat, done, cmfb_pre, cmp_sel, pre_az, pre_en, in_ref, in_short, fup, fen, half, trim};
  logic [15:0] outputs_at_done;
  real t_release = 0.0, t_done = -1.0, t_first_a = -1.0;
  integer gated_cycles = 0;

  always @(posedge rst_n) begin
    t_release = $realtime;
    t_done = -1.0;
    t_first_a = -1.0;
  end
  always @(posedge fen) begin
    if (t_first_a < 0.0) t_first_a = $realtime;
  end
  always @(posedge done) begin
    t_done = $realtime;
    outputs_at_done = outputs;
  end
  always @(outputs) begin
    if (rst_n && t_done >= 0.0 && outputs != outputs_at_done)
      errors = {errors, $sformatf(" output moved after done@%0t", $realtime)};
  end
  always @(negedge clk) begin
    if (!rst_n) gated_cycles = 0;
    else if (t_done >= 0.0 && $realtime > t_done) begin
      gated_cycles = gated_cycles + 1;
      if (dut.gclk !== 1'b1) errors = {errors, $sformatf(" clock not gated@%0t", $realtime)};
    end
  end

  // VERDICT
  // Empty when calctl waited 10 cycles (2 us at 5 MHz, the bias start-up) before the first A's
  // phi2, which starts on the eleventh CLK fall after a release in mid-phi1, kept to the sequence
  // and the search rule, stopped within 40 cycles of release and stayed still after done for at
  // least four cycles.
  function automatic string verdict();
    if (t_done < 0.0) return "never done";
    if (t_first_a - t_release != 2050.0) return $sformatf("first A %0.1f ns after release", t_first_a - t_release);
    if ((t_done - t_release) / 200.0 > 40.0) return $sformatf("%0.2f cycles", (t_done - t_release) / 200.0);
    if (phases.verdict() != "") return phases.verdict();
    if (errors != "") return {"errors:", errors};
    if (comparisons != 14) return $sformatf("%0d comparisons", comparisons);
    if (int'(trim) != clamp(code)) return $sformatf("final code %0d for %0d", trim, clamp(code));
    if (sat != (code <= 0 || code >= 31)) return $sformatf("sat %b at code %0d", sat, code);
    if (gated_cycles < 4) return $sformatf("only %0d cycles seen after done", gated_cycles);
    return "";
  endfunction

  function automatic real cycles();
    return (t_done - t_release) / 200.0;
  endfunction
endmodule

module calctl_model_tb;
  localparam real STEP_PCT  = 0.05;       // trim step of K, % a code
  localparam real VN_CAL    = 170e-6;     // input-referred noise a conversion, V rms, above the noise bench's 164 uV
  localparam real VN_AZ     = 220e-6;     // preamp autozero kT/C at its input, V rms
  localparam real QUIET_TOL = 0.5;        // codes from the null: the nearest code
  localparam real NOISY_TOL = 1.6;        // codes: the 0.1 % row less 0.02 % static, in 0.05 % codes

  logic clk = 1'b1, rst_n = 1'b0;
  real kerr = 0.0;
  logic [13:0] flips = '0;
  always #100 clk = ~clk;                 // 200 ns period, high = phi1

  calctl_lane #(.TRIM_STEP_PCT(STEP_PCT), .VN_RMS(0.0), .SEED(1)) quiet (.clk, .rst_n, .kerr, .flips);
  calctl_lane #(.TRIM_STEP_PCT(STEP_PCT), .VN_RMS(VN_CAL), .VN_AZ_RMS(VN_AZ), .SEED(5)) noisy (.clk, .rst_n, .kerr, .flips(14'd0));

  // NULL IN CODES
  // The model's K(code) = K(16) (1 + step (code - 16)) meets G/2 at the null.
  function automatic real kerr_for(input real null_code);
    return 1.0 / (1.0 + STEP_PCT / 100.0 * (null_code - 16.0)) - 1.0;
  endfunction

  function automatic real clamp_real(input real x);
    return x < 0.0 ? 0.0 : x > 31.0 ? 31.0 : x;
  endfunction

  // CASES
  integer cases = 0, failures = 0;

  task automatic report(input string name, input logic passed, input string detail);
    cases = cases + 1;
    if (!passed) failures = failures + 1;
    $display("CASE %s %s %s", name, passed ? "PASS" : "FAIL", detail);
  endtask

  // Outputs of both lanes at their reset values while rst_n is low.
  task automatic check_reset(input string name);
    logic [15:0] expected = {1'b0, 1'b0, 1'b1, 8'b0, 5'd16};
    if (quiet.outputs !== expected || noisy.outputs !== expected)
      report({name, "/in_reset"}, 1'b0, $sformatf("outputs %b and %b, expected %b", quiet.outputs, noisy.outputs, expected));
  endtask

  // A lane's result against the null: a code within the tolerance of it (the null clamped to the
  // trim range), sat exactly at either end, and the lane's own checks. A case with inverted
  // decisions gives its exact code as the reference, with no tolerance.
  task automatic judge(input string name, input string lane, input integer code, input logic sat,
                       input string lane_verdict, input real cycles, input string reference_name,
                       input real reference, input real tolerance);
    string detail;
    logic passed;
    detail = $sformatf("code %0d for %s %0.4f (tolerance %0.2f) cycles %0.2f", code, reference_name,
                       reference, tolerance, cycles);
    passed = 1'b1;
    if (lane_verdict != "") begin
      passed = 1'b0;
      detail = {detail, ": ", lane_verdict};
    end else if (code - clamp_real(reference) > tolerance || clamp_real(reference) - code > tolerance) begin
      passed = 1'b0;
      detail = {detail, ": code outside the tolerance"};
    end else if (sat != (code == 0 || code == 31)) begin
      passed = 1'b0;
      detail = {detail, $sformatf(": sat %b", sat)};
    end
    report({name, "/", lane}, passed, detail);
  endtask

  // One calibration in both lanes. A positive interrupt_at asserts reset in that cycle after
  // release, in phi1 or in phi2, for two cycles, and the calibration starts again on null_code;
  // first_null is the null before it. expected >= 0 replaces the quiet lane's tolerance with that
  // exact code.
  task automatic calibrate(input string name, input real null_code, input logic [13:0] flip_mask,
                           input integer expected = -1, input integer interrupt_at = 0,
                           input logic interrupt_in_phi2 = 1'b0, input real first_null = 0.0);
    rst_n = 1'b0;
    kerr = kerr_for(interrupt_at > 0 ? first_null : null_code);
    flips = flip_mask;
    repeat (2) @(posedge clk);
    #50;
    check_reset(name);
    rst_n = 1'b1;

    if (interrupt_at > 0) begin
      repeat (interrupt_at) @(posedge clk);
      #50;
      if (interrupt_in_phi2) #100;
      if (quiet.done || noisy.done || !quiet.fen)
        report({name, "/interrupt"}, 1'b0, "reset not inside the search");
      rst_n = 1'b0;
      kerr = kerr_for(null_code);
      #1;
      check_reset(name);
      repeat (2) @(posedge clk);
      #50;
      rst_n = 1'b1;
    end

    fork
      begin wait (quiet.done && noisy.done); end
      begin #(60 * 200); end
    join_any
    disable fork;
    repeat (6) @(posedge clk);

    if (expected >= 0)
      judge(name, "quiet", int'(quiet.trim), quiet.sat, quiet.verdict(), quiet.cycles(), "code", expected, 0.0);
    else
      judge(name, "quiet", int'(quiet.trim), quiet.sat, quiet.verdict(), quiet.cycles(), "null", null_code, QUIET_TOL);
    judge(name, "noisy", int'(noisy.trim), noisy.sat, noisy.verdict(), noisy.cycles(), "null", null_code, NOISY_TOL);
  endtask

  function automatic logic [13:0] flipped(input integer a, input integer b = -1, input integer c = -1,
                                          input integer e = -1);
    logic [13:0] mask = '0;
    if (a >= 0) mask[a] = 1'b1;
    if (b >= 0) mask[b] = 1'b1;
    if (c >= 0) mask[c] = 1'b1;
    if (e >= 0) mask[e] = 1'b1;
    return mask;
  endfunction

  initial begin
    // NULLS ACROSS THE RANGE AND BEYOND BOTH ENDS
    calibrate("null_-20", -20.0, '0);
    calibrate("null_-3", -3.0, '0);
    calibrate("null_-0.49", -0.49, '0);
    calibrate("null_0.2", 0.2, '0);
    calibrate("null_0.51", 0.51, '0);
    calibrate("null_1.3", 1.3, '0);
    calibrate("null_2.7", 2.7, '0);
    calibrate("null_3.45", 3.45, '0);
    calibrate("null_4.55", 4.55, '0);
    calibrate("null_5.9", 5.9, '0);
    calibrate("null_7.5001", 7.5001, '0);
    calibrate("null_8.2", 8.2, '0);
    calibrate("null_9.6", 9.6, '0);
    calibrate("null_11", 11.0, '0);
    calibrate("null_12.4", 12.4, '0);
    calibrate("null_13.8", 13.8, '0);
    calibrate("null_15.49", 15.49, '0);
    calibrate("null_15.51", 15.51, '0);
    calibrate("null_16", 16.0, '0);
    calibrate("null_17.3", 17.3, '0);
    calibrate("null_18.7", 18.7, '0);
    calibrate("null_20.3", 20.3, '0);
    calibrate("null_21.6", 21.6, '0);
    calibrate("null_22.9", 22.9, '0);
    calibrate("null_23.4999", 23.4999, '0);
    calibrate("null_25.1", 25.1, '0);
    calibrate("null_26.6", 26.6, '0);
    calibrate("null_27.95", 27.95, '0);
    calibrate("null_29.3", 29.3, '0);
    calibrate("null_30.49", 30.49, '0);
    calibrate("null_30.51", 30.51, '0);
    calibrate("null_31.2", 31.2, '0);
    calibrate("null_33", 33.0, '0);
    calibrate("null_45", 45.0, '0);

    // DECISIONS INVERTED ON THE WAY TO CALCTL
    // comparisons 0 to 3 are the single votes (steps 8, 4, 2, 1), 4 to 8 the redundant step's
    // five votes, 9 to 13 the final step's five
    calibrate("flip_3_null_21.4", 21.4, flipped(3), 21);               // mended by the redundant step
    calibrate("flip_2_null_19.6", 19.6, flipped(2), 20);
    calibrate("flip_4_8_null_20.3", 20.3, flipped(4, 8), 20);          // two of five outvoted
    calibrate("flip_9_13_null_20.3", 20.3, flipped(9, 13), 20);
    calibrate("flip_5_7_10_12_null_20.3", 20.3, flipped(5, 7, 10, 12), 20);
    calibrate("flip_10_11_12_null_20.3", 20.3, flipped(10, 11, 12), 19);  // three of five decide
    calibrate("flip_4_5_6_null_20.3", 20.3, flipped(4, 5, 6), 21);
    calibrate("flip_0_null_20.3", 20.3, flipped(0), 16);               // a lost first step stays lost

    // RESET IN THE MIDDLE OF A CALIBRATION
    calibrate("reset_in_step_2_null_26.7", 26.7, '0, -1, 15, 1'b1, 5.3);    // phi2 of a single-vote B
    calibrate("reset_in_final_votes_null_3.2", 3.2, '0, -1, 35, 1'b0, 28.6);  // phi1 of the final step

    // The noisy lane must have split some majorities, else its noise never reached a comparison.
    if (noisy.split_votes == 0) $display("ERROR no majority of the noisy lane was split");
    $display("# noisy lane: %0d majorities of five split", noisy.split_votes);
    $display("END cases %0d failures %0d", cases, failures);
    $finish;
  end
endmodule
