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

  calctl_sequence phases (.*);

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
    else if (phases.verdict() != "")
      $display("FAIL x=%0.4f %s", x, phases.verdict());
    else if (comparisons != 14)
      $display("FAIL x=%0.4f %0d comparisons", x, comparisons);
    else
      $display("PASS x=%0.4f code %0d cycles %0.2f", x, trim, cycles);
    $finish;
  end
endmodule
