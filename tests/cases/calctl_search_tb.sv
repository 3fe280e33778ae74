// Search and sequence test of calctl with an ideal comparison, run by tests/test_calctl.py.
`timescale 1ns/1ps
module calctl_search_tb;
  logic clk = 1'b1, rst_n = 1'b0, cmp = 1'b0;
  logic [4:0] trim;
  logic half, fen, fup, in_short, in_ref, pre_en, pre_az, cmp_sel, cmfb_pre, done, sat;
  calctl dut (.*);
  always #100 clk = ~clk;                 // 200 ns period, high = phi1

  // PLUSARGS
  // x: the null in codes; flip: comparisons (bit n = n-th comparison) whose decision is inverted;
  // expect: the code that must come out (default: the nearest code to x, clamped)
  real x;
  integer flip, expect_code;

  // COMPARISON MODEL
  // B's comparison says 'up' when the code under test, lowered by the half step, lies below x;
  // it is strobed at the CLK rise that ends B and holds until the next one.
  real code_b;
  logic seen_b;
  integer comparisons = 0;
  always @(negedge clk) begin
    #5;
    seen_b = fen && fup;
    if (seen_b) code_b = trim - (half ? 0.5 : 0.0);
  end
  always @(posedge clk) begin
    #3;
    if (seen_b) begin
      cmp = (code_b < x) ^ flip[comparisons];
      comparisons = comparisons + 1;
    end
  end

  // SEQUENCE CHECK
  // Each phase is classified at its middle: an A (shorted input, D = -1, autozero) must be
  // followed by a B (reference input, D = +1, comparator on the preamp), the half step is on in
  // both, and nothing else may be driven.
  string errors = "";
  byte mode_phi1;
  byte previous = "-";
  integer conversions_a = 0, conversions_b = 0;
  real t_pre_en = -1.0, t_first_az = -1.0;
  always @(posedge clk) begin
    #50;
    if (in_short && in_ref) errors = {errors, " mux"};
    if (pre_az != in_short) errors = {errors, $sformatf(" az@%0t", $realtime)};
    mode_phi1 = in_short ? "s" : in_ref ? "r" : "n";
  end
  always @(negedge clk) begin
    #50;
    if (pre_en && t_pre_en < 0) t_pre_en = $realtime;
    if (rst_n && !done) begin
      if (fen && !fup && pre_az && half && !cmp_sel && pre_en && mode_phi1 == "s" && previous != "A") begin
        previous = "A";
        conversions_a = conversions_a + 1;
        if (t_first_az < 0) t_first_az = $realtime;
      end else if (fen && fup && !pre_az && half && cmp_sel && pre_en && mode_phi1 == "r" && previous == "A") begin
        previous = "B";
        conversions_b = conversions_b + 1;
      end else if (!fen && !fup && !pre_az && !half && !cmp_sel && mode_phi1 != "r" && previous == "-") begin
        // start-up wait; its last phi1 already samples the shorted input
      end else
        errors = {errors, $sformatf(" phase@%0t", $realtime)};
    end
  end

  real t_release, cycles;
  integer nearest;
  initial begin
    if (!$value$plusargs("x=%f", x)) x = 20.3;
    if (!$value$plusargs("flip=%d", flip)) flip = 0;
    nearest = $rtoi(x + 0.5 + 100.0) - 100;         // round half up, negative values too
    if (nearest < 0) nearest = 0;
    if (nearest > 31) nearest = 31;
    if (!$value$plusargs("expect=%d", expect_code)) expect_code = nearest;
    #250 rst_n = 1'b1;
    t_release = $realtime;
    fork
      begin wait (done); end
      begin #20000; end
    join_any
    cycles = ($realtime - t_release) / 200.0;
    #1000;
    if (!done)
      $display("FAIL x=%0.4f never done", x);
    else if (trim != expect_code)
      $display("FAIL x=%0.4f code %0d, expected %0d", x, trim, expect_code);
    else if (sat != (expect_code == 0 || expect_code == 31))
      $display("FAIL x=%0.4f sat %b", x, sat);
    else if (fen || pre_en || pre_az || cmp_sel || half || in_short || in_ref)
      $display("FAIL x=%0.4f controls left on", x);
    else if (errors != "")
      $display("FAIL x=%0.4f sequence:%s", x, errors);
    else if (conversions_a != 14 || conversions_b != 14 || comparisons != 14)
      $display("FAIL x=%0.4f %0d A, %0d B, %0d comparisons", x, conversions_a, conversions_b, comparisons);
    else if (t_first_az - t_pre_en != 400.0)
      $display("FAIL x=%0.4f preamp enabled %0.1f ns before its first autozero", x, t_first_az - t_pre_en);
    else
      $display("PASS x=%0.4f code %0d cycles %0.2f", x, trim, cycles);
    $finish;
  end
endmodule
