// Reset test of calctl: no output may be unknown from the first assertion of reset on.
`timescale 1ns/1ps
module calctl_reset_tb;
  logic clk, rst_n, cmp;                  // unknown until driven
  logic [4:0] trim;
  logic half, fen, fup, in_short, in_ref, pre_en, pre_az, cmp_sel, cmfb_pre, done, sat;
  calctl dut (.*);

  localparam int OUTPUTS = 16;
  function automatic string name(input int i);
    case (i)
      5: return "half";
      6: return "fen";
      7: return "fup";
      8: return "in_short";
      9: return "in_ref";
      10: return "pre_en";
      11: return "pre_az";
      12: return "cmp_sel";
      13: return "cmfb_pre";
      14: return "done";
      15: return "sat";
      default: return $sformatf("trim[%0d]", i);
    endcase
  endfunction
  wire [OUTPUTS-1:0] outputs = {sat, done, cmfb_pre, cmp_sel, pre_az, pre_en, in_ref, in_short,
                                fup, fen, half, trim};

  // CLOCK
  // 200 ns period, high = phi1; with +clock=stopped it is unknown for the first 300 ns of reset.
  logic running = 1'b0;
  initial begin
    wait (running);
    forever begin
      clk = 1'b1;
      #100;
      clk = 1'b0;
      #100;
    end
  end

  // COMPARATOR
  // The latch's output is unknown until the first strobe after a reset release (STBC at the end
  // of the first B), then a seeded random decision at each CLK rise.
  integer seed = 7;
  logic strobed = 1'b0;
  always @(posedge clk) begin
    #3;
    if (strobed) cmp = $random(seed);
    else if (rst_n === 1'b1 && fen === 1'b1 && fup === 1'b1) begin
      strobed = 1'b1;
      cmp = $random(seed);
    end
  end
  always @(negedge rst_n) begin
    strobed = 1'b0;
    cmp = 1'bx;
  end

  // CHECK
  // Every output on a 1 ns grid, half-way between the bench's edges, once reset was first asserted.
  string phase = "";
  logic checking = 1'b0;
  integer checks = 0, phase_checks = 0;
  logic [OUTPUTS-1:0] unknown = '0, phase_unknown = '0;
  always begin
    #0.5;
    if (checking) begin
      checks = checks + 1;
      phase_checks = phase_checks + 1;
      for (int i = 0; i < OUTPUTS; i++)
        if ($isunknown(outputs[i]) && !phase_unknown[i]) begin
          phase_unknown[i] = 1'b1;
          $display("UNKNOWN %s at %0.1f ns in %s", name(i), $realtime, phase);
        end
    end
    #0.5;
  end

  task automatic close_phase(input string next);
    integer count = 0;
    string names = "";
    for (int i = 0; i < OUTPUTS; i++)
      if (phase_unknown[i]) begin
        count = count + 1;
        names = {names, " ", name(i)};
      end
    $display("PHASE %s checks %0d unknown %0d%s", phase, phase_checks, count, names);
    unknown = unknown | phase_unknown;
    phase_unknown = '0;
    phase_checks = 0;
    phase = next;
  endtask

  task automatic run_to_done(input integer limit_cycles);
    fork
      begin wait (done === 1'b1); end
      begin #(limit_cycles * 200); end
    join_any
    disable fork;
    if (done !== 1'b1) $display("NOTDONE in %s after %0d cycles", phase, limit_cycles);
  endtask

  // Each reset must fall where its phase says, else the test has not tested it.
  typedef enum {IN_WAIT_PHI2, IN_SEARCH_PHI1, AFTER_DONE} place_t;
  task automatic assert_reset(input place_t where);
    logic in_place;
    case (where)
      IN_WAIT_PHI2:   in_place = (done === 1'b0) && (fen === 1'b0) && (clk === 1'b0);
      IN_SEARCH_PHI1: in_place = (done === 1'b0) && (fen === 1'b1) && (clk === 1'b1);
      AFTER_DONE:     in_place = (done === 1'b1);
    endcase
    if (!in_place) $display("ERROR reset of %s at %0.1f ns is not %s", phase, $realtime, where.name());
    rst_n = 1'b0;
  endtask

  string clock_at_reset;
  integer count;
  initial begin
    if (!$value$plusargs("clock=%s", clock_at_reset)) clock_at_reset = "running";
    if (clock_at_reset != "running" && clock_at_reset != "stopped") begin
      $display("ERROR +clock=%s: running or stopped", clock_at_reset);
      $finish;
    end

    // RESET FROM TIME 0
    // Asserted by a nonblocking assignment, so that calctl's processes wait for the edge whatever
    // order the simulator starts them in at time 0.
    phase = {"power-up, clock ", clock_at_reset};
    rst_n <= 1'b0;
    checking = 1'b1;
    if (clock_at_reset == "running") running = 1'b1;
    #300;
    running = 1'b1;
    wait (clk === 1'b1);
    #650;
    close_phase("first calibration");
    rst_n = 1'b1;
    run_to_done(60);

    // AFTER DONE, CLOCK GATED
    #430;
    close_phase("reset after done");
    assert_reset(AFTER_DONE);
    #400 rst_n = 1'b1;

    // IN THE WAIT, IN PHI2
    repeat (5) @(posedge clk);
    #130;
    close_phase("reset in the wait");
    assert_reset(IN_WAIT_PHI2);
    #370 rst_n = 1'b1;

    // IN THE SEARCH, MID-VOTE, IN PHI1
    repeat (30) @(posedge clk);
    #40;
    close_phase("reset in the search");
    assert_reset(IN_SEARCH_PHI1);
    #230 rst_n = 1'b1;

    // SHORT PULSE BETWEEN EDGES
    repeat (20) @(posedge clk);
    #37;
    close_phase("reset pulse of 2 ns");
    assert_reset(IN_SEARCH_PHI1);
    #2 rst_n = 1'b1;

    // ON A CLOCK FALL
    repeat (16) @(posedge clk);
    @(negedge clk);
    close_phase("reset on a clock fall");
    rst_n = 1'b0;
    #200 rst_n = 1'b1;
    run_to_done(60);
    #2000;
    close_phase("");

    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count = count + unknown[i];
    $display("END clock %s checks %0d unknown %0d", clock_at_reset, checks, count);
    $finish;
  end
endmodule
