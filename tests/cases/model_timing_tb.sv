// Timing of the stage model against CLK, run by tests/test_model_sv.py.
`timescale 1ns / 1ps
module model_timing_tb;
  logic clk;
  logic fen = 1'b0, fup = 1'b0, pre_en = 1'b0, pre_az = 1'b0, cmp_sel = 1'b0;
  real vin = 0.0, res;
  logic signed [1:0] d;
  logic cmp;
  string errors = "";

  micresidue #(.A0_DB(200.0), .A_POS_DB(200.0), .A_NEG_DB(200.0), .VN_RMS(0.0), .VN_AZ_RMS(0.0),
               .PRE_GAIN(100.0)) dut (
    .clk, .vin, .kerr(0.0), .trim(5'd16), .half(1'b0), .fen, .fup, .in_short(1'b0), .in_ref(1'b0),
    .pre_en, .pre_az, .cmp_sel, .res, .d, .cmp);

  initial begin
    clk = 1'b1;
    forever #100 clk = ~clk;    // 200 ns period, high = phi1
  end

  task automatic expect_res(input real value, input string label);
    if (res > value + 1e-9 || res < value - 1e-9)
      errors = {errors, $sformatf(" %s:res=%0.6f", label, res)};
  endtask

  // CLK falls at 100 + 200 k ns and rises at 200 k ns
  initial begin
    // sampling at 0.3 ns after the fall: a change at 0.2 ns is taken, one at 0.4 ns is not
    vin = 0.4;
    #100.2 vin = 0.1;
    #0.2 vin = 0.25;
    #2.0;
    if (d !== 2'sd0) errors = {errors, " d0"};
    #97.7 expect_res(0.0, "before");          // 200.1: the old residue is held
    #0.4 expect_res(0.2, "after");            // 200.5: 2 x 0.1 from 0.3 ns after the rise

    // the sub-ADC at +Vref/4: 0.16 V decides +1, and the residue is 0.32 - 0.6; the upper
    // comparator's Q returns to 0 when STBS falls, 3 ns after the rise
    vin = 0.16;
    #100.0;                                   // 300.5
    if (cmp !== 1'b1) errors = {errors, " cmp"};
    #100.0 expect_res(-0.28, "up");           // 400.5
    if (d !== 2'sd1) errors = {errors, " d1"};
    #2.8 if (cmp !== 1'b0) errors = {errors, " cmp_reset"};

    // forced -1 over +0.16 V, loaded at the fall itself, as calctl loads it
    #96.7 fen = 1'b1;                         // 500.0
    #100.5 expect_res(0.92, "forced");        // 600.5
    if (d !== -2'sd1) errors = {errors, " d-1"};
    fen = 1'b0;

    // preamp: autozero on 0.2 V, then 0.2 V + 1 mV on the comparator; its Q at STBC
    vin = 0.1;
    pre_en = 1'b1;
    pre_az = 1'b1;
    #199.7 pre_az = 1'b0;
    cmp_sel = 1'b1;
    vin = 0.1005;
    #200.2;
    if (cmp !== 1'b1) errors = {errors, " pre_up"};
    vin = 0.0995;
    #200.0;
    if (cmp !== 1'b0) errors = {errors, " pre_down"};

    if (errors == "") $display("PASS");
    else $display("FAIL%s", errors);
    $finish;
  end
endmodule
