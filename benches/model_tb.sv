// Runs of the stage model for the model bench: the gain plan, power-up calibrations and a tone.
`timescale 1ns / 1ps

module model_tb #(
    parameter real A0_DB         = 90.0,
    parameter real A_POS_DB      = A0_DB,
    parameter real A_NEG_DB      = A0_DB,
    parameter real BETA          = 0.45,
    parameter real TAU_NS        = 3.0,
    parameter real SLEW_V_PER_NS = 0.5,
    parameter real TRIM_STEP_PCT = 0.05,
    parameter real HALF_STEP_PCT = -0.025,
    parameter real VN_RMS        = 0.0,
    parameter real VN_AZ_RMS     = 0.0,
    parameter real VOS_STAGE     = 0.0,
    parameter real OFS_CAL       = 0.0,
    parameter real VOS_PRE       = 0.0,
    parameter real PRE_GAIN      = 233.0,
    parameter real VREF          = 0.6,
    parameter int  SEED          = 1
);

    localparam real PERIOD = 200.0;     // 5 MS/s, high is phi1
    localparam real INPUT_AT = 5.0;     // inputs change this long after CLK rises
    localparam real READ_AT = 1.0;      // outputs are read this long after CLK rises
    localparam real TWO_PI = 6.283185307179586;

    logic clk;
    initial begin
        clk = 1'b1;
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    // STAGE WITH THE CALIBRATION LOGIC
    logic              rst_n;
    logic [4:0]        trim;
    logic              half, fen, fup, in_short, in_ref, pre_en, pre_az, cmp_sel, done, sat;
    logic              cmp;
    logic signed [1:0] d;
    real               vin, kerr, res;

    calctl u_calctl (
        .clk, .rst_n, .cmp, .trim, .half, .fen, .fup, .in_short, .in_ref, .pre_en, .pre_az,
        .cmp_sel, .cmfb_pre(), .done, .sat
    );

    micresidue #(
        .A0_DB(A0_DB), .A_POS_DB(A_POS_DB), .A_NEG_DB(A_NEG_DB), .BETA(BETA), .TAU_NS(TAU_NS),
        .SLEW_V_PER_NS(SLEW_V_PER_NS), .TRIM_STEP_PCT(TRIM_STEP_PCT), .HALF_STEP_PCT(HALF_STEP_PCT),
        .VN_RMS(VN_RMS), .VN_AZ_RMS(VN_AZ_RMS), .VOS_STAGE(VOS_STAGE), .OFS_CAL(OFS_CAL),
        .VOS_PRE(VOS_PRE), .PRE_GAIN(PRE_GAIN), .VREF(VREF), .SEED(SEED)
    ) u_stage (
        .clk, .vin, .kerr, .trim, .half, .fen, .fup, .in_short, .in_ref, .pre_en, .pre_az,
        .cmp_sel, .res, .d, .cmp
    );

    // STAGE FOR THE GAIN PLAN
    // Noiseless, as the transistors' transient is. Its thresholds sit 10 mV outside +-Vref/4, so
    // that the transitions' D = 0 conversions decide D = 0 where the gain bench forces it (FZ).
    logic              plan_fen, plan_fup;
    logic signed [1:0] plan_d;
    real               plan_vin, plan_res;

    micresidue #(
        .A0_DB(A0_DB), .A_POS_DB(A_POS_DB), .A_NEG_DB(A_NEG_DB), .BETA(BETA), .TAU_NS(TAU_NS),
        .SLEW_V_PER_NS(SLEW_V_PER_NS), .TRIM_STEP_PCT(TRIM_STEP_PCT), .HALF_STEP_PCT(HALF_STEP_PCT),
        .VN_RMS(0.0), .VN_AZ_RMS(0.0), .VOS_STAGE(VOS_STAGE), .OFS_HI(0.01), .OFS_LO(-0.01),
        .VREF(VREF), .SEED(SEED)
    ) u_plan (
        .clk, .vin(plan_vin), .kerr(0.0), .trim(5'd16), .half(1'b0), .fen(plan_fen), .fup(plan_fup),
        .in_short(1'b0), .in_ref(1'b0), .pre_en(1'b0), .pre_az(1'b0), .cmp_sel(1'b0),
        .res(plan_res), .d(plan_d), .cmp()
    );

    // POWER-UP
    // Reset is released 50 ns into phi1, as in the cal bench; returns the cycles to done, or -1.
    task automatic power_up(input real k, output real cycles);
        real t_release, t_done;
        @(posedge clk);
        #50.0;
        rst_n = 1'b0;
        kerr  = k;
        @(posedge clk);
        #50.0;
        rst_n = 1'b1;
        t_release = $realtime;
        t_done = -1.0;
        fork
            begin
                wait (done);
                t_done = $realtime;
            end
            #(60.0 * PERIOD);
        join_any
        disable fork;
        cycles = (t_done < 0.0) ? -1.0 : (t_done - t_release) / PERIOD;
    endtask

    // RUNS
    string  in_name, out_name;
    integer in_file, out_file, count, points, tone_cycles, forced;
    real    value, offset, cycles, amplitude;

    function automatic real tone(input integer n);
        return amplitude * $sin(TWO_PI * real'(tone_cycles) * real'(n) / real'(points));
    endfunction

    initial begin
        rst_n    = 1'b0;
        vin      = 0.0;
        kerr     = 0.0;
        plan_vin = 0.0;
        plan_fen = 1'b0;
        plan_fup = 1'b0;
        in_file  = 0;
        out_file = 0;
        if ($value$plusargs("out=%s", out_name)) out_file = $fopen(out_name, "w");
        if ($value$plusargs("in=%s", in_name)) in_file = $fopen(in_name, "r");
        if (out_file == 0) begin
            $display("model_tb: error: no output file (+out=)");
            $finish;
        end
        if (in_file == 0 && !$test$plusargs("tone")) begin
            $display("model_tb: error: no input file (+in=)");
            $finish;
        end

        // gain plan: a line 'vin d' a conversion, D forced to +-1 or left to the sub-ADC for 0;
        // writes 'vin d res'
        if ($test$plusargs("gain")) begin
            @(posedge clk);
            #(INPUT_AT);
            while ($fscanf(in_file, "%f %d", value, forced) == 2) begin
                plan_vin = value;
                plan_fen = (forced != 0);
                plan_fup = (forced > 0);
                @(posedge clk);
                #(READ_AT);
                $fdisplay(out_file, "%.9e %0d %.9e", plan_vin, plan_d, plan_res);
                #(INPUT_AT - READ_AT);
            end
        end

        // power-ups: a line 'kerr offset' each, K(16) / (G / 2) - 1 and the part's latch offset;
        // writes 'kerr offset code sat cycles'
        else if ($test$plusargs("cal")) begin
            while ($fscanf(in_file, "%f %f", value, offset) == 2) begin
                u_stage.latch_offset = offset;
                power_up(value, cycles);
                $fdisplay(out_file, "%.9e %.9e %0d %0d %.2f", value, offset, trim, sat, cycles);
            end
        end

        // a coherent tone after one calibration at +kerr; writes 'vin d res' a conversion
        else if ($test$plusargs("tone")) begin
            if (!$value$plusargs("kerr=%f", value)) value = 0.0;
            if (!$value$plusargs("points=%d", points)) points = 4096;
            if (!$value$plusargs("cycles=%d", tone_cycles)) tone_cycles = 401;
            if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.566;
            power_up(value, cycles);
            $fdisplay(out_file, "# code %0d sat %0d cycles %.2f", trim, sat, cycles);
            @(posedge clk);
            #(INPUT_AT);
            vin = tone(0);
            for (count = 0; count < points; count = count + 1) begin
                @(posedge clk);
                #(READ_AT);
                $fdisplay(out_file, "%.9e %0d %.9e", vin, d, res);
                #(INPUT_AT - READ_AT);
                vin = tone(count + 1);
            end
        end

        else $display("model_tb: error: no run named (+gain, +cal or +tone)");

        if (in_file != 0) $fclose(in_file);
        $fclose(out_file);
        $finish;
    end

endmodule
