// Phase-by-phase check of calctl's calibration sequence, shared by its benches.
`timescale 1ns/1ps
module calctl_sequence (
  input logic       clk,
  input logic       rst_n,
  input logic [4:0] trim,
  input logic       half, fen, fup, in_short, in_ref, pre_en, pre_az, cmp_sel, done, sat
);
  // SEQUENCE CHECK
  // Each phase is classified at its middle: an A (shorted input, D = -1, autozero) must be
  // followed by a B (reference input, D = +1, comparator on the preamp), the half step is on in
  // both, and nothing else may be driven. A clock fall inside reset starts the record afresh.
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
    if (!rst_n) begin
      errors = "";
      previous = "-";
      conversions_a = 0;
      conversions_b = 0;
      t_pre_en = -1.0;
      t_first_az = -1.0;
    end else if (!done) begin
      if (pre_en && t_pre_en < 0) t_pre_en = $realtime;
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

  // VERDICT AFTER DONE
  // Empty when the run kept to the sequence: 14 A and 14 B, controls off, the preamp enabled two
  // clock periods (400 ns) before its first autozero.
  function automatic string verdict();
    if (fen || pre_en || pre_az || cmp_sel || half || in_short || in_ref)
      return "controls left on";
    if (errors != "")
      return {"sequence:", errors};
    if (conversions_a != 14 || conversions_b != 14)
      return $sformatf("%0d A, %0d B", conversions_a, conversions_b);
    if (t_first_az - t_pre_en != 400.0)
      return $sformatf("preamp enabled %0.1f ns before its first autozero", t_first_az - t_pre_en);
    return "";
  endfunction
endmodule
